Cravel
======

Cravel is a 60 GHz two-stage power-amplifier driver for the transmit path of a V-band radio in IHP
SG13G2. A driver stage of 8 npn13G2 units feeds a power stage of 16 units through a short series line
and a shunt stub. Each stage is a common-emitter array inside a three-reactance embedding network (a
Gmax core) with a series element at the base, a series element at the collector and a dominant
element from stage input to stage output. The three reactances set the phase of Y21eq/Y12eq to pi and
the stability factor k to 1.2 at 60 GHz. Of the embedding sets that meet both conditions, the one
whose conjugate output admittance lies nearest the load-pull optimum is kept, so one output match
serves both small-signal gain and output power.

Each stage is biased by its own diode-connected HBT mirror with rppd emitter degeneration and a base
ballast, fed by a reference current at its IREF pin. The bias cell holds each base at low impedance so
that the collector swing stays inside breakdown. Power-down and bias trim are static pins. The drawn
core holds both arrays, their bias cells and the embedding capacitors. The inductors and lines lie
outside it in the SPICE assembly as lumped models with a Q of 15 at 60 GHz, together with the output
DC block and the supply bypass.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 16 30 38

   * - Port
     - Direction
     - Level
     - Function
   * - RFIN
     - input
     - 50 ohm, 0 V DC through the input match
     - 60 GHz input
   * - RFOUT
     - output
     - 50 ohm, DC-blocked
     - 60 GHz output
   * - VCC
     - supply
     - 1.14 to 1.26 V
     - collectors and bias cells
   * - GND
     - ground
     - 0 V
     - emitters, substrate
   * - IREF1, IREF2
     - current input
     - 1.17 and 1.95 mA into the pin
     - references of the driver and power bias cells
   * - PD
     - static input
     - 0 or VCC
     - high turns both stages off
   * - TRIM1, TRIM0
     - static inputs
     - 0 or VCC
     - quiescent current 85, 100, 115 and 130 % for codes 00, 01, 10 and 11

Operating conditions
--------------------

Cravel operates from a 1.14 to 1.26 V supply over -20 to 85 C. The sign-off runs with PD low and trim
code 01, and judges every row at the four corners below unless the row names fewer. The resistor,
capacitor and HBT corners follow the process corner, wcs at the slow corners and bcs at the fast one.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 16 42

   * - Corner
     - Process
     - VCC
     - Temperature
     - What it bounds
   * - tt
     - tt, typical
     - 1.2 V
     - 27 C
     - main function, DC power
   * - ss_hot
     - ss, wcs
     - 1.14 V
     - 85 C
     - gain, efficiency, OP1dB
   * - ss_cold
     - ss, wcs
     - 1.14 V
     - -20 C
     - bias headroom, IREF compliance
   * - ff_cold
     - ff, bcs
     - 1.26 V
     - -20 C
     - stability, S22, and at -20 C and 85 C the collector swing and avalanche

Performance
-----------

Unless it names another run, every figure in this datasheet comes from the sign-off of the whole
driver on commit 772f7f3 (``make check`` on a clean clone, ``signoff run signoff/cravel.toml``). Transistor figures are
judged on the drawn core, extracted with capacitance only, inside its SPICE assembly with the drawn
wiring inductance; model figures come from the behavioural model that the same run fitted at each
corner. The table below gives each corner's figures as the benches printed them, with PD low and
trim code 01.

.. include:: datasheet_corners.rst

Every row of the specification is stated at 60 GHz. The matches are staggered so that the 3 dB band
of S21 holds the centres of 802.11ad channels 1 to 4, 58.32 to 64.80 GHz. It does so at tt, ss_hot
and ss_cold, and at tt it holds the channels' edges, 57.24 to 65.88 GHz. At ff_cold the band moves
up by about 3.7 GHz and its lower edge lies at 58.77 GHz, 0.45 GHz above the centre of channel 1.
S11 and S22 are matched near 60 GHz and rise towards the channels' edges.

Modes
-----

The trim code sets the quiescent current of both stages, so each code is a mode of the driver. The
table gives each code's figures at tt from ``make modes`` on commit 222207d, which ran the power and
the sparam bench once for each code (``signoff sim signoff/cravel.toml power --corner tt --at
trim=11`` for code 11). Only code 01 is judged by the sign-off. The PAE at OP1dB - 8 dB is taken at
the average output of the EVM record, interpolated in output power between two levels held 10 ns
that bracket it.

.. include:: datasheet_modes.rst

Code 00 takes the least DC power, 37.9 mW against 43.9 mW at code 01, with nearly the same PAE at
OP1dB - 8 dB (1.80 against 1.82 %), so it suits outputs that stay well under its OP1dB of 6.44 dBm.
Codes 10 and 11 add at most 0.17 dB of OP1dB but lower the compression at 4 dBm out from 0.32 dB to
0.21 and 0.16 dB. Code 11 therefore suits an output held near 4 dBm where linearity counts for more
than the 11.9 mW of extra DC power and the lower PAE.

Sign-off rows
-------------

The table below holds every row of the sign-off, locked rows and the project's own, with its limit
and the worst figure over the corners, temperatures and mismatch samples that the row covers.
Mismatch rows run 20 fixed-seed samples at tt. The last column says what each row is judged on:
the extracted core in its SPICE assembly, the behavioural model fitted on it, or the model against
the extracted core. The settling rows of the model bench judge its transistor runs. A stretch row is
printed and gates nothing. Both tables are generated by ``make plots`` from the run.

.. include:: datasheet_rows.rst

OP1dB misses its stretch target of 7 dBm at ss_hot and ss_cold, the lower band edge its row at
ff_cold, and the power stage's trim code 11 its row at ss_cold (see Bias trim).

Bias trim
---------

Each bias cell holds a replica of its reference unit in the empty slot of its array's upper row,
with its base on VB and its own rppd, so that it carries the reference's current. A PMOS mirror
copies a quarter of that current into a cascoded NMOS mirror, whose three legs sink about 0.32, 0.14
and 0.10 of it from VB through PMOS switches: the first while TRIM1 is low, the second while TRIM0 is
low and the third while both are low. Every leg is a fixed fraction of the reference's own current,
so each code's step follows the reference over temperature. Each IREF pin takes 1.3 times the
reference's current at code 01, which the legs share out, and RBASE is long enough that the
reference's base current lifts the replica by about what the units' base current takes from VB.

The trim bench steps codes 01, 00, 10 and 11 and then PD in one transient without drive, each state
held 30 ns, and reads each stage's collector current over the last 2 ns of each state. The table
gives each stage's current as a ratio to code 01 (``signoff sim signoff/cravel.toml trim --corner C``
on the extracted core of commit 1feb983, at ff_cold also at 85 C).

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 14 16

   * - Ratio
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_cold, 85 C
   * - driver, code 00
     - 0.85 +- 0.02
     - 0.850
     - 0.853
     - 0.856
     - 0.846
     - 0.845
   * - driver, code 10
     - 1.15 +- 0.02
     - 1.148
     - 1.144
     - 1.141
     - 1.153
     - 1.154
   * - driver, code 11
     - 1.30 +- 0.02
     - 1.301
     - 1.292
     - 1.284
     - 1.312
     - 1.315
   * - power stage, code 00
     - 0.85 +- 0.02
     - 0.850
     - 0.853
     - 0.858
     - 0.846
     - 0.844
   * - power stage, code 10
     - 1.15 +- 0.02
     - 1.149
     - 1.146
     - 1.138
     - 1.153
     - 1.156
   * - power stage, code 11
     - 1.30 +- 0.02
     - 1.303
     - 1.291
     - 1.273
     - 1.312
     - 1.318

Every ratio holds but code 11 of the power stage at ss_cold, which stays in ``signoff/pending``
after three recorded attempts (design failures, 'Trim steps short at the slow corners'). At 1.14 V
and -20 C the IREF2 pin sits 95 mV under VCC at code 11, and the benches' PMOS source delivers
about 2 % less current there than at code 01, where the pin is about 30 mV lower. With PD
high the supply current is 0.84 uA or less at every corner, -20 C included, and the IREF pins stay
95 mV or more under VCC, 5 mV short of the 100 mV that the reference source is meant to have, which
``signoff/pending`` lists.

Full drive is +3 dBm available, the top level of the power sweep. At ff_cold and 1.26 V the peak collector-emitter voltage there is 2.50 V at -20 C
and 2.47 V at 85 C, both in the driver. With trim code 11 the largest average collector current a unit
is 2.78 mA at -20 C and 2.69 mA at 85 C, both in the driver, and 2.38 and 2.00 mA in the power stage. Every unit stays
under the 3.2 mA that the eight emitter Via1 cuts of the kit's npn13G2 cell carry at the current
density of the SG13G2 process specification.

Curves
------

Small-signal response
~~~~~~~~~~~~~~~~~~~~~

.. figure:: sparam.png
   :alt: S11, S21 and S22 from 1 to 200 GHz and from 50 to 70 GHz, with the lower of mu and mu'

   S-parameters in a 50 ohm system at each corner, and the lower of mu and mu' from 1 to 200 GHz.

The lowest mu, 1.0036, lies at 1 GHz at every corner, where the shunt stubs make both ports nearly
lossless. Above 20 GHz mu is 1.028 or more. With the HBT wiring inductance halved, doubled, or 5 pH
more on the emitters, mu stays at 1.0036 or more. S21 and S22 are stated for the assembly's wiring
alone.

Large-signal response
~~~~~~~~~~~~~~~~~~~~~

.. figure:: power.png
   :alt: gain, output power and PAE against available input power

   Transducer gain, output power and power-added efficiency at 60 GHz against available input power.

The power sweep holds the levels around the 4 dBm output point and OP1dB for 10 ns each, 0.5 dB
apart, and reads the others over 2.5 ns, and it holds two more levels 0.5 dB apart around
OP1dB - 8 dB, for the PAE at the EVM's operating point. The small-signal reference is the level at -60 dBm, left
of the plotted range. PAE counts the power delivered into RFIN and all DC power, the reference inputs
included.

Behavioural model
~~~~~~~~~~~~~~~~~

.. figure:: ampm.png
   :alt: gain and phase change of the behavioural model against output power

   AM-AM and AM-PM of the behavioural model at 60 GHz against output power, the phase relative to the
   small-signal phase.

The model is a memoryless complex gain of the input amplitude for each stage, cascaded through the
interstage, followed by the whole driver's S21(f) divided by its 60 GHz value and an additive output
noise. The driver block is read at PIN, after the interstage, in runs of the whole driver at a
small-signal level and four short levels. The power block is driven by a current into PIN with RFIN
terminated, so the idle driver and the interstage are its source impedance, and it holds six levels
for 10 ns around its own 4 dBm point and OP1dB. S21(f) comes from an .sp run from 54 to 66 GHz and
the noise from a .noise run of the whole driver, in which the rppd resistors carry about 7 % of the
output noise. The model's gain is checked against one run of the whole driver held 10 ns near 4 dBm
out, which the model was not fitted to. Its parameter file is ``model_params.json`` in each corner's
folder of the run.

At the model's OP1dB the driver block, read at PIN, gives 0.55 to 0.65 dB of the 1 dB and the power
block the rest. The reading at PIN also holds the power core's input admittance, which moves with the
power stage's collector swing, so the driver's own compression there is smaller, about 0.2 dB into a
linear load.

.. figure:: constellation.png
   :alt: equalised 64-QAM constellation at tt

   Equalised 64-QAM constellation of the EVM record at tt.

EVM figures
~~~~~~~~~~~

Both EVM figures come from the behavioural model, not from a transistor run. The record is a
fixed-seed 64-QAM OFDM record with the 802.11ad OFDM numerology (512-point FFT at 2.64 GS/s, 336 data
and 16 pilot subcarriers, a 128-sample guard interval), two known training symbols and 20 data
symbols, 4 times oversampled. Its average output power lies 8 dB below the model's own OP1dB at the
same corner, and its peak-to-average ratio is 10.9 dB. Noise from the .noise density is added with a
fixed seed.

``evm_db`` follows the transmit modulation accuracy test of the IEEE 802.11 OFDM PHYs. The training
symbols give a channel estimate that equalises each subcarrier, the pilots correct each symbol's
common phase, and the error is taken over the data subcarriers of the data symbols. It covers the
compression of both stages (AM-AM and AM-PM, memoryless, fitted on held levels) and the output
noise. It does not cover the driver's linear response across the channel, which the equaliser
removes, nor memory in the bias network or the temperature of the units.

``evm_flat_db`` applies one complex gain and one delay to the whole record, with no equaliser and no
pilot tracking. It also counts the in-band amplitude and phase ripple of S21 around its group delay.
It is given for a transmitter with no equaliser and is held to no limit.

Schematics
~~~~~~~~~~

Each stage is drawn as one instance array of npn13G2 units (QD[7:0] and QP[15:0]) over an array of
emitter rppd resistors of the same width. The netlister writes one instance for each unit, so every
unit draws its own mismatch. Each bias cell feeds its stage's base through the ballast, the driver's
by way of the DV pin and a choke outside the core. The embedding capacitors join the stage inputs
(DIN and PIN) to the X1 and X3 pins.

.. figure:: cravel_core_sch.png
   :alt: schematic of cravel_core

   cravel_core, the two stages and their bias cells, with the reason for each size beside its device.
   Printed by ``make schematic-png`` on commit 95f3d40.

.. figure:: cravel_bias_sch.png
   :alt: schematic of cravel_bias

   cravel_bias, placed once for each stage with scale 1.2 (driver) and 2 (power stage). Printed by
   ``make schematic-png`` on commit 0493d3a.

Layout
~~~~~~

.. figure:: cravel_core_layout.png
   :alt: cravel_core as drawn

   The drawn core, 203 x 150 um. Both HBT arrays sit along the top edge with their TopMetal2 pads, the
   embedding capacitors beside their inputs, and the bias cells and DC pins along the bottom edge.

The inductors and lines stay outside the core as lumped models with a Q of 15 at 60 GHz, together
with the output DC block (cmim) and the supply bypass and damping devices.

Each row of an array has its own TopMetal2 emitter pad, and the two pads of an array form one core pin,
DE for the driver and PE for the power stage. Every figure in this datasheet assumes that DE and PE
reach the chip's ground through no more than the assembly's 2.5 pH and 3 pH. The chip's ground must
therefore be joined straight to both pads of each array, for example by a ground sheet over the core,
and not drawn to a ground outside it.

``make layout`` also writes a LEF abstract of the core with Magic (``build/layout/cravel_core.lef``),
so that a chip's top level can place it as a macro. The sign-off of the drawn core checks that the
abstract has the layout's size, that each of its 20 pins lies on its own net's metal and that every
piece of metal lies under a pin or an obstruction.

The layout meets the kit's rules for the space beside a wide line (M1.e, M1.f, M2.e to M5.e, M2.f to
M5.f, TM2.bR) as ``layout/wide_spacing.py`` measures them, flat, in every ``make layout``, which keeps
no layout that breaks one. The kit's deck, which the sign-off's DRC runs, measures these rules as a
separation between a metal and its own wide part, which finds no violation even in a layout that
breaks them (it passed the layout of commit 3627fbc, which breaks M2.e four times and M4.e three
times), so its pass does not stand for them.
