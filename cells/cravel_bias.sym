v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname scale=@scale"
template="name=x1 scale=1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 120 -60 120 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCC dir=inout sim_pinnumber=1}
L 4 -80 0 -60 0 {}
T {VCC} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=GND dir=inout sim_pinnumber=2}
L 4 -80 20 -60 20 {}
T {GND} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=IREF dir=in sim_pinnumber=3}
L 4 -80 40 -60 40 {}
T {IREF} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PD dir=in sim_pinnumber=5}
L 4 -80 60 -60 60 {}
T {PD} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=TRIM1 dir=in sim_pinnumber=6}
L 4 -80 80 -60 80 {}
T {TRIM1} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=TRIM0 dir=in sim_pinnumber=7}
L 4 -80 100 -60 100 {}
T {TRIM0} -55 94 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=VB dir=out sim_pinnumber=4}
L 4 60 0 80 0 {}
T {VB} 55 -6 0 1 0.15 0.15 {}
T {cravel_bias} -55 -45 0 0 0.25 0.25 {}
T {@name} -55 -70 0 0 0.2 0.2 {}
