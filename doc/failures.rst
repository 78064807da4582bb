Design failures
===============

Each failure met while the design was built, with its cause and the fix that now stands.

Driver ballast shorted the base at 60 GHz
-----------------------------------------

The driver set chosen on a first core was refused once the real bias cell was in place: S22 rose to
-8.1 dB at ff_cold and the bare stage's U fell from 13.4 dB to 9.1 dB at tt. The 12.5 ohm ballast,
the largest that keeps the base's DC source impedance under 150 ohm, runs to VB, which the bias cell
decouples, so it sat across the base at 60 GHz. The ballast now reaches DB through a 300 pH choke
outside the core (core pin DV). The choke adds 0.6 ohm at DC and 113 ohm at 60 GHz, and U came back
to 14.9 dB. These figures are U at tt from the Touchstones of ``python3 -m cravel.stage --stage driver``,
run while designing on the core before and after the change; that table is not kept, and
``runs/embed_driver.csv`` holds the sets of the core as it stands. The power stage keeps its 40 ohm ballast on PB directly, because a choke there moved the
end of the capacitive-X1 branch below three times the collector wiring and no power set was kept.

Collector wiring left no set to keep
------------------------------------

With the units in rows along one side and a 20 um pin run to X2, the collector wiring came to 17 pH
(driver) and 19 pH (power stage). The rule that X2 be at least three times the collector wiring then
lay past the end of the branch where X1 is capacitive, and every set with enough margin of k at
ff_cold was refused. Both arrays are now two rows mirrored about one collector strap that is fed at its
middle, with X2 placed at the strap. The estimates are 4 pH (driver) and 7 pH (power stage), and with
them ``make embed`` keeps driver sets from X2 = 5 to 8 ohm and power sets from 8 to 11 ohm.

Bench reference source ran out of headroom
-------------------------------------------

The first PMOS mirror of the benches (200 um wide) left the triode region only above about 0.3 V, and
with the IREF pins near 0.93 V it delivered 1.30 mA of 1.5 mA at tt and 1.07 mA at ss_cold, so the
power stage ran at 70 % of its current there. The bench's mirror devices are now 4000 um wide, which
gives 98 % at tt and 94 % at ss_cold with the pin at 0.96 V. Both sets of figures are from operating
points of the mirror alone and of the assembly at tt and ss_cold, run while designing and not kept; the
collector currents that stand are those of the sparam bench in the sign-off on commit 801e31f.

Operating point of the core at ss_hot
-------------------------------------

The first Newton step of the core's operating point is singular at ss_hot, and the first assembly
needed gmin stepping at every corner, with the self-heating limiter seeing NaN on the way. The
characterisation decks and the benches now start the bases, VB nodes, reference pins and collector
feeds near their operating levels with ``.nodeset``. The sparam bench counts the operating points that
still needed help: none at tt, ss_cold and ff_cold, five at ss_hot (the sign-off run on commit 801e31f).
The row ``op_clean`` holds the typical corner to none.

The printed form of equation (4)
--------------------------------

Equation (4) of the Gmax-core paper (Section III.B) has (Y11Z1 + Y22M) in its numerator, where a nodal
solution of the embedded two-port gives (Y22Z1 + Y11M). The solver uses the nodal form, and its test
against the nodal solution fails on the printed one.

Power set past the end of its branch
------------------------------------

With the floorplan's pads and via stacks in the wiring estimates (5 pH on the driver's collector,
8 pH on the power stage's), the power set of the first cut, X2 = 11 ohm, fell past the end of the
branch where X1 is capacitive: X1 needed a 2 fF cmim, under the smallest the layout rules allow, and
X3 an open circuit. The solver kept it because nothing refused a set for its part sizes. It now
refuses a set whose cmim is under the smallest side, and the power stage's grid is 0.5 ohm. On the
schematic the load-pull then chose X2 = 10.5 ohm (``runs/loadpull.csv`` before the core was drawn,
commit 89714e3).

Conditional size in the bias cell
---------------------------------

LVS refused the bias cell's trim-up resistor length, written as ``scale>1?3.8u:5.8u``, because it
reads plain arithmetic only. It is now ``7.8u-2u*scale``, the same 5.8 and 3.8 um for the two cells.

Emitter straps fed from one end
-------------------------------

The first drawn core fed each array's two emitter straps from a join bar at the output end, with a
further run to the pin. At 0.5 pH per um that is about 11 pH (driver) and 13.5 pH (power stage),
where the plan allowed 3 pH. Emitter inductance is series feedback at 60 GHz: on the schematic,
13.5 pH in place of 3 pH cost 6.4 dB of S21 at tt and took S22 from -39 to -9.7 dB (sparam at tt on
a copy of the assembly, run while designing and not kept). Each row now has its own emitter bar fed
at its middle by a TopMetal2 pad, the two pads of an array are joined to ground outside the core
(``joined`` in ``signoff/cravel_core.toml``), and the units abut at the cell's 6.7 um pitch. The
drawn emitter wiring is 2.5 pH (driver) and 3 pH (power stage) with the ground stacks.

Extraction moved the embedding
------------------------------

The drawn core puts 18 to 40 fF on the RF straps (DB, DC, PB, PC), against the 3 to 5 fF of the
wire-load estimates. With the schematic's sets and matches, S21 around the extracted core fell to
12.2 dB at ss_hot and S11 to -4 dB at every corner (``signoff run signoff/cravel_core.toml`` on the
second layout, before retuning). The stage Touchstones are now taken from the extracted core, the
sets re-solved and load-pulled on it, and the matches outside the core retuned.

Power sets lost k with the base wiring halved
---------------------------------------------

The power array's base straps run 62 um from the input-side join bar, about 9.5 pH. Sets solved for
k = 1.2 on the ff_cold Touchstone with that wiring fell to k of 0.80 to 0.90 at ff_cold with the
wiring halved (``python3 -m cravel.embed --stage power`` on the extracted core, solved on the wiring
as drawn), so the solver kept none. Halving the base wiring alone gave k of 0.93 to 1.0. The power
stage's sets are now solved on the ff_cold Touchstone with the wiring halved, where k is lowest, so
k stays at 1.2 or above with the wiring as drawn (``runs/embed_power.csv``, ``--solve-wiring 0.5``).

Ballast fault raised the model's OP1dB
--------------------------------------

The planned circuit fault, the power stage's ballast drawn and netlisted ten times too large (RBP
0.5 um wide, 394 ohm), was expected to collapse the bias under drive and take the model's OP1dB at
ss_hot under 4 dBm. It did the opposite: 5.86 dBm against 5.01 dBm without it, with the model's
small-signal gain at ss_hot 17.5 dB against 15.7 dB (fault ``ballast_power`` in the sign-off on
commit 8f3e971). The 40 ohm ballast runs from VB, an RF ground, to PB, so it loads the power stage's
base at 60 GHz, and a larger one loads it less. At ss_hot the 1 dB point is set by the collector
swing at 1.14 V, not by the bias current. Two other slips in the bias were tried with
``signoff sim signoff/cravel.toml model --corner ss_hot`` on patched copies of the tree before commit
910a971: with IREF1 and IREF2 swapped at the core's pins, which halves the power stage's current, the
model's OP1dB at ss_hot read 5.76 dBm, and with the bias cells' RIN ten times too large it read
5.07 dBm. The ballast fault stays in the sign-off as a listed miss, and a decimal slip in the power
stage's X2 inductor (225 pH for 22.5 pH), which takes the model's OP1dB at ss_hot to -10.8 dBm, is
caught on the same row (fault ``x2_power``).

Model ramp started compressed
-----------------------------

The first power-block ramp of the model bench started at the input that gives 3 dBm of linear output.
Under the X2 slip the power block was already 3.5 dB compressed there, so no 1 dB point could be found
and the bench stopped (``signoff sim signoff/cravel.toml model --corner ss_hot`` on a patched copy of
the tree before commit 910a971). The ramp now starts 10 dB under the 4 dBm point and rises at 4 dB/ns to 11 dB
over it, and the held levels are placed from OP1dB first.

Sign-off at its 30 minutes
--------------------------

With the model bench added, the whole driver's sign-off on commit 910a971 ran for 1783 s. The stress
runs of the project's own row ``bias_drift_corners`` started last and each ran its two 30 ns
transients one after the other for about 10 minutes, and the two model faults ran after every row.
The stress bench is now a command bench that runs both transients side by side, with the same figures
(vce_peak 2.33993 V and current drift 2.1801 % at ff_cold and 85 C before and after), and the model
bench splits its power block's held levels over three runs. The sign-off on commit 8f3e971 ran for
1415 s.

A 0.5 ps step read the long transients low
------------------------------------------

Doubling the step of the long transients from 0.25 ps to 0.5 ps nearly halved the power bench's CPU
time at ss_hot (8.5 to 4.5 minutes) and cut the model bench's from 12.1 to 6.6 minutes, but it moved
the figures. The power bench's gain at -60 dBm fell 0.10 dB, its OP1dB 0.09 dB and its peak PAE 0.34
percentage points, and the model's OP1dB fell 0.21 dB. Because even the small-signal level lost 0.10 dB,
the error lies in the integration at 33 points a 60 GHz period. The stress bench at ff_cold and -20 C kept
its peak collector-emitter voltage within 1 mV, but its reverse base-emitter peak moved 4 mV (0.9 %)
and its collector current at full drive 0.27 %. The settle rows stayed met on KLU. Every long
transient keeps the 0.25 ps step (``make step-compare``, ``runs/step_compare.csv``, on commit
de389ea).

The driver's share read at PIN holds the power core's input
-----------------------------------------------------------

The model splits the whole driver at PIN, so the driver block's share of the compression at the whole
driver's OP1dB (0.73 dB at ss_hot in the sign-off on commit 8f3e971) reads as the driver's own. More
driver current barely moved it. At 0.9 mA a unit it was 0.67 dB, at 1.125 mA 0.61 dB, and even at
2.25 mA a unit, three times the old density and far past the emitter vias at full drive, 0.55 dB.
With the power core's input replaced by its small-signal admittance (588 ohm in parallel with
87 fF), the same driver compressed only 0.20 dB at the whole driver's 1 dB input, against 0.66 dB
at PIN with the power core in place (ss_hot, 0.75 mA a unit). On the new core at 0.9 mA with the
short interstage the two readings were 0.23 and 0.52 dB. The rest of the share is the power core's
input admittance, which moves with its own collector swing through X3 and so loads the driver
harder as the power stage compresses. A driver share of 0.25 dB at PIN is therefore out of reach
through the driver. The driver's own compression, read into a linear load, is within it. These
figures come from short ramps and level steps of the whole driver at ss_hot, run while designing on
copies of the assembly and not kept. The share that stands is model.driver_share_db of the sign-off.

Stretch OP1dB at ss_hot
-----------------------

Three attempts were made on the extracted core at ss_hot, each checked with the power bench on a copy
of the assembly while designing (4.84 dBm before, in the sign-off on commit 8f3e971):

1. The driver's units went from 0.75 to 0.9 mA, the most that the emitter vias allow at full drive
   and trim code 11, with the reference and degeneration scaled and the set re-solved (X2 = 6.0 ohm).
   With the old matches this gave an OP1dB of 5.50 dBm and 0.63 dB of compression at 4 dBm out.
2. The interstage line was cut to a join and the stub to 38 pH, which lowers the power core's source
   impedance. This gave 6.10 dBm, 0.49 dB of compression at 4 dBm out and 18.8 % peak PAE. The model's
   shares were then 0.57 dB (driver, read at PIN) and 0.43 dB (power block).
3. A driver at 1.125 mA a unit, with trim-up on the power stage alone so that the vias hold, was
   tried with the old matches. Its ramp placed OP1dB only 0.5 dB above that of attempt 1, so the
   trim codes of both stages were kept.

The matches that centre the band cost part of attempt 2's gain. With them the power bench gave
5.52 dBm, 0.55 dB of compression at 4 dBm out and 16.1 % peak PAE at ss_hot (the same in the sign-off
on commit c36ba47), because the output
match now puts the series cmim and the shunt inductor at RFOUT alone and moves the load away from
the one that the load-pull chose. The limit at ss_hot is the power core, whose own 1 dB point lies
near 7.7 dBm out at 1.14 V and 85 C (the model bench's power-block ramp in the same sign-off), so
7 dBm there needs the share read at PIN to fall to about 0.3 dB, which no attempt came near.

The band at ff_cold
-------------------

The band rows ask for a 3 dB band that holds 58.32 to 64.80 GHz at every corner. The cores' own
response leaves a 3 dB width of about 10 GHz, and the band moves about 3.6 GHz between ss_hot and
ff_cold, so the window common to all corners is about 6.4 GHz wide, where 6.48 GHz is needed.

1. A search on a linear model of the fixed network, seven match values and several added elements
   (a cmim at PIN, at the driver's output or at RFIN, a second input section, the line's impedance),
   reached 50.0 to 65.0 GHz at ss_hot on the earlier core, but its cost did not hold stability. The
   sparam bench found its best set unstable (mu of -1.09 at ss_hot) with 8.5 dB of S21 there.
2. A Nelder-Mead search over the seven match values on reduced sparam decks of the new core at the
   four corners, from two starts, met every edge but the lower one at ff_cold: 58.61 and 58.70 GHz.
3. An eighth element (a shunt cmim at RFIN, a shunt cmim at RFOUT, or a shunt rppd at RFIN) left that
   edge at 58.57 to 58.66 GHz. Holding the output load near its old value, or a line of 15 or 27 um,
   missed two or three edges.

The first start of attempt 2 stands. The sign-off on commit c36ba47 gives 56.86 to 66.50 GHz at tt (the channels'
edges, 57.24 to 65.88 GHz, are held), 55.00 to 65.08 at ss_hot, 55.80 to 64.93 at ss_cold and 58.62 to
68.26 at ff_cold, with S21 at 60 GHz of 16.8 dB or more, S22 of -12.9 dB or less and S11 of -10.1 dB or
less at every corner. The searches ran while designing and were not kept.

Trim legs starved by their switches
-----------------------------------

In the first cut of the scaled trim, each NMOS leg sank its current from VB through a PMOS switch of
8 um fingers. At ss_hot the switch of leg A dropped 0.53 V, and the legs that still conducted
ran at drain voltages 0.3 to 0.45 V above the NMOS diode's, so leg A copied 1.34 to 1.41 times the
diode's current where its fingers ask 1.29, and code 11 of the power stage spread from 1.28 to 1.34
over the corners. Each leg now has a cascode whose gate is on VB, which holds the leg's drain near
the diode's and leaves the switch's drop to the cascode, so one finger of switch serves again. These
are operating points of the bias cells loaded by their stages, run while designing and not kept.

A gate bus through the body pins
--------------------------------

The first wired bias schematic netlisted VB and the NMOS mirror's gate as GND. The buses that joined
the cascodes' and the legs' gates ran straight through the gate pins of a row, and so across the body
pins of the devices between them, which sit on the same line; xschem joins a wire to every pin that
lies on it. The buses now run beside the rows, with a short drop to each gate.

Multi-finger MOS and the DRC deck
---------------------------------

Magic's multi-finger MOS of the kit, with its gates joined and gate vias drawn, leaves 0.105 um
between each column's Metal2 and the gate bar's (M2.b asks 0.21 um). The mirrors are drawn without
the generator's gate vias, and the layout script puts one Via1 on the lower gate bar between the
first two columns, widening the bar upwards to enclose it, because the guard ring leaves no room
below.

Every finger in every transient
-------------------------------

Magic extracts each finger as its own device, so the new bias cells put 138 MOS into the extracted
core, where there had been 8. One nanosecond of the drive bench at tt then took 7.35 s of
transient analysis against 1.97 s on commit 660c6d7, with the same count of Newton iterations, and
the trim bench needed about 50 iterations a time point at its 50 ps step, for 4 minutes at tt.
``python3 -m cravel.merge`` now writes each multi-finger MOS of the extraction as one device with m,
which leaves 28 MOS; the whole driver's sign-off simulates that netlist (``extracted`` of its cell).
The same nanosecond then took 2.88 s, the trim bench 3 iterations a time point, and the drive bench
at tt 12.2 s of CPU against 8.6 s (``signoff sim signoff/cravel.toml drive --corner tt`` on commit
6327975 and on a copy of commit 660c6d7). The timings of the one nanosecond come from ngspice's
rusage on copies of the drive bench's deck, run while designing and not kept. The two sign-offs of a
clean clone of commit 772f7f3, alone on the 8-core machine, then used 128.5 CPU minutes in 1092 s,
against 86.6 minutes for commit 3564bc1 run the same way; the trim bench and the power bench's two
levels at OP1dB - 8 dB are part of the difference.

Trim steps short at the slow corners
------------------------------------

The trim rows ask each code within 0.02 of 0.85, 1.15 and 1.30 of code 01. On commit 6327975 code 11
gave 1.248 (power stage) and 1.273 (driver) at ss_cold and 1.266 and 1.278 at ss_hot, and code 10
of the power stage 1.128 at ss_cold. Two causes add up. The units' base current comes from VB too,
from 1.3 % of the reference's current at ff_cold to about 9 % at ss_hot, and it grows faster than the
current at ss_hot. And the bench's PMOS reference source, left about 100 mV at ss_cold, delivers
less as the pin rises with the code (IREF2 1.84 mA at code 01 and 1.81 mA at code 11 at ss_cold, in
an instrumented copy of the trim bench's deck with the source below).

RBASE is now twice as long, so the reference's base current lifts the replica, whose base is on VB,
by about what the units' base current takes from the reference. The benches' source is four times
as wide, for 1.95 mA near weak inversion, and MPD twice as wide, because the larger IREF held VB
high enough with PD high to leave 5.9 uA of supply current at ss_hot. Each stage's PMOS output
ratio was recentred (0.990 of a quarter in the driver, 1.011 in the power stage). On commit 1feb983
every ratio holds at every corner and at ff_cold and 85 C, except code 11 of the power stage at
ss_cold, 1.2725, against 1.3176 at ff_cold and 85 C (``signoff sim signoff/cravel.toml trim --corner
C`` on the extracted core). The two ends span the row's whole window, so no recentring holds both.
Three attempts on that figure are recorded, each a trim bench run on the schematic (``--schematic``)
at the corners named, on copies of the tree that were not kept:

1. RBASE 1.5, 2 and 3 times its first length, with the first source: 1.251 and 1.254 at ss_cold for
   1.5 and 2 times. With the wider source and RIN a quarter of its width, 3 times gave 1.2875 at
   ss_cold but 1.3109 at ss_hot, 1.3152 at tt and 1.3283 at ff_cold and 85 C, so the whole spread
   moves up together.
2. The benches' source 4, 10 and 16 times as wide (16000 and 40000 um at 1 um, 64000 um at 4 um):
   1.2725, 1.2767 and 1.2749 at ss_cold. A wider source delivers more current, which lifts VB, and
   it stays at the edge of its compliance; the pin is 95 mV under VCC at code 11.
3. RIN a quarter of its width, 12 mV more for the source: 1.2782 at ss_cold with 1.3177 at ff_cold and
   85 C, the best pair. With the PMOS mirror at 1 um in place of 0.5 um the driver's spread fell to
   0.027, but the power stage's stayed 0.037 (1.2754 to 1.3121); at 2 um the supply current with PD
   high reached 15 uA at ss_hot. None was kept: the power stage's RIN would be 96 um wide, more than
   its bias area holds, and the longer mirrors give the power stage nothing.

The row trim_11_power stays in signoff/pending with its figure. A source with more compliance than
the 95 mV that the pin leaves at 1.14 V and -20 C, or a reference that needs less than 1.3 times its
current at its pin, is what the power stage's code 11 needs there.

Wide-line space of the bias drops
---------------------------------

Most of the metal2 and metal4 drops of the bias cells are 0.6 um or 1.2 um wide and run tens of
microns side by side, where rule Mn.e asks 0.24 um, but the layout script's drop checks held them to
the plain Metal(n) space of 0.21 um. On the layout of commit 3627fbc, four metal2 pairs among the
power stage's trim switches and MPD, and three metal4 pairs in the mirrors of both bias cells, broke
Mn.e at 0.21 and 0.22 um (``layout/wide_spacing.py`` on that layout). The kit's deck, which the
sign-off's DRC runs, measures the rule as a separation between a metal and its own wide part, and
found none of them there, in the sign-off's run and in the kit's ``run_drc.py``, deep and flat. The drop checks now ask 0.24 um beside a drop wider than
0.39 um. The power stage's switches sit at a 3.64 um pitch, MPD's drain drop keeps 0.28 um from the
last switch's, and the drops of the leg C transistors (MNC of the driver, MCC of both cells) keep
0.26 and 0.27 um from their neighbours' (the positions in the layout script of commit 9f27de2). ``make layout`` measures the wide-line rules flat with
``layout/wide_spacing.py`` and keeps no layout that breaks one.
