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

RESULTS_TABLE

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
