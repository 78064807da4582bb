# Cravel

Cravel is a 60 GHz two-stage power-amplifier driver for the transmit path of a V-band radio in IHP
SG13G2. Each stage is a common-emitter npn13G2 array inside a three-reactance embedding network (a Gmax
core): a series element at the base (X1), a series element at the collector (X2) and a dominant element
from stage input to stage output (X3). The three reactances set the phase of Y21eq/Y12eq to pi and the
stability factor k to 1.2 at 60 GHz. Of the embedding sets that meet both conditions, the one whose
conjugate output admittance lies nearest the load-pull optimum is kept, so one output match serves both
small-signal gain and output power. Each stage is biased by its own diode-connected HBT mirror.

```
 RFIN -- Min --+            +-------- Lis --------+            +-- Cout -- Mout -- RFOUT
               |            |                     |            |
            [ driver core ] |                  [ power core  ] |
            [ Qd, 8 units ] Lst1 to VCC        [ Qp, 16 units] Lst2 to VCC
                  ^ VB1                              ^ VB2
 IREF1 --> [ bias cell 1 ]            IREF2 --> [ bias cell 2 ]
 PD, TRIM1, TRIM0 --> both bias cells
```

## Results

All figures are from the schematic (no layout is extracted yet), made by `signoff run
signoff/cravel.toml` through `make check` on commit 801e31f, whose sign-off ran for 1643 s. Mismatch
rows ran 20 fixed-seed samples at tt.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 60 GHz | at least 14 dB | 23.4 | 17.8 | 20.8 | 27.2 | sparam |
| S22 at 60 GHz | at most -10 dB | -42.3 | -22.1 | -18.4 | -20.5 | sparam |
| S11 at 60 GHz (stretch) | at most -10 dB | -25.4 | -15.0 | -19.5 | -15.3 | sparam |
| lowest mu, 1 to 200 GHz | at least 1 | 1.005 | 1.005 | 1.005 | 1.005 | sparam |
| transient gain, -50 dBm tone | at least 14 dB | 23.3 | 17.7 | 20.8 | 27.2 | drive |
| compression at 4 dBm out | at most 1 dB | 0.27 | 0.68 | 0.38 | 0.22 | power |
| OP1dB (stretch) | at least 7 dBm | 7.7 | 5.4 | 6.4 | 8.8 | power |
| peak PAE | at least 10 % | 22.3 | 18.1 | 19.9 | 24.7 | power |
| saturated output | | 10.7 dBm | 9.0 dBm | 9.6 dBm | 12.0 dBm | power |
| quiescent DC power | at most 60 mW at tt | 37.6 | 34.3 | 33.5 | 40.9 | quiet |
| undriven output after a supply step | at most 1 mV | below 1e-7 | below 1e-7 | below 1e-7 | below 1e-7 | quiet |
| driver and power collector current | 6 and 24 mA | 6.0, 23.6 | 5.9, 22.4 | 5.7, 22.0 | 6.2, 24.5 | sparam |

Over 20 fixed-seed mismatch samples at tt, S21 spans 23.06 to 23.57 dB and the quiescent DC power 35.0
to 40.6 mW. The drive bench applies a -50 dBm tone, so that the main rows read small-signal gain at every
corner.

The peak collector-emitter voltage at 1.26 V, ff_cold, 0 dBm available drive is 2.52 V at -20 C and
2.36 V at 85 C, against the 3.0 V limit that lies between BVCEO (1.6 V) and BVCBO (3.8 V) in the SG13G2
process specification, section 3.1. Ten percent more reference current raises the average collector
current at that drive by 2.0 % at -20 C and 2.5 % at 85 C (stress bench), and by 2.4 to 2.6 % at
the other corners (`signoff sim signoff/cravel.toml stress --corner tt,ss_hot,ss_cold` on the tree of commit be1ecdb,
which adds that row). The EVM row and the model's
gain agreement wait for the behavioural model, and OP1dB misses its stretch target at ss_hot and
ss_cold. Every open item is listed in `signoff/pending`.

The power stage's embedding set was chosen by the transient load-pull in `runs/loadpull.csv`: the set
with X2 = 11 ohm, whose YOUT* lies 10.6 mS from YL,opt at tt and 7.0 mS at ss_hot.

## Ports

| port | direction | level | function |
|---|---|---|---|
| RFIN | input | 50 ohm, 0 V DC through the input match | 60 GHz input |
| RFOUT | output | 50 ohm, DC-blocked | 60 GHz output |
| VCC | supply | 1.14 to 1.26 V | collectors and bias cells |
| GND | ground | 0 V | emitters, substrate |
| IREF1, IREF2 | current input | 0.75 and 1.5 mA into the pin | references of the driver and power bias cells |
| PD | static input | 0 or VCC | high turns both stages off |
| TRIM1, TRIM0 | static inputs | 0 or VCC | quiescent current 85, 100, 115, 130 % for codes 00, 01, 10, 11 |

## Files

| path | contents |
|---|---|
| cells/cravel_bias.sch | bias cell: reference HBT, degeneration, trim legs, power-down switch, VB decoupling |
| cells/cravel_core.sch | both HBT arrays, their emitter degeneration and ballast, two bias cells, the core's cmim capacitors |
| netlist/passives.spice | lumped inductor and line models with Q = 15 at 60 GHz |
| netlist/cravel_pa.spice | the assembly: matches, embedding inductors, interstage, stubs, bypass, wiring inductance |
| cravel/embed.py | Gmax embedding solver |
| cravel/stage.py | characterisation Touchstone of one stage at one corner |
| cravel/loadpull.py | transient load-pull of the power core |
| cravel/measure.py, cravel/benches.py | waveform measurements and the figures of the transient benches |
| benches/ | ngspice testbenches: sparam, drive, power, stress, quiet |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| runs/ | committed results of the long make targets |
| doc/ | design review and design failures |

## Use

The main job builds the netlists and runs the sign-off:

    make signoff

The tests, the same command that CI runs (netlists, pytest, then the whole sign-off):

    make check

The project needs the `signoff` command installed on the machine, with ngspice, xschem and the IHP
SG13G2 kit under `$PDK_ROOT`. Only a sign-off whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failure is listed in `signoff/pending`.

Longer runs are make targets whose results are committed in `runs/`:

| target | result |
|---|---|
| make embed | runs/embed_driver.csv, runs/embed_power.csv |
| make loadpull | runs/loadpull.csv |

Python packages are listed in `requirements.txt`.
