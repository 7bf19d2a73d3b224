v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------
* sutrak_fill_4.sch  fill cell, ports only, LVS reference
* ----------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -40 0 0 {name=p1 lab=VBIAS}
C {devices/iopin.sym} 0 0 0 0 {name=p2 lab=VCC}
C {devices/iopin.sym} 0 40 0 0 {name=p3 lab=VEE}
