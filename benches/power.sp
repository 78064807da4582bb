* cravel power: 60 GHz power sweep, its held levels placed from a small-signal run and a ramp
.include fixture.spice
.include ../netlist/cravel_pa.spice

xdut rfin rfout vccdut 0 iref1dut iref2dut pd trim1 trim0 cravel_pa

xfeed vcc supply_feed vdd_level={vdd}
xref1 vcc iref1 iref_source iref=1.17m
xref2 vcc iref2 iref_source iref=1.95m
vammvcc vcc vccdut 0
vammref1 iref1 iref1dut 0
vammref2 iref2 iref2dut 0

* start each HBT with current flowing, so the operating point needs no gmin stepping
.nodeset v(xdut.db)=0.88 v(xdut.pb)=0.9 v(xdut.xcore.vbd)=0.9 v(xdut.xcore.vbp)=0.91 v(iref1)=0.9 v(iref2)=0.92 v(vcc)=1.19 v(xdut.pout)=1.18 v(xdut.pin)=1.18 v(xdut.dout)=1.18

* static pins: pd low, trim code from cravel.power (01 unless the sign-off sets trim)
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtrim1 trim1src 0 {trim1_state*vdd}
rtrim1 trim1src trim1 1k
vtrim0 trim0src 0 {trim0_state*vdd}
rtrim0 trim0src trim0 1k

* 50 ohm source: the tone's amplitude follows v(amplitude), and vstimulus drives the ac run
bsource drive 0 v = v(amplitude)*sin(2*pi*60e9*time)
vstimulus drive emf dc 0 ac 1
rsource emf rfin 50
rload rfout 0 50

* cravel.power adds trim1_state, trim0_state, the amplitude source and the analysis of each run here
.end
