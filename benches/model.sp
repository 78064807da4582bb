* cravel model: block runs of the behavioural model, sources and analyses added by cravel.modelbench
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

* static pins: pd low, trim code 01
vpd pdsrc 0 0
rpd pdsrc pd 1k
vtrim1 trim1src 0 0
rtrim1 trim1src trim1 1k
vtrim0 trim0src 0 {vdd}
rtrim0 trim0src trim0 1k

* each run adds its ports or its 50 ohm source and load, and its drive
.end
