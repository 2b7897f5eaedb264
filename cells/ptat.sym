v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 80 {}
B 5 -102.5 17.5 -97.5 22.5 {name=iout dir=inout sim_pinnumber=1}
L 4 -120 20 -100 20 {}
T {iout} -95 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout sim_pinnumber=2}
L 4 -120 40 -100 40 {}
T {vdd} -95 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout sim_pinnumber=3}
L 4 -120 60 -100 60 {}
T {vss} -95 54 0 0 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.25 0.25 {}
T {@name} -60 -50 0 0 0.2 0.2 {}
