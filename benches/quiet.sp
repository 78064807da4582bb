* cravel quiet: undriven output after a supply step, and quiescent DC power
.include fixture.spice
.include ../netlist/cravel_pa.spice

xdut rfin rfout vccdut 0 iref1dut iref2dut pd trim1 trim0 cravel_pa

* supply stepped up 5 % in 50 ps at 1 ns, through the package and board feed
vsupply vsrc 0 pwl(0 {vdd} 1n {vdd} 1.05n {1.05*vdd})
rfeed vsrc vmid 0.5
lfeed vmid vcc 1n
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

* input terminated, no drive
rsource rfin 0 50
rload rfout 0 50

* cravel.quiet adds the analysis of each run here
.end
