v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------
* sutrak_ptlatch_1.sym  Pretracking CML D latch symbol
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
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 4 -80 -100 80 100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=D dir=in sim_pinnumber=1}
B 5 -102.5 -42.5 -97.5 -37.5 {name=D_N dir=in sim_pinnumber=2}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in sim_pinnumber=3}
B 5 -102.5 17.5 -97.5 22.5 {name=CLK_N dir=in sim_pinnumber=4}
B 5 97.5 -62.5 102.5 -57.5 {name=Q dir=out sim_pinnumber=5}
B 5 97.5 -42.5 102.5 -37.5 {name=Q_N dir=out sim_pinnumber=6}
B 5 -102.5 57.5 -97.5 62.5 {name=VBIAS dir=in sim_pinnumber=7}
B 5 -2.5 -122.5 2.5 -117.5 {name=VCC dir=inout sim_pinnumber=8}
B 5 -2.5 117.5 2.5 122.5 {name=VEE dir=inout sim_pinnumber=9}
T {D} -75 -66 0 0 0.2 0.2 {}
T {D_N} -75 -46 0 0 0.2 0.2 {}
T {CLK} -75 -6 0 0 0.2 0.2 {}
T {CLK_N} -75 14 0 0 0.2 0.2 {}
T {VBIAS} -75 54 0 0 0.2 0.2 {}
T {Q} 75 -66 0 1 0.2 0.2 {}
T {Q_N} 75 -46 0 1 0.2 0.2 {}
T {VCC} 5 -96 0 0 0.2 0.2 {}
T {VEE} 5 84 0 0 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 85 -115 0 0 0.2 0.2 {}
