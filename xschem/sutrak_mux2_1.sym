v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------
* sutrak_mux2_1.sym  CML 2:1 mux symbol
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
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 4 -80 -120 80 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=A dir=in sim_pinnumber=1}
B 5 -102.5 -62.5 -97.5 -57.5 {name=A_N dir=in sim_pinnumber=2}
B 5 -102.5 -22.5 -97.5 -17.5 {name=B dir=in sim_pinnumber=3}
B 5 -102.5 -2.5 -97.5 2.5 {name=B_N dir=in sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=S dir=in sim_pinnumber=5}
B 5 -102.5 57.5 -97.5 62.5 {name=S_N dir=in sim_pinnumber=6}
B 5 97.5 -82.5 102.5 -77.5 {name=Y dir=out sim_pinnumber=7}
B 5 97.5 -62.5 102.5 -57.5 {name=Y_N dir=out sim_pinnumber=8}
B 5 -102.5 77.5 -97.5 82.5 {name=VBIAS dir=in sim_pinnumber=9}
B 5 -2.5 -142.5 2.5 -137.5 {name=VCC dir=inout sim_pinnumber=10}
B 5 -2.5 137.5 2.5 142.5 {name=VEE dir=inout sim_pinnumber=11}
T {A} -75 -86 0 0 0.2 0.2 {}
T {A_N} -75 -66 0 0 0.2 0.2 {}
T {B} -75 -26 0 0 0.2 0.2 {}
T {B_N} -75 -6 0 0 0.2 0.2 {}
T {S} -75 34 0 0 0.2 0.2 {}
T {S_N} -75 54 0 0 0.2 0.2 {}
T {VBIAS} -75 74 0 0 0.2 0.2 {}
T {Y} 75 -86 0 1 0.2 0.2 {}
T {Y_N} 75 -66 0 1 0.2 0.2 {}
T {VCC} 5 -116 0 0 0.2 0.2 {}
T {VEE} 5 104 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -135 0 0 0.2 0.2 {}
