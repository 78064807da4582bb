* cravel sparam: S-parameters 1 to 200 GHz, stability and collector currents
.include fixture.spice
.include ../netlist/cravel_pa.spice

xdut rfin rfout vcc 0 iref1 iref2 pd trim1 trim0 cravel_pa

xfeed vcc supply_feed vdd_level={vdd}
xref1 vcc iref1 iref_source iref=1.17m
xref2 vcc iref2 iref_source iref=1.95m

* start each HBT with current flowing, so the operating point needs no gmin stepping
.nodeset v(xdut.db)=0.88 v(xdut.pb)=0.9 v(xdut.xcore.vbd)=0.9 v(xdut.xcore.vbp)=0.91 v(iref1)=0.9 v(iref2)=0.92 v(vcc)=1.19 v(xdut.pout)=1.18 v(xdut.pin)=1.18 v(xdut.dout)=1.18

* static pins: pd low, trim code 01 unless the sign-off sets trim (00, 01, 10, 11 arrive as 0, 1, 10, 11)
.param trim = 1
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtrim1 trim1src 0 {floor(trim/10)*vdd}
rtrim1 trim1src trim1 1k
vtrim0 trim0src 0 {(trim - 10*floor(trim/10))*vdd}
rtrim0 trim0src trim0 1k

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
op
let ic_driver_ma = -1000*i(l.xdut.xlst1.l0)
let ic_power_ma = -1000*i(l.xdut.xlst2.l0)
let stub_drop_mv = 1000*(v(vcc) - v(xdut.pout))
print ic_driver_ma ic_power_ma stub_drop_mv

* mu and mu' of Edwards and Sinsky from the four S-parameters
define edwards(input, reverse, forward, output) (1 - abs(input)^2)/(abs(output - conj(input)*(input*output - reverse*forward)) + abs(reverse*forward))

sp lin 200 1e9 200e9
meas sp s21_db find vdb(s_2_1) at=60e9
meas sp s22_db find vdb(s_2_2) at=60e9
meas sp s11_db find vdb(s_1_1) at=60e9
let mu_load = edwards(s_1_1, s_1_2, s_2_1, s_2_2)
let mu_source = edwards(s_2_2, s_2_1, s_1_2, s_1_1)
let mu = mu_load + (mu_source - mu_load)*(mu_source lt mu_load)
let mu_min = vecmin(mu)
let ghz = real(frequency)/1e9
let mu_min_ghz = vecmax(ghz*(mu le mu_min))
print mu_min
print mu_min_ghz

* lowest mu from 20 GHz up
* Below 2 GHz the shunt stubs make both ports nearly lossless, so mu_min is
* set there and hides the margin in band.
let mu_above = mu + 1e6*(ghz lt 20)
let mu_min_above_20ghz = vecmin(mu_above)
let mu_min_above_20ghz_ghz = vecmax(ghz*(mu_above le mu_min_above_20ghz))
print mu_min_above_20ghz
print mu_min_above_20ghz_ghz

* Touchstone files for the band figures and the datasheet, read by the post script
let Rbase = 50
wrs2p sparam.s2p

* wiring inductance halved, doubled, and 5 pH more on the emitters
* Each sp run makes a new plot, so the lowest mu so far is kept in a variable.
set worst = $&mu_min
foreach change wire_scale=0.5 wire_scale=2 emitter_extra=5p
  alterparam cravel_pa wire_scale=1
  alterparam cravel_pa emitter_extra=0
  alterparam cravel_pa $change
  reset
  sp lin 200 1e9 200e9
  let lowest = vecmin(edwards(s_1_1, s_1_2, s_2_1, s_2_2))
  if lowest < $worst
    set worst = $&lowest
  end
  let lowest = vecmin(edwards(s_2_2, s_2_1, s_1_2, s_1_1))
  if lowest < $worst
    set worst = $&lowest
  end
end
let mu_min_wiring = $worst
print mu_min_wiring

* the band at 50 MHz steps, wiring as drawn
alterparam cravel_pa wire_scale=1
alterparam cravel_pa emitter_extra=0
reset
sp lin 801 40e9 80e9
let Rbase = 50
wrs2p band.s2p
.endc
.end
