v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------
* sutrak_mux4_1.sym  CML 4:1 mux symbol
* ----------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 200 -80 200 {}
L 4 80 -160 100 -160 {}
L 4 80 -140 100 -140 {}
L 4 0 -220 0 -200 {}
L 4 0 220 0 240 {}
B 4 -80 -200 80 220 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=A dir=in sim_pinnumber=1}
B 5 -102.5 -142.5 -97.5 -137.5 {name=A_N dir=in sim_pinnumber=2}
B 5 -102.5 -102.5 -97.5 -97.5 {name=B dir=in sim_pinnumber=3}
B 5 -102.5 -82.5 -97.5 -77.5 {name=B_N dir=in sim_pinnumber=4}
B 5 -102.5 -42.5 -97.5 -37.5 {name=C dir=in sim_pinnumber=5}
B 5 -102.5 -22.5 -97.5 -17.5 {name=C_N dir=in sim_pinnumber=6}
B 5 -102.5 17.5 -97.5 22.5 {name=D dir=in sim_pinnumber=7}
B 5 -102.5 37.5 -97.5 42.5 {name=D_N dir=in sim_pinnumber=8}
B 5 -102.5 77.5 -97.5 82.5 {name=S0 dir=in sim_pinnumber=9}
B 5 -102.5 97.5 -97.5 102.5 {name=S0_N dir=in sim_pinnumber=10}
B 5 -102.5 137.5 -97.5 142.5 {name=S1 dir=in sim_pinnumber=11}
B 5 -102.5 157.5 -97.5 162.5 {name=S1_N dir=in sim_pinnumber=12}
B 5 97.5 -162.5 102.5 -157.5 {name=Y dir=out sim_pinnumber=13}
B 5 97.5 -142.5 102.5 -137.5 {name=Y_N dir=out sim_pinnumber=14}
B 5 -102.5 197.5 -97.5 202.5 {name=VBIAS dir=in sim_pinnumber=15}
B 5 -2.5 -222.5 2.5 -217.5 {name=VCC dir=inout sim_pinnumber=16}
B 5 -2.5 237.5 2.5 242.5 {name=VEE dir=inout sim_pinnumber=17}
T {A} -75 -166 0 0 0.2 0.2 {}
T {A_N} -75 -146 0 0 0.2 0.2 {}
T {B} -75 -106 0 0 0.2 0.2 {}
T {B_N} -75 -86 0 0 0.2 0.2 {}
T {C} -75 -46 0 0 0.2 0.2 {}
T {C_N} -75 -26 0 0 0.2 0.2 {}
T {D} -75 14 0 0 0.2 0.2 {}
T {D_N} -75 34 0 0 0.2 0.2 {}
T {S0} -75 74 0 0 0.2 0.2 {}
T {S0_N} -75 94 0 0 0.2 0.2 {}
T {S1} -75 134 0 0 0.2 0.2 {}
T {S1_N} -75 154 0 0 0.2 0.2 {}
T {VBIAS} -75 194 0 0 0.2 0.2 {}
T {Y} 75 -166 0 1 0.2 0.2 {}
T {Y_N} 75 -146 0 1 0.2 0.2 {}
T {VCC} 5 -196 0 0 0.2 0.2 {}
T {VEE} 5 204 0 0 0.2 0.2 {}
T {@symname} 0 0 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -215 0 0 0.2 0.2 {}
