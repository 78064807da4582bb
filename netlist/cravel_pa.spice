* cravel_pa: the two-stage 60 GHz driver, core with its matches, lines and wiring
* cravel_core comes from the schematic (build/netlist/cravel_core.spice)
.include passives.spice

.subckt cravel_pa RFIN RFOUT VCC GND IREF1 IREF2 PD TRIM1 TRIM0 wire_scale=1 emitter_extra=0
xcore VCC GND IREF1 IREF2 PD TRIM1 TRIM0 din dx3 dx1 db dc de pin px3 px1 pb pc pe dv cravel_core

* input match, 50 ohm to YIN* of the driver core (5.8 - j23.4 mS at tt)
* the shunt inductor also holds RFIN and DIN at 0 V DC
xlminshunt RFIN GND ind_q15 l=66p
xlminseries RFIN din ind_q15 l=54p

* driver embedding, set X2 = 6 ohm (X1 = -9.8 ohm in the core's C_X1D, X3 = +209 ohm)
xlx3d dx3 dout ind_q15 l=571p
xlx2d dcw dout ind_q15 l=16p
* bias choke: 113 ohm at 60 GHz keeps the 12.5 ohm ballast off the base
xchoked dv db ind_q15 l=300p

* driver wiring: 2 rows of 4 cells about one collector strap
* X2 (16 pH) is four times the collector wiring
xlwbd dx1 db ind_q15 l={wire_scale*4p}
xlwcd dc dcw ind_q15 l={wire_scale*4p}
xlwed de GND ind_q15 l={wire_scale*3p + emitter_extra}

* interstage: YIN of the power core (3.0 + j31.3 mS) to the driver's YOUT* (10.1 - j22.2 mS)
* line length and stub tuned together for S21 at tt
xlis dout pin line_q15 z0=50 len=100u
* stub to the bypass, also the driver's collector feed
xlst1 dout VCC ind_q15 l=34p

* power embedding, set X2 = 11 ohm (X1 = -30.2 ohm in the core's C_X1P, X3 = +199 ohm)
xlx3p px3 pout ind_q15 l=543p
* X2 (29 pH) is four times the collector wiring
xlx2p pcw pout ind_q15 l=29p

* power wiring: 2 rows of 8 cells about one collector strap
xlwbp px1 pb ind_q15 l={wire_scale*7p}
xlwcp pc pcw ind_q15 l={wire_scale*7p}
xlwep pe GND ind_q15 l={wire_scale*3p + emitter_extra}

* output match, 50 ohm to YL,opt of the load-pull (56 - j8 mS at tt, 57 - j17 mS at ss_hot)
* the stub carries 24 mA with 7 mV of drop
xlst2 pout VCC ind_q15 l=150p
* 114 fF DC block, the series element of the match
xcout pout RFOUT cap_cmim w=8.7u l=8.7u
xlmout RFOUT GND ind_q15 l=91p

* estimated wire loads of the core's straps, removed once the core is extracted
* about 0.1 fF per um: 27 um straps in the driver, 54 um in the power stage
xwldb db GND cparasitic c=3f
xwldc dc GND cparasitic c=3f
xwlpb pb GND cparasitic c=5f
xwlpc pc GND cparasitic c=5f

* supply bypass: 2.4 pF RF ground at the stub ends
xcbypass VCC GND cap_cmim w=40u l=40u
* 5.4 pF and about 13 ohm damp the resonance with the 1 nH feed (about 1.8 GHz, 11 ohm)
xcdamp VCC damp cap_cmim w=60u l=60u
xrdamp damp GND GND rppd w=20u l=1u
.ends cravel_pa
