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

Every transistor figure below is from the extracted core: the drawn cravel_core, extracted with
capacitance only, inside the SPICE assembly with its drawn wiring inductance, and every model figure
from the behavioural model fitted on it. They were made by `signoff run` through `make check` on a
clean clone of commit 8f3e971 (`.ci/run` with an empty HOME), whose two sign-offs ran for 1415 s.
Mismatch rows ran 20 fixed-seed samples at tt. The same check on a clean clone of commit 38c0051,
which changed no bench's figures, gave identical values in 1109 s. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst),
gives the same run's figures at every corner, the band figures and the main curves.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 60 GHz | at least 14 dB | 20.8 | 15.7 | 18.5 | 25.5 | sparam |
| S22 at 60 GHz | at most -10 dB | -32.2 | -22.2 | -19.5 | -24.9 | sparam |
| S11 at 60 GHz (stretch) | at most -10 dB | -21.3 | -17.7 | -22.5 | -11.5 | sparam |
| lowest mu, 1 to 200 GHz | at least 1 | 1.0036 | 1.0036 | 1.0036 | 1.0036 | sparam |
| lowest mu above 20 GHz, and where | | 1.035, 28 GHz | 1.035, 27 GHz | 1.035, 28 GHz | 1.035, 20 GHz | sparam |
| transient gain, -50 dBm tone | at least 14 dB | 20.8 | 15.7 | 18.5 | 25.5 | drive |
| compression at 4 dBm out | at most 1 dB | 0.32 | 0.78 | 0.51 | 0.14 | power |
| OP1dB (stretch) | at least 7 dBm | 7.4 | 4.8 | 6.1 | 9.0 | power |
| peak PAE | at least 10 % | 20.2 | 16.3 | 17.7 | 23.6 | power |
| saturated output | | 10.8 dBm | 9.3 dBm | 9.6 dBm | 12.0 dBm | power |
| quiescent DC power | at most 60 mW at tt | 37.6 | 34.3 | 33.5 | 40.8 | quiet |
| undriven output after a 5 % supply step | at most 1 mV | below 1e-7 | below 1e-7 | below 1e-7 | below 1e-7 | quiet |
| driver and power collector current | 6 and 24 mA | 6.0, 23.5 | 5.9, 22.4 | 5.7, 21.9 | 6.2, 24.5 | sparam |

The lowest mu from 1 to 200 GHz sits at 1 GHz, where the stubs make both ports nearly lossless, so
the lowest mu above 20 GHz is given beside it.

Over 20 fixed-seed mismatch samples at tt, S21 spans 20.42 to 21.21 dB and the quiescent DC power
34.6 to 41.5 mW. Over the same 20 seeds at ss_hot (`make mismatch-power`, `runs/mismatch_power.csv`), the
power stage's quiescent spread moves compression at 4 dBm out between 0.66 and 0.87 dB, every sample
within the 1 dB row, and OP1dB between 4.48 and 5.35 dBm.

The peak collector-emitter voltage at 1.26 V, ff_cold, 0 dBm available drive is 2.43 V at -20 C and
2.34 V at 85 C, against the 3.0 V limit that lies between BVCEO (1.6 V) and BVCBO (3.8 V) in the SG13G2
process specification, section 3.1. Ten percent more reference current raises the average collector
current at that drive by 1.3 % at -20 C and 2.2 % at 85 C, and by 2.2, 2.5 and 2.5 % at tt, ss_hot
and ss_cold (stress bench). At that drive the power stage's collector current averages 40.0 mA at
-20 C and 34.8 mA at 85 C, 2.50 and 2.18 mA a unit (the stress bench's waveforms in the same run).
With trim code 11 at -20 C it is 42.8 mA, 2.68 mA a unit, and the driver's 2.58 mA a unit
(`signoff sim signoff/cravel.toml stress --corner ff_cold --at temp=-20` on a copy of commit 8f3e971
whose stress deck holds TRIM1 high). Every unit stays under the 3.2 mA that the eight emitter Via1
cuts of the kit's npn13G2 cell carry at the 0.4 mA a via of JMAXVIA1 in the SG13G2 process
specification's current-density table.

The behavioural model (`cravel/model.py`) is fitted at each corner from block runs on the extracted
core: the driver block read at PIN, the power block driven by a current into PIN with the idle driver
as its source impedance, an .sp run of the whole driver for S21(f) and a .noise run for the output
noise. It is compared with one run of the whole driver held near 4 dBm out, which it was not fitted
to.

| model figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain error near 4 dBm out | at most 0.5 dB | 0.036 | 0.066 | 0.051 | 0.005 |
| OP1dB of the model | at least 4 dBm at ss_hot | 7.41 | 5.01 | 6.01 | 9.09 |
| EVM, 64-QAM OFDM at OP1dB - 8 dB, equalised | at most -25 dB | -34.7 | -34.2 | -35.0 | -34.7 |
| EVM after one gain and one delay, no equaliser | | -27.3 | -26.2 | -26.7 | -30.0 |

The model's OP1dB lies within 0.2 dB of the power bench's at every corner. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), says what each EVM figure covers.

The band figures come from the sparam bench at 50 MHz steps, in the sign-off on commit 8f3e971. At tt S21 peaks near 56.3 GHz, its 1 dB
band runs from 53.8 to 59.4 GHz and its 3 dB band from 52.1 to 62.1 GHz, so 60 GHz lies at the upper
1 dB edge. The group delay at 60 GHz is 42.5 ps. From 57 to 66 GHz S22 stays at or under -14.3 dB,
but S11 rises to -4.6 dB away from 60 GHz. Every row of the specification is stated at 60 GHz, and the
datasheet gives the band at every corner.

The embedding sets were solved on the stage Touchstones of the extracted core (`make embed`). The
driver keeps X2 = 6.5 ohm, the only set kept at every corner. The power stage's sets are solved with
its wiring halved, where k is lowest, and the transient load-pull in `runs/loadpull.csv` chose
X2 = 8.5 ohm, whose YOUT* lies 16.9 mS from YL,opt at tt and 12.0 mS at ss_hot. The matches outside
the core were then tuned on the extraction for S21, S22 and S11 at tt, ss_hot and ff_cold.

With the same matches, the unit-built schematic gives S22 of -15.3 dB at tt against -32.2 dB on the
extracted core. The schematic lacks the 18 to 40 fF that the drawn straps put on DB, DC, PB and PC.
With the extraction's capacitance lumped onto the core's pins it gives -31.8 dB, so the single-emitter
units themselves agree with the drawn arrays (`make schematic-s22`, `runs/schematic_s22.csv`).

## Layout

![cravel_core as drawn](doc/cravel_core_layout.png)

`make layout` draws cravel_core with the Magic script `layout/cravel_core.tcl` into
`build/layout/cravel_core.gds` (203 x 150 um). Each array is two rows of the kit's npn13G2 cell at its
6.7 um pitch, mirrored about one TopMetal1 collector strap, with each unit's rppd under its cell. DB,
DC, PB and PC are TopMetal2 pads above their straps. Each row's emitter bar has its own TopMetal2 pad at
its middle, and the two pads of an array (DE or PE) are joined to ground outside the core. Each bias
reference sits in a slot at its array's middle. `signoff run signoff/cravel_core.toml` checks DRC in
the kit's deck, LVS, the extraction and S21 around the extracted core, and plants an open Qp emitter
in the layout script, which LVS must catch.

The wiring inductance of every strap, bar and stack is in `netlist/cravel_pa.spice`, counted from the
drawn lengths at 0.5 pH per um, with the rule beside each value. These kit devices stay outside the
drawn core, in the assembly: the output DC block (cmim), the supply bypass and damping cmims and the
damping rppd. The inductors and lines are lumped models. The benches' PMOS reference sources are not
part of the IP.

## Ports

| port | direction | level | function |
|---|---|---|---|
| RFIN | input | 50 ohm, 0 V DC through the input match | 60 GHz input |
| RFOUT | output | 50 ohm, DC-blocked | 60 GHz output |
| VCC | supply | 1.14 to 1.26 V | collectors and bias cells |
| GND | ground | 0 V | emitters, substrate |
| IREF1, IREF2 | current input | 0.9 and 1.5 mA into the pin | references of the driver and power bias cells |
| PD | static input | 0 or VCC | high turns both stages off |
| TRIM1, TRIM0 | static inputs | 0 or VCC | quiescent current 85, 100, 115, 130 % for codes 00, 01, 10, 11 |

## Files

| path | contents |
|---|---|
| cells/cravel_bias.sch | bias cell: reference HBT, degeneration, trim legs, power-down switch, VB decoupling |
| cells/cravel_core.sch | both HBT arrays, their emitter degeneration and ballast, two bias cells, the core's cmim capacitors |
| layout/cravel_core.tcl | the Magic script that draws cravel_core; layout/fix_gds.py adds EXTBlock to its rppd cells |
| layout/plot_layout.py | the layout picture, doc/cravel_core_layout.png |
| netlist/passives.spice | lumped inductor and line models with Q = 15 at 60 GHz |
| netlist/cravel_pa.spice | the assembly: matches, embedding inductors, interstage, stubs, bypass, wiring inductance |
| cravel/embed.py | Gmax embedding solver |
| cravel/stage.py | characterisation Touchstone of one stage at one corner, with the drawn wiring |
| cravel/loadpull.py | transient load-pull of the power core |
| cravel/measure.py, cravel/benches.py | waveform measurements and the figures of the transient benches |
| cravel/power.py | the power bench, a command bench that places its held levels at run time |
| cravel/stress.py | the stress bench, whose nominal and raised reference runs go side by side, and its trim-code-11 case |
| cravel/quiet.py | the quiet bench, whose mismatch samples stop before the supply step |
| cravel/stepcompare.py | the power, model and stress benches at two time steps of their long transients |
| cravel/crossings.py, cravel/powerup.py, cravel/mismatch.py | the crossings, power-up and mismatch power runs |
| cravel/model.py | the behavioural model: two memoryless stages, S21(f) and output noise |
| cravel/modelbench.py | the model bench: block runs, fit, check against the transistors, EVM |
| cravel/ofdm.py | the 64-QAM OFDM record and its EVM |
| cravel/straps.py | the unit-built schematic with the extraction's capacitance, for the S22 comparison |
| benches/ | ngspice testbenches: sparam, drive, power, stress, quiet, and the model's deck |
| signoff/ | sign-off configurations of the whole driver and the drawn core, the locked limits, the pending list |
| runs/ | committed results of the long make targets |
| doc/ | datasheet, design review and design failures; doc/plots.py draws the datasheet's curves |

The power bench runs a 60 GHz ac point for the small-signal gain and group delay, then a 5.9 ns
amplitude ramp that locates the 4 dBm output point and OP1dB, then the sweep: -60 and -50 dBm for
2.5 ns each, six levels held 10 ns, three 0.5 dB apart across each point, and short levels up to
+3 dBm for the peak PAE and saturated output.

The model bench runs an .sp run, a .noise run (whose output noise must include the rppd
resistors, about 7 % of it) and a 60 GHz ac point with a current into PIN. Then three runs go side
by side: the driver block at -60 dBm and four short levels, the whole driver held 10 ns near 4 dBm
out, and the power block, whose ramp places six held levels of 10 ns around its 4 dBm point and its
OP1dB, shared by three runs. Every transient runs on KLU with one thread. The EVM record is 2 training
and 20 data symbols, fixed seeds for the record and the noise.

## Use

The main job builds the netlists and the layout and runs both sign-offs, the drawn core's and the
whole driver's:

    make signoff

The tests, the same command that CI runs (netlists, layout, pytest, then both sign-offs):

    make check

It ends with the sign-offs' wall time and their CPU time, the user and system time of every process
that they started. CI may run on a machine with 2 cores, so the CPU time is held to 150 minutes.

The project needs the `signoff` command installed on the machine, with ngspice, xschem, Magic, netgen,
KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a sign-off whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failure is listed in `signoff/pending`.

Longer runs are make targets whose results are committed in `runs/`:

| target | result | what it covers |
|---|---|---|
| make embed | runs/embed_driver.csv, runs/embed_power.csv | embedding sets on the extracted core's stage Touchstones |
| make loadpull | runs/loadpull.csv | transient load-pull of the power core's kept sets at tt and ss_hot |
| make crossings | runs/crossings.csv | every bench once at the four crossings of the specification's ranges |
| make powerup | runs/powerup.csv | supply ramp from 0 V, PD release and the four trim codes at 27 C and 85 C |
| make mismatch-power | runs/mismatch_power.csv | the power bench at ss_hot over the 20 mismatch seeds |
| make step-compare | runs/step_compare.csv | the power and model benches at ss_hot and the stress bench at ff_cold and -20 C, at 0.25 and 0.5 ps |
| make schematic-s22 | runs/schematic_s22.csv | S-parameters at tt of the schematic, with and without the extraction's capacitance, against the extracted core |
| make plots | doc/*.png, doc/datasheet_rows.rst, doc/datasheet_corners.rst | the datasheet's curves and tables from the last `make check` |

The crossings, power-up and mismatch power runs were made on the extracted core, the crossings and
the mismatch power run on commit 0b99e0c and the power-up on commit a9f5122, which differs from it
only in records and scripts. At the four
crossings every binding row is met: S21 is 15.9 dB at the lowest (ss transistors, bcs passives,
85 C), compression at 4 dBm out at most 0.69 dB, PAE at least 16.4 %, and the peak
collector-emitter voltage at most 2.49 V (ff transistors, wcs passives, -20 C). OP1dB misses its
stretch target at two of them (6.85 and 5.24 dBm). After a supply ramp from 0 V and after PD is
released, every bias settles within 21 ns at 27 C and 85 C, no HBT stalls, and the supply current
with PD high is under 0.001 uA. The trim codes give 0.85, 1.14 and 1.29 of code 01 at 27 C. At 85 C
the power stage's trim-up codes fall short (1.112 and 1.26), which `signoff/pending` lists.

Python packages are listed in `requirements.txt`. The layout's GDS fix-up needs KLayout's Python
module, from `$PYTHON_EXE` where it has one; `.ci/run` installs the `klayout` package otherwise.
