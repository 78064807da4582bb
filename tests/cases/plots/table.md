| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 60 GHz | at least 14 | 15.735 | dB | ss_hot | 15.735 | 25.481 | met |
| peak collector-emitter voltage of either stage at full drive (0 dBm in) | at most 3 | 2.4312 | V | ff_cold temp=-20 | 2.3398 | 2.4312 | met |
| EVM of a 64-QAM OFDM record at 8 dB back-off from OP1dB, model | at most -25 |  | dB |  |  |  | not measured |
| S21 at 60 GHz over 3 fixed-seed mismatch samples | at least 14 | 20.42 | dB | tt sample 2 | 20.42 | 21.21 | met |
| largest \|S11\| from 57 to 66 GHz | at most -3 | -4.5512 | dB | tt | -4.5512 | -4.5512 | met |
| spread of S21 over samples | at most 0.5 | 0.32 | dB | tt, sigma of 3 samples | 0.32 | 0.32 | met |
| output 1 dB compression point at 60 GHz | at least 7 | 4.8413 | dBm | ss_hot | 4.8413 | 7.41 | missed (stretch) |
