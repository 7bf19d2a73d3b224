v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------
* sutrak_fill_1.sym  fill cell symbol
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
L 4 -60 -20 -40 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VBIAS dir=inout sim_pinnumber=1}
B 5 -2.5 -62.5 2.5 -57.5 {name=VCC dir=inout sim_pinnumber=2}
B 5 -2.5 57.5 2.5 62.5 {name=VEE dir=inout sim_pinnumber=3}
T {VBIAS} -35 -26 0 0 0.2 0.2 {}
T {VCC} 5 -36 0 0 0.2 0.2 {}
T {VEE} 5 20 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
