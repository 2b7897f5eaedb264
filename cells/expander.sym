v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 200 {}
B 5 -102.5 17.5 -97.5 22.5 {name=lp dir=inout sim_pinnumber=1}
L 4 -120 20 -100 20 {}
T {lp} -95 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ln dir=inout sim_pinnumber=2}
L 4 -120 40 -100 40 {}
T {ln} -95 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=outp dir=inout sim_pinnumber=3}
L 4 -120 60 -100 60 {}
T {outp} -95 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=outn dir=inout sim_pinnumber=4}
L 4 -120 80 -100 80 {}
T {outn} -95 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbn dir=inout sim_pinnumber=5}
L 4 -120 100 -100 100 {}
T {vbn} -95 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vbp dir=inout sim_pinnumber=6}
L 4 -120 120 -100 120 {}
T {vbp} -95 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vcas dir=inout sim_pinnumber=7}
L 4 -120 140 -100 140 {}
T {vcas} -95 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout sim_pinnumber=8}
L 4 -120 160 -100 160 {}
T {vdd} -95 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout sim_pinnumber=9}
L 4 -120 180 -100 180 {}
T {vss} -95 174 0 0 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.25 0.25 {}
T {@name} -60 -50 0 0 0.2 0.2 {}
