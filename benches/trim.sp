* cravel trim: idle collector currents at the four trim codes, then with PD high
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

* static pins from drivers on vdd through 1 kohm; cravel.trim adds their 0/1 states
bpd pddrive 0 v = {vdd}*v(pdstate)
rpd pddrive pd 1k
btrim1 trim1drive 0 v = {vdd}*v(trim1state)
rtrim1 trim1drive trim1 1k
btrim0 trim0drive 0 v = {vdd}*v(trim0state)
rtrim0 trim0drive trim0 1k

* input terminated, no drive
rsource rfin 0 50
rload rfout 0 50

* cravel.trim adds the pin states and the analysis here
.end
