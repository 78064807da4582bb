* cravel_pa: the two-stage 60 GHz driver, core with its matches, lines and wiring
* cravel_core comes from its extraction (build/extracted/cravel_core.spice) or its schematic
.include passives.spice

.subckt cravel_pa RFIN RFOUT VCC GND IREF1 IREF2 PD TRIM1 TRIM0 wire_scale=1 emitter_extra=0
xcore VCC GND IREF1 IREF2 PD TRIM1 TRIM0 din dx3 dx1 db dc de pin px3 px1 pb pc pe dv cravel_core

* input match, 50 ohm towards YIN* of the driver core (3.0 - j28.9 mS at tt)
* the shunt inductor also holds RFIN and DIN at 0 V DC
* Every match value was tuned together on the extracted core for the 3 dB band of S21 at the
* four corners, with S21, S22 and S11 at 60 GHz held; the band moves about 3.6 GHz between
* ss_hot and ff_cold, so the three matches are staggered over about 10 GHz. The input shunt
* and Lst1 were then shortened by 2 and 2.5 %, because the bias cells with scaled trim legs took
* the upper edge at ss_cold to 64.73 GHz (their replica units add 0.3 to 0.6 fF to the straps).
xlminshunt RFIN GND ind_q15 l=45.13p
xlminseries RFIN din ind_q15 l=45.03p

* driver embedding, set X2 = 6.0 ohm (X1 = -17.5 ohm in the core's C_X1D, X3 = +220 ohm)
xlx3d dx3 dout ind_q15 l=600p
xlx2d dcw dout ind_q15 l=15.9p
* bias choke: 113 ohm at 60 GHz keeps the 12.5 ohm ballast off the base
xchoked dv db ind_q15 l=300p

* driver wiring as drawn, 0.5 pH per um; a strap fed at its middle counts each half at half
* its length, the halves in parallel, and one fed from an end counts at half its length
* two 35 um Metal5 base straps fed at the input end, 14 um join bar, stack to the pad
xlwbd dx1 db ind_q15 l={wire_scale*6p}
* 31 um TopMetal1 collector strap fed at its middle, 8 TopVia2 to the pad; X2 is 6.4 times it
xlwcd dc dcw ind_q15 l={wire_scale*2.5p}
* two 30 um emitter bars fed at their middles, each pad to ground through about 2.5 pH
xlwed de GND ind_q15 l={wire_scale*2.5p + emitter_extra}

* interstage: YIN of the power core (1.7 + j32.9 mS) to the driver's YOUT* (15.0 - j33.9 mS)
* The band wants X2's far end at the power core's input, so the line is a short join.
xlis dout pin line_q15 z0=50 len=0.78u
* stub to the bypass, also the driver's collector feed
xlst1 dout VCC ind_q15 l=23.18p

* power embedding, set X2 = 8.5 ohm (X1 = -10.6 ohm in the core's C_X1P, X3 = +105 ohm)
xlx3p px3 pout ind_q15 l=293p
xlx2p pcw pout ind_q15 l=22.5p

* power wiring as drawn, same rules
* two 62 um Metal5 base straps fed at the input end, 14 um join bar, stack to the pad
xlwbp px1 pb ind_q15 l={wire_scale*9.5p}
* 58 um TopMetal1 collector strap fed at its middle, 8 TopVia2 to the pad; X2 is 5.6 times it
xlwcp pc pcw ind_q15 l={wire_scale*4p}
* two 57 um emitter bars fed at their middles, each pad to ground through about 2.5 pH
xlwep pe GND ind_q15 l={wire_scale*3p + emitter_extra}

* output match, 50 ohm towards the power core's YOUT* (51.8 - j42.8 mS at tt); the load-pull's
* YL,opt is 60.8 - j28.4 mS at tt and 60.8 - j41.1 mS at ss_hot
* The stub is nearly a choke here (335 ohm at 60 GHz), because the band wants the
* series cmim and the shunt inductor at RFOUT alone; it carries 24 mA with 42 mV of drop.
xlst2 pout VCC ind_q15 l=891p
* 243 fF DC block, the series element of the match
xcout pout RFOUT cap_cmim w=12.64u l=12.64u
xlmout RFOUT GND ind_q15 l=67.62p

* supply bypass: 2.4 pF RF ground at the stub ends
xcbypass VCC GND cap_cmim w=40u l=40u
* 5.4 pF and about 13 ohm damp the resonance with the 1 nH feed (about 1.8 GHz, 11 ohm)
xcdamp VCC damp cap_cmim w=60u l=60u
xrdamp damp GND GND rppd w=20u l=1u
.ends cravel_pa
