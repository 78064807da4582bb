v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 260 -60 260 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCC dir=inout sim_pinnumber=1}
L 4 -80 0 -60 0 {}
T {VCC} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=GND dir=inout sim_pinnumber=2}
L 4 -80 20 -60 20 {}
T {GND} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IREF1 dir=in sim_pinnumber=3}
L 4 -80 40 -60 40 {}
T {IREF1} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=IREF2 dir=in sim_pinnumber=4}
L 4 -80 60 -60 60 {}
T {IREF2} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=PD dir=in sim_pinnumber=5}
L 4 -80 80 -60 80 {}
T {PD} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=TRIM1 dir=in sim_pinnumber=6}
L 4 -80 100 -60 100 {}
T {TRIM1} -55 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=TRIM0 dir=in sim_pinnumber=7}
L 4 -80 120 -60 120 {}
T {TRIM0} -55 114 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=DIN dir=inout sim_pinnumber=8}
L 4 60 0 80 0 {}
T {DIN} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=DX3 dir=inout sim_pinnumber=9}
L 4 60 20 80 20 {}
T {DX3} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=DX1 dir=inout sim_pinnumber=10}
L 4 60 40 80 40 {}
T {DX1} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=DB dir=inout sim_pinnumber=11}
L 4 60 60 80 60 {}
T {DB} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=DC dir=inout sim_pinnumber=12}
L 4 60 80 80 80 {}
T {DC} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=DE dir=inout sim_pinnumber=13}
L 4 60 100 80 100 {}
T {DE} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=PIN dir=inout sim_pinnumber=14}
L 4 60 120 80 120 {}
T {PIN} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=PX3 dir=inout sim_pinnumber=15}
L 4 60 140 80 140 {}
T {PX3} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=PX1 dir=inout sim_pinnumber=16}
L 4 60 160 80 160 {}
T {PX1} 55 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=PB dir=inout sim_pinnumber=17}
L 4 60 180 80 180 {}
T {PB} 55 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=PC dir=inout sim_pinnumber=18}
L 4 60 200 80 200 {}
T {PC} 55 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=PE dir=inout sim_pinnumber=19}
L 4 60 220 80 220 {}
T {PE} 55 214 0 1 0.15 0.15 {}
T {cravel_core} -55 -45 0 0 0.25 0.25 {}
T {@name} -55 -70 0 0 0.2 0.2 {}
B 5 77.5 237.5 82.5 242.5 {name=DV dir=inout sim_pinnumber=20}
L 4 60 240 80 240 {}
T {DV} 55 234 0 1 0.15 0.15 {}
