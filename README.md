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
clean clone of commit 772f7f3 (`.ci/run` with an empty HOME, alone on the 8-core machine), whose two
sign-offs ran for 1092 s and used 128.5 CPU minutes; the whole `.ci/run` took 20.0 minutes. A clean
clone of commit 473a88f, which adds these figures and one shared window check of two measurements,
ran the same way in 956 s and 111.9 CPU minutes (17.7 minutes of `.ci/run`) and gave the same row
and corner tables. Mismatch rows ran 20 fixed-seed samples at tt. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives
the same run's figures at every corner, the band figures, the trim steps, the modes and the main
curves.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| S21 at 60 GHz | at least 14 dB | 20.7 | 16.8 | 19.8 | 22.9 | sparam |
| S22 at 60 GHz | at most -10 dB | -14.7 | -13.8 | -12.9 | -13.0 | sparam |
| S11 at 60 GHz (stretch) | at most -10 dB | -13.6 | -10.3 | -10.9 | -10.2 | sparam |
| lower 3 dB edge of S21 | at most 58.32 GHz | 56.99 | 55.10 | 55.92 | 58.77 | sparam |
| upper 3 dB edge of S21 | at least 64.80 GHz | 66.58 | 65.13 | 64.99 | 68.35 | sparam |
| lowest mu, 1 to 200 GHz | at least 1 | 1.0036 | 1.0036 | 1.0036 | 1.0036 | sparam |
| lowest mu above 20 GHz, and where | | 1.028, 25 GHz | 1.029, 24 GHz | 1.028, 24 GHz | 1.028, 26 GHz | sparam |
| transient gain, -50 dBm tone | at least 14 dB | 20.8 | 16.8 | 19.8 | 23.0 | drive |
| compression at 4 dBm out | at most 1 dB | 0.32 | 0.53 | 0.35 | 0.31 | power |
| OP1dB (stretch) | at least 7 dBm | 7.11 | 5.49 | 6.24 | 7.68 | power |
| peak PAE | at least 10 % | 17.3 | 14.4 | 15.6 | 18.6 | power |
| PAE at OP1dB - 8 dB | | 1.82 | 1.32 | 1.64 | 1.95 | power |
| saturated output | | 9.7 dBm | 8.4 dBm | 8.8 dBm | 10.8 dBm | power |
| quiescent DC power | at most 60 mW at tt | 43.9 | 41.1 | 39.7 | 46.7 | quiet |
| undriven output after a 5 % supply step | at most 1 mV | below 1e-5 | below 1e-5 | below 1e-6 | 1.0e-4 | quiet |
| driver and power collector current | 7.2 and 24 mA | 7.3, 23.9 | 7.3, 23.5 | 7.1, 22.7 | 7.4, 24.4 | sparam |
| power stage's trim code 11 against code 01 | 1.28 to 1.32 | 1.303 | 1.291 | 1.272 | 1.312 | trim |

The lowest mu from 1 to 200 GHz sits at 1 GHz, where the stubs make both ports nearly lossless, so
the lowest mu above 20 GHz is given beside it. The lower band edge at ff_cold misses its row by
0.45 GHz, and the power stage's trim code 11 at ss_cold its row by 0.008; both are listed in
`signoff/pending`, and the stretch OP1dB misses at ss_hot and ss_cold. Each stands after three
recorded attempts (doc/failures.rst). Every other trim step holds within 0.02 at every corner and
at ff_cold and 85 C, and the supply current with PD high is 0.84 uA or less.

The bias cells with scaled trim legs take each IREF pin to 1.3 times its reference's current (1.17
and 1.95 mA), add a replica of each reference and its mirrors, and lift the quiescent collector
currents at ss_hot by 3 to 5 %. Against the sign-off of commit c36ba47 before them, the quiescent DC
power at tt rose from 39.1 to 43.9 mW and the peak PAE at ss_hot fell from 16.1 to 14.4 %, while S21
at ss_hot stayed 16.8 dB.

Over 20 fixed-seed mismatch samples at tt, S21 spans 19.96 to 21.09 dB and the quiescent DC power
41.88 to 46.94 mW.

Full drive is the power sweep's top level, +3 dBm available. The stress bench drives there for 20 ns at ff_cold and 1.26 V. The peak
collector-emitter voltage is 2.50 V at -20 C and 2.47 V at 85 C, both in the driver, against the 3.0 V
limit that lies between BVCEO (1.6 V) and BVCBO (3.8 V) in the SG13G2 process specification, section
3.1. Ten percent more reference current raises the average collector current at that drive by 2.7 % at
-20 C and 2.8 % at 85 C, and by 3.2, 3.2 and 3.0 % at tt, ss_hot and ss_cold. With trim code 11 the
largest average current a unit is 2.78 mA at -20 C and 2.69 mA at 85 C, both in the driver (the power
stage's 2.38 and 2.00 mA). Before the driver's density was raised, the same case gave 2.95 mA a driver
unit at -20 C (`signoff sim signoff/cravel.toml stress --corner ff_cold --at temp=-20 --at trim=11`
on a copy of commit de389ea carrying the new stress bench), which capped the density at
(3.2 - 1.97) / 1.3 = 0.945 mA a unit. Every unit stays under the
3.2 mA that the eight emitter Via1 cuts of the kit's npn13G2 cell carry at the 0.4 mA a via of JMAXVIA1
in the SG13G2 process specification's current-density table, which the row `unit_current` holds at
ff_cold, -20 C and 85 C with trim code 11.

The behavioural model (`cravel/model.py`) is fitted at each corner from block runs on the extracted
core: the driver block read at PIN, the power block driven by a current into PIN with the idle driver
as its source impedance, an .sp run of the whole driver for S21(f) and a .noise run for the output
noise. It is compared with one run of the whole driver held near 4 dBm out, which it was not fitted
to.

| model figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| gain error near 4 dBm out | at most 0.5 dB | 0.070 | 0.026 | 0.034 | 0.017 |
| OP1dB of the model | at least 4 dBm at ss_hot | 6.90 | 5.48 | 6.09 | 7.10 |
| driver block's share of the 1 dB at the model's OP1dB, read at PIN | | 0.55 | 0.56 | 0.61 | 0.65 |
| power block's share | | 0.45 | 0.44 | 0.39 | 0.35 |
| EVM, 64-QAM OFDM at OP1dB - 8 dB, equalised | at most -25 dB | -35.5 | -33.9 | -36.0 | -34.8 |
| EVM after one gain and one delay, no equaliser | | -30.9 | -33.7 | -35.9 | -23.5 |

The model's OP1dB lies within 0.6 dB of the power bench's at every corner. The driver block is read
at PIN, so its share holds the power core's input admittance, which moves with the power stage's
collector swing; into a linear load the driver alone compresses about 0.2 dB there (doc/failures.rst).
The datasheet, [doc/datasheet.rst](doc/datasheet.rst), says what each EVM figure covers.

The band figures come from the sparam bench at 50 MHz steps from 40 to 80 GHz, in the same sign-off.
At tt the 3 dB band runs from 56.99 to 66.58 GHz, which holds the edges of 802.11ad channels 1 to 4
(57.24 to 65.88 GHz), and the 1 dB band from 58.74 to 63.84 GHz. The group delay at 60 GHz is 52.8 ps.
From 57 to 66 GHz S22 stays at or under -8.4 dB at tt and S11 at or under -3.3 dB. Every row of the
specification is stated at 60 GHz, and the datasheet gives the band at every corner.

The embedding sets were solved on the stage Touchstones of the extracted core (`make embed`). With the
driver at 0.9 mA a unit, the driver keeps sets at X2 = 6.0 and 6.5 ohm, and X2 = 6.0 ohm was chosen for
its 1 dB more gain and its lower output conductance (15.0 against 21.0 mS). The power stage's sets are
solved with its wiring halved, where k is lowest; they did not move with the driver, so the transient
load-pull in `runs/loadpull.csv` stands, and it chose X2 = 8.5 ohm, whose YOUT* lies 16.9 mS from
YL,opt at tt and 12.0 mS at ss_hot. The matches outside the core were then tuned together on the
extraction for the 3 dB band at the four corners, with S21, S22 and S11 at 60 GHz held.

With the matches of commit 8f3e971, the unit-built schematic gave S22 of -15.3 dB at tt against
-32.2 dB on the extracted core. The schematic lacks the 18 to 40 fF that the drawn straps put on DB, DC, PB and PC.
With the extraction's capacitance lumped onto the core's pins it gave -31.8 dB, so the single-emitter
units themselves agree with the drawn arrays (`make schematic-s22`, `runs/schematic_s22.csv`).

## Layout

![cravel_core as drawn](doc/cravel_core_layout.png)

`make layout` draws cravel_core with the Magic script `layout/cravel_core.tcl` into
`build/layout/cravel_core.gds` (203 x 150 um). Each array is two rows of the kit's npn13G2 cell at its
6.7 um pitch, mirrored about one TopMetal1 collector strap, with each unit's rppd under its cell. DB,
DC, PB and PC are TopMetal2 pads above their straps. Each row's emitter bar has its own TopMetal2 pad at
its middle, and the two pads of an array (DE or PE) are one net, joined at the chip's top level. Each bias
reference sits in a slot at its array's middle, and the replica unit of its trim legs in the slot
opposite, in the upper row, so both share the array's temperature. Every figure here assumes that DE
and PE reach the chip's ground through no more than the assembly's 2.5 pH and 3 pH (`xlwed` and
`xlwep` in `netlist/cravel_pa.spice`). The chip's ground must therefore be joined straight to both
pads of each array, for example by a ground sheet over the core, and not drawn to a ground outside it.
`make layout` also writes the LEF abstract `build/layout/cravel_core.lef`, for placing the core as a macro. `signoff run signoff/cravel_core.toml` checks DRC in
the kit's deck, LVS, the extraction, the LEF against the layout and S21 around the extracted core,
and plants an open Qp emitter in the layout script, which LVS must catch. The kit's deck, as the
sign-off runs it, finds no violation of the rules that set a larger space beside a wide line (M1.e,
M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR) even in a layout that breaks them: on the layout of
commit 3627fbc, which `layout/wide_spacing.py` finds breaking M2.e four times and M4.e three times,
the sign-off's DRC passed. So `make layout` measures those rules itself with
`layout/wide_spacing.py`, flat and with the figures of the kit's rule table, and keeps no layout that
breaks one. The layout script also holds every metal2 and metal4 drop 0.24 um from a neighbour
wider than 0.39 um. Magic extracts each finger of a MOS as its own device, so `cravel/merge.py` writes each multi-finger MOS as one device for the
whole driver's sign-off, which would otherwise spend a model evaluation on every finger in every
transient.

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
| IREF1, IREF2 | current input | 1.17 and 1.95 mA into the pin | references of the driver and power bias cells |
| PD | static input | 0 or VCC | high turns both stages off |
| TRIM1, TRIM0 | static inputs | 0 or VCC | quiescent current 85, 100, 115, 130 % for codes 00, 01, 10, 11 |

## Files

| path | contents |
|---|---|
| cells/cravel_bias.sch | bias cell: reference HBT and its replica, degeneration, the mirrors and switches of the trim legs, power-down switch, VB decoupling |
| cells/cravel_core.sch | both HBT arrays as instance arrays, their emitter degeneration and ballast, two bias cells, the core's cmim capacitors |
| layout/cravel_core.tcl | the Magic script that draws cravel_core; layout/fix_gds.py adds EXTBlock to its rppd cells |
| layout/wide_spacing.py | the kit's wide-line space rules, measured flat on the GDS by `make layout` |
| layout/plot_layout.py | the layout picture, doc/cravel_core_layout.png |
| doc/plot_schematic.py | the leaf schematics' pictures, doc/cravel_bias_sch.png and doc/cravel_core_sch.png, from xschem's SVG print |
| netlist/passives.spice | lumped inductor and line models with Q = 15 at 60 GHz |
| netlist/cravel_pa.spice | the assembly: matches, embedding inductors, interstage, stubs, bypass, wiring inductance |
| cravel/embed.py | Gmax embedding solver |
| cravel/stage.py | characterisation Touchstone of one stage at one corner, with the drawn wiring |
| cravel/loadpull.py | transient load-pull of the power core |
| cravel/measure.py, cravel/benches.py | waveform measurements and the figures of the transient benches |
| cravel/power.py | the power bench, a command bench that places its held levels at run time |
| cravel/stress.py | the stress bench, whose nominal and raised reference runs go side by side, and its trim-code-11 case |
| cravel/quiet.py | the quiet bench, whose mismatch samples stop before the supply step |
| cravel/trim.py | the trim bench: the four codes and PD in one transient without drive |
| cravel/merge.py | the extracted core with each multi-finger MOS as one device, the netlist that the whole driver's sign-off simulates |
| cravel/modes.py, doc/modes.py | the power and sparam benches at each trim code, and the datasheet's modes table |
| cravel/stepcompare.py | the power, model and stress benches at two time steps of their long transients |
| cravel/crossings.py, cravel/powerup.py, cravel/mismatch.py | the crossings, power-up and mismatch power runs |
| cravel/model.py | the behavioural model: two memoryless stages, S21(f) and output noise |
| cravel/modelbench.py | the model bench: block runs, fit, check against the transistors, EVM |
| cravel/ofdm.py | the 64-QAM OFDM record and its EVM |
| cravel/straps.py | the unit-built schematic with the extraction's capacitance, for the S22 comparison |
| benches/ | ngspice testbenches: sparam, drive, power, stress, quiet, trim, and the model's deck |
| signoff/ | sign-off configurations of the whole driver and the drawn core, the locked limits, the pending list |
| runs/ | committed results of the long make targets |
| setup/machine.sh | the check of the machine's tools and kit that every target runs first, and the install of patch and rsync |
| doc/ | datasheet, design review and design failures; doc/plots.py draws the datasheet's curves |

The power bench runs a 60 GHz ac point for the small-signal gain and group delay, then a 5.9 ns
amplitude ramp that locates the 4 dBm output point and OP1dB, then the sweep: -60 and -50 dBm for
2.5 ns each, six levels held 10 ns, three 0.5 dB apart across each point, two more held 10 ns
0.5 dB apart around OP1dB - 8 dB for the PAE at the EVM's operating point, and short levels up to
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

The machine must have the `signoff` command, ngspice, xschem, Magic, netgen, KLayout, a python3 with
its venv module, and the IHP SG13G2 kit under `$PDK_ROOT`. Every target that builds or runs anything
checks them first and stops with one line that names what is missing (for example `error: xschem is not installed`). Only a
sign-off whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is
listed in `signoff/pending`.

The first run sets the project up, with no step by hand:

| what | where | when |
|---|---|---|
| the Python packages of `requirements.txt`, in a venv | `$XDG_CACHE_HOME/cravel/venv-N`, or `$HOME/.cache/cravel/venv-N`, where N is the checksum of `requirements.txt` | the first time, and again when `requirements.txt` changes |
| the `klayout` package, in the same venv | as above | only where `$PYTHON_EXE` has no KLayout module, which the layout steps use otherwise |
| `patch` and `rsync`, which the sign-off uses on its copies of the tree | from Debian with `apt-get` | where they are missing; without root or `apt-get` the build stops and names them |

The venv stays outside the tree because the sign-off copies the tree for each planted fault. Every
Python step, and every bench and post step that the sign-offs start, runs with the venv's python3
first on PATH, so the python3 of the machine needs none of the packages. `make setup` makes the venv
alone, and `VENV=folder` puts it elsewhere.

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
| make modes | runs/modes.csv, doc/datasheet_modes.rst | the power and sparam benches at tt for each trim code |
| make plots | doc/*.png, doc/datasheet_rows.rst, doc/datasheet_corners.rst | the datasheet's curves and tables from the last `make check` |
| make schematic-png | doc/cravel_bias_sch.png, doc/cravel_core_sch.png | the leaf schematics as drawn |

The power-up run was remade on the bias cells with scaled trim legs (`make powerup` on commit
222207d). After a supply ramp from 0 V and after PD is released, every bias settles within 38 ns at
27 C and 85 C (the PD release is the slowest, 37.2 ns for the driver's current at 85 C, against
20 ns before the trim mirrors), no HBT stalls, and the supply current with PD high is 0.22 uA or
less. The trim codes give 0.850, 1.149 and 1.301 (driver) and 0.849, 1.150 and 1.303 (power stage)
of code 01 at 27 C, and 0.848, 1.150 and 1.304, and 0.848, 1.152 and 1.307, at 85 C.

These records were made before the bias cells changed (commit 1feb983) and were not remade on
them: the crossings and the mismatch power run below, and the embedding sets, the load-pull, the
step comparison and the schematic S22 comparison. The new cells raise the quiescent collector
currents at code 01 by up to 5 %, most at ss_hot.

The crossings were remade on the new core (`make crossings` on commit 5d22acb; its stress bench ran
30 ns, and the stress runs at slow_bcs and fast_wcs, which timed out while the machine was shared,
were rerun alone on commit c36ba47 with the 20 ns bench). At the four crossings every binding row is
met: S21 is 15.3 dB at the lowest (ss transistors, bcs passives, 85 C), compression at 4 dBm out at
most 0.68 dB, PAE at least 14.3 %, and the peak collector-emitter voltage at most 2.46 V (ff
transistors, wcs passives, -20 C). The band rows hold at every crossing, the lower edge lying at
58.00 GHz or below. OP1dB misses its stretch target at slow_bcs (5.16 dBm). The mismatch power run was
remade too (`make mismatch-power` on commit 5d22acb, 20 seeds at ss_hot): compression at 4 dBm out
lies between 0.51 and 0.64 dB, every sample within the 1 dB row, OP1dB between 5.28 and 5.83 dBm and
peak PAE between 15.7 and 16.6 %.

