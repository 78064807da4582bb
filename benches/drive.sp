* cravel drive: transient gain of a -50 dBm tone at 60 GHz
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

* -50 dBm available from 50 ohm, rising over 100 ps
bsource emf 0 v = 2e-3*min(time/100p, 1)*sin(2*pi*60e9*time)
rsource emf rfin 50
rload rfout 0 50

.tran 0.25p 3n 0 0.25p

.control
* KLU runs this transient 1.2 to 1.5 times faster than Sparse 1.3
option klu
save v(emf) v(rfout)
run
set wr_singlescale
set wr_vecnames
wrdata drive.txt v(emf) v(rfout)
.endc
.end
