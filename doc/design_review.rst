Design review
=============

The plan was reviewed before design work by readers who had only the specification and the plan, and
each fault they could show was fixed in the plan. A second set of cases, found by reading the plan and
the specification, was worked later against the circuit. The table keeps every finding with the test or
run that now covers it. Where the part is not built yet, the row in ``signoff/pending`` that holds it is
named instead.

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - k held at the wrong corner
     - Sets solved for k = 1.2 at tt fall to k of 0.5 to 0.8 at ff_cold, where U is 3 dB higher, and
       lose 4 to 5 dB of gain per stage at ss_hot.
     - blocks stability and S22
     - Sets are solved on the ff_cold Touchstone and kept only with k of at least 1.05 and S22 of at
       most -12 dB at every corner under one output match.
     - ``runs/embed_driver.csv`` and ``runs/embed_power.csv``; sparam ``mu_min`` and ``s22_db`` at
       ff_cold, ``s21_db`` at ss_hot. The power stage's sets are solved with its wiring halved,
       where k is lowest.
   * - Gain budget 15 dB low
     - The card gives about 19 dB per stage, so a sweep from -30 dBm starts compressed and a -25 dBm
       drive tone saturates the output.
     - blocks compression and the main rows
     - Power sweep starts at -60 dBm, drive tone is -50 dBm.
     - power prints ``gain_second_delta_db`` (row ``power_reference``, at most 0.05 dB)
   * - Peak PAE at ss_hot without margin
     - The Q = 15 loss charged to DC leaves 0.54 V of swing and about 10 % PAE.
     - blocks pae_peak
     - Inductors carry their own DC resistance and a loss that rises with frequency; driver at 6 mA;
       YL,opt is taken at ss_hot too.
     - power ``pae_peak_pct`` at ss_hot; sparam ``stub_drop_mv``
   * - Mirror ratio follows exp(Iref Re / Vt)
     - With degeneration on one side only, quiescent current spans 71 to 139 % over corners and 61 to
       171 % at the crossings.
     - blocks compression at a crossing
     - Reference at the output device's current density, the same Ie Re (about 25 mV) on both sides.
     - sparam ``ic_driver_ma`` and ``ic_power_ma`` at every corner; ``runs/crossings.csv``, power
       at ss, bcs passives and 85 C included
   * - Base not held at low impedance; avalanche worst hot
     - About 0.9 kOhm at the base puts BVCER near 2.1 V, under the 2.6 V peak, and multiplication is
       1.6 times stronger at 85 C.
     - could block vce_peak
     - Base source impedance of 150 ohm at most; vce_peak judged fast at 1.26 V, -20 C and 85 C; 10 %
       more reference current may raise the current at full drive by 20 % at most.
     - stress ``vce_peak_v`` and ``ic_drift_pct`` (row ``bias_drift``) at ff_cold, -20 C and 85 C;
       ``ic_drift_pct`` at every corner (row ``bias_drift_corners``)
   * - Quiet bench started from zero current when cold
     - A supply ramp from 0 V stalls self-heating HBTs at ss_cold and ff_cold and voids the run.
     - blocks undriven
     - The undriven run starts from the operating point, kicked by a 5 % supply step; power-up is a
       separate recorded run.
     - quiet at every corner; ``runs/powerup.csv`` at 27 C and 85 C
   * - Drive bench ended before its window
     - A 1.5 ns run with a window that opens at 2 ns gives no figure.
     - blocks main_tt
     - 3 ns run, whole periods from 2 ns.
     - drive ``gain_settle_db`` (row ``drive_settle``, at most 0.05 dB)
   * - CI budget missed the model fault
     - A fault on a model row reruns the model at every corner.
     - costs time
     - Model sweeps capped at 30 points; budget rebooked. The model's fault rows are stated at ss_hot
       alone (``model_op1db``), so each model fault reruns one corner.
     - the wall time that ``.ci/run`` prints (1415 s on commit 8f3e971, faults 234 s of it)
   * - Unmodelled collector wiring
     - +10 pH in both X2 takes the amplifier's mu from 1.07 to 0.67 near 57 GHz, and the extraction
       is capacitance only.
     - blocks stability
     - Wiring inductance of every strap and pin run stays in the assembly; the solver reads it, keeps
       X2 of at least three times the collector wiring, and checks k with the wiring halved and doubled.
       Each array is two rows mirrored about one collector strap fed at its middle, so the drawn
       collector wiring is 2.5 pH (driver) and 4 pH (power stage).
     - solver tables; sparam ``mu_min_wiring`` (row ``stability_wiring``)
   * - Node with no DC path
     - A capacitive X1 behind a series DC block leaves a node that touches only capacitors.
     - blocks every row
     - X1's cmim is the stage's DC block; the solver refuses a set whose X2 gives no collector feed.
     - ``tests/test_embed.py``; sparam ``op_steps`` (row ``op_clean``, none at tt)
   * - 16-emitter device outside the card
     - Nx = 16 gives a negative substrate capacitance and 15 fF less at the collector than the drawn
       array.
     - costs S22 margin
     - Qd and Qp are 8 and 16 single-emitter instances, each its own mismatch draw.
     - ``runs/schematic_s22.csv`` (``make schematic-s22``): with the matches tuned on the extraction,
       sparam at tt gives S22 of -15.3 dB on the unit-built schematic and -32.2 dB on the extracted
       core. With the extraction's 18 to 40 fF of strap capacitance lumped onto the core's pins, the
       schematic gives -31.8 dB, within 1 dB, so the units themselves agree with the drawn arrays
   * - Compression read before the bias settles
     - Levels of 2.5 ns read after 2 ns miss about a quarter of the bias shift when its time constant
       is 1.7 ns, so 1.2 dB of settled compression can read 0.97 dB.
     - could pass the compression row falsely
     - The levels that bear on compression and OP1dB are held 10 ns, and the last 0.5 ns window of
       each must agree with the window that ends 5 ns earlier.
     - power ``settle_gain_db`` and ``settle_current_pct`` (rows ``power_settle_gain`` and
       ``power_settle_current``)
   * - Power sweep interpolated across 3 dB
     - The sweep's levels at -14 and -11 dBm in put both the 4 dBm output point and OP1dB at ss_hot
       inside one 3 dB step.
     - could misread compression and OP1dB
     - The power bench places its held levels at run time from a 60 GHz ac run and a short amplitude
       ramp, three levels 0.5 dB apart across each point.
     - power ``step_4dbm_db`` and ``step_op1db_db`` (rows ``power_step_4dbm`` and
       ``power_step_op1db``, at most 0.5 dB)
   * - Power sweep sets the sign-off's wall time
     - One 240 ns transient took 1812 s at ss_hot.
     - costs the CI budget
     - Six held levels of 10 ns, short levels elsewhere, about 81 ns at ss_hot.
     - the wall time that ``.ci/run`` prints; the power bench's run time in the sign-off's logs
   * - Settle windows too close for the thermal time constant
     - The unit's thermal time constant is 4.9 ns, and windows 0.5 ns apart see a tenth of a slow tail.
     - could pass the compression row falsely
     - The settle rows compare 0.5 ns windows 5 ns apart, limits unchanged.
     - rows ``power_settle_gain`` and ``power_settle_current``
   * - Lowest mu read below 2 GHz
     - The stubs make both ports nearly lossless below 2 GHz, so mu_min reads 1.005 and hides the
       margin in band.
     - hides stability margin
     - The sparam bench also prints the lowest mu above 20 GHz and the frequency of each minimum.
     - sparam ``mu_min_above_20ghz``, ``mu_min_ghz`` and ``mu_min_above_20ghz_ghz``
   * - Compression judged at nominal bias only
     - Over 20 mismatch samples at tt the power stage's current spans 20.9 to 26.3 mA.
     - could hide a compression miss
     - The power bench is run at ss_hot over the 20 mismatch seeds, outside CI. Compression at 4 dBm
       out spans 0.66 to 0.87 dB on the extracted core, so the mirror needed no change.
     - ``runs/mismatch_power.csv`` (``make mismatch-power``)
   * - A drawn collector pin run leaves no set (DR12)
     - A pin at the core's edge adds about 6 pH of collector wiring, past what X2's branch allows.
     - blocks the layout
     - DB, DC, PB and PC are TopMetal2 pads above their straps; the floorplan's runs went into the
       wiring estimates and the solver and load-pull were rerun before drawing, then again on the
       extracted core.
     - ``runs/embed_driver.csv``, ``runs/embed_power.csv``, ``runs/loadpull.csv``
   * - A fault planted in the schematic no longer reaches the simulation (DR13)
     - Once the layout key is set, every bench simulates the extraction of the GDS.
     - the model's circuit fault would not be caught
     - A fault inside the core is made in the layout script and the schematic, rebuilt by
       ``make layout netlists``; the X3 and X2 faults patch the assembly, which both views share.
     - fault ``ballast_power``: its extraction carries RBP at 0.5 um (394 ohm) and LVS matches; faults
       ``x3_dc_block``, ``x3_dc_block_power`` and ``x2_power``
   * - The ballast fault cannot fail the EVM (DR14)
     - The EVM is taken at a back-off from the model's own OP1dB, so a softer compression moves it by
       about 3 dB.
     - no circuit fault fails a model row
     - A project row holds the model's OP1dB at ss_hot (``model_op1db``). The ballast fault raises it
       instead (5.86 against 5.01 dBm), because the 40 ohm ballast loads PB at 60 GHz and the 1 dB
       point at ss_hot is set by the collector swing. It stays as a listed miss, and a decimal slip in
       the power stage's X2 takes the row to -10.8 dBm.
     - faults ``ballast_power`` (listed miss in ``signoff/pending``) and ``x2_power``
   * - CI budget past 30 minutes; the model cannot run in 10 (DR15)
     - About 225 CPU minutes at the plan's targets before the extraction slows anything.
     - costs the CI budget
     - The power sweep holds 6 levels, settle windows 5 ns apart. The model bench runs its driver
       block, its check and three parts of its power block side by side, and the stress bench its two
       30 ns transients, one thread each. Every transient runs on KLU, 1.2 to 1.5 times faster than
       Sparse 1.3 (stress at ff_cold and -20 C: 596 against 736 s, vce_peak 2.4311 against 2.4300 V,
       current drift 1.31 against 1.39 %).
     - the wall time that ``.ci/run`` prints; each bench's run time in the sign-off's logs
   * - The EVM cannot be honest and met as defined (DR16)
     - The driver's 56 ps of group delay gives -14.3 dB after one complex gain.
     - the EVM row would claim more than it measures
     - The model applies the whole driver's S21(f) as a filter. The EVM follows the transmit modulation
       accuracy test of the IEEE 802.11 OFDM PHYs with a per-subcarrier equaliser from two training
       symbols, and a flat EVM after one gain and one delay is printed beside it.
     - model ``evm_db`` (row ``evm``) and ``evm_flat_db``; ``tests/test_ofdm.py`` (pure delay and
       known ripple within 0.5 dB of the noise-alone figure, known clipping level within 1 dB)
   * - The driver compresses first (DR17)
     - At the whole driver's OP1dB the driver block gives 0.65 to 0.75 dB of the 1 dB, and the power
       block alone reaches 1 dB at 7.5 to 8.8 dBm out.
     - stretch OP1dB missed at ss_hot and ss_cold; 0.22 dB of margin on compression at ss_hot
     - The driver runs at 0.9 mA a unit (reference and degeneration scaled, set X2 = 6.0 ohm
       re-solved), the most that the emitter vias allow at full drive and trim code 11. The share read
       at PIN also holds the power core's input admittance, which moves with its collector swing
       through X3, so it stays near 0.5 dB whatever the driver's current; into a linear load the
       driver's own compression is about 0.2 dB. Three attempts are recorded with the design failures.
     - model ``driver_share_db`` and ``power_share_db`` at every corner; power ``op1db_dbm``
       (stretch, ``op1db_stretch`` in ``signoff/pending``) and ``compression_db``
   * - The band sits 4 to 5 GHz low (DR18)
     - The 3 dB band is 52.1 to 62.1 GHz at tt and 50.1 to 61.0 GHz at ss_hot.
     - the upper channels get 3 dB or more less gain; the slow corner's S21 margin goes on the slope
     - Min, Lis with Lst1, and Mout are retuned together on the extracted core for the band at the four
       corners, with S21, S22 and S11 at 60 GHz held. The lower edge at ff_cold stays 0.3 GHz above
       its row after three recorded attempts.
     - rows ``band_low`` and ``band_high`` at every corner (``band_low`` listed in
       ``signoff/pending``), stretch rows ``band_aim_low`` and ``band_aim_high`` at tt
   * - More driver current at full drive passes the emitter-via limit (DR22)
     - At ff_cold, 1.26 V, -20 C and trim code 11 the driver's units rise from 0.975 mA to 2.58 mA at
       0 dBm in; a driver at 1.5 mA a unit would pass 3.2 mA.
     - breaks a reliability limit
     - Full drive is +3 dBm available. Before the driver changed, the stress bench measured 2.95 mA a
       driver unit there (rise 1.97 mA), which caps the density at (3.2 - 1.97) / 1.3 = 0.945 mA a
       unit; the driver runs at 0.9 mA.
     - stress row ``unit_current`` at ff_cold, -20 C and 85 C, trim code 11
   * - Trim steps shrink when hot
     - At 85 C the power stage's codes 10 and 11 gave 1.112 and 1.259 of code 01 in place of 1.15
       and 1.30 (``make powerup`` on commit 5d22acb), because the trim-up lift was a nearly fixed
       voltage on the reference's emitter while Vt grows.
     - the trim codes miss their currents at 85 C
     - Each bias cell holds a replica of its reference unit in its array's upper slot. A PMOS mirror
       copies a quarter of the replica's current into an NMOS mirror whose three cascoded legs sink
       fixed fractions of it from VB through PMOS switches, so each code sets the reference's own
       current and the ratio follows it over temperature. IREF is 1.3 times the reference's current
       at code 01, and RBASE is long enough that the reference's base current lifts the replica by
       about what the units' base current takes. The power stage's code 11 at ss_cold stays short
       after three recorded attempts, because the benches' reference source has 95 mV there.
     - trim bench rows ``trim_*`` at every corner and at ff_cold and 85 C (``trim_11_power`` in
       ``signoff/pending``), ``pd_supply``; ``make powerup``
   * - The sign-off past 150 CPU minutes on a 2-core machine
     - The clean-clone sign-off of commit de389ea used 176 CPU minutes, about 90 minutes of wall time
       on 2 cores, before the trim-code-11 stress case. Clean clones of commits 8e63bdc and 3564bc1,
       each alone on the 8-core machine, used 64.6 and 86.6 CPU minutes (586 and 757 s of sign-off).
       With the trim bench, the bias cells' mirrors and the power bench's back-off levels, a clean
       clone of commit 772f7f3 used 128.5 CPU minutes (1092 s) the same way, and one of commit
       473a88f 111.9 minutes (956 s).
     - CI past its 120 minutes on a small machine
     - The quiet bench's mismatch samples stop at 1 ns and read only the DC power (27.6 to 2.6 CPU
       minutes at tt). A 0.5 ps step moved the power bench's gain by 0.10 dB and the model's OP1dB by
       0.21 dB at ss_hot, so every long transient keeps 0.25 ps. The stress transients run 20 ns,
       four thermal time constants of a unit, in place of 30 ns; at ff_cold and -20 C the shorter run
       moved the peak collector-emitter voltage by 1.3 mV, the unit current by 0.17 % and the current
       drift by 0.02 points (``signoff sim signoff/cravel.toml stress --corner ff_cold --at temp=-20``
       on a copy of commit 5d22acb, against its sign-off).
     - the CPU minutes that ``.ci/run`` prints beside the wall time; ``runs/step_compare.csv``
   * - Emitter return outside the core (DR30)
     - S21 and S22 need the assembly's 2.5 and 3 pH emitter return.
     - blocks S21 and S22
     - README and datasheet require ground joined straight to both pads.
     - none, since sparam judges the assembly's wiring alone
