v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 400 {}
B 5 -102.5 17.5 -97.5 22.5 {name=code5_lv dir=inout sim_pinnumber=1}
L 4 -120 20 -100 20 {}
T {code5_lv} -95 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=code4_lv dir=inout sim_pinnumber=2}
L 4 -120 40 -100 40 {}
T {code4_lv} -95 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=code3_lv dir=inout sim_pinnumber=3}
L 4 -120 60 -100 60 {}
T {code3_lv} -95 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=code2_lv dir=inout sim_pinnumber=4}
L 4 -120 80 -100 80 {}
T {code2_lv} -95 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=code1_lv dir=inout sim_pinnumber=5}
L 4 -120 100 -100 100 {}
T {code1_lv} -95 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=code0_lv dir=inout sim_pinnumber=6}
L 4 -120 120 -100 120 {}
T {code0_lv} -95 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=osc_en_lv dir=inout sim_pinnumber=7}
L 4 -120 140 -100 140 {}
T {osc_en_lv} -95 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=osc_lv dir=inout sim_pinnumber=8}
L 4 -120 160 -100 160 {}
T {osc_lv} -95 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=code5 dir=inout sim_pinnumber=9}
L 4 -120 180 -100 180 {}
T {code5} -95 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=code4 dir=inout sim_pinnumber=10}
L 4 -120 200 -100 200 {}
T {code4} -95 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=code3 dir=inout sim_pinnumber=11}
L 4 -120 220 -100 220 {}
T {code3} -95 214 0 0 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=code2 dir=inout sim_pinnumber=12}
L 4 -120 240 -100 240 {}
T {code2} -95 234 0 0 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=code1 dir=inout sim_pinnumber=13}
L 4 -120 260 -100 260 {}
T {code1} -95 254 0 0 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=code0 dir=inout sim_pinnumber=14}
L 4 -120 280 -100 280 {}
T {code0} -95 274 0 0 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=osc_en dir=inout sim_pinnumber=15}
L 4 -120 300 -100 300 {}
T {osc_en} -95 294 0 0 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=osc dir=inout sim_pinnumber=16}
L 4 -120 320 -100 320 {}
T {osc} -95 314 0 0 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=vdd dir=inout sim_pinnumber=17}
L 4 -120 340 -100 340 {}
T {vdd} -95 334 0 0 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=vddd dir=inout sim_pinnumber=18}
L 4 -120 360 -100 360 {}
T {vddd} -95 354 0 0 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=vss dir=inout sim_pinnumber=19}
L 4 -120 380 -100 380 {}
T {vss} -95 374 0 0 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.25 0.25 {}
T {@name} -60 -50 0 0 0.2 0.2 {}
