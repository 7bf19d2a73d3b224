v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------
* sutrak_efpair_1.sch  emitter-follower pair, LVS reference
* ----------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} -200 -200 0 0 {name=QF
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 200 -200 0 1 {name=QFN
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} -180 -80 0 0 {name=RS
w=0.7e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 180 -80 0 0 {name=RSN
w=0.7e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} -200 40 0 0 {name=QS
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 200 40 0 1 {name=QSN
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} -180 160 0 0 {name=RE
w=0.99e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 180 160 0 0 {name=REN
w=0.99e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l1 lab=VCC}
C {devices/lab_pin.sym} -220 -200 0 1 {name=l2 lab=A}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l4 lab=VEE}
C {devices/lab_pin.sym} 180 -230 0 1 {name=l5 lab=VCC}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l6 lab=A_N}
C {devices/lab_pin.sym} 180 -170 0 1 {name=l7 lab=Y_N}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l8 lab=VEE}
C {devices/lab_pin.sym} -180 -110 0 0 {name=l9 lab=Y}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l10 lab=DROP}
C {devices/lab_pin.sym} 180 -110 0 0 {name=l11 lab=Y_N}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l12 lab=DROP_N}
C {devices/lab_pin.sym} -180 10 0 0 {name=l13 lab=DROP}
C {devices/lab_pin.sym} -220 40 0 1 {name=l14 lab=VBIAS}
C {devices/lab_pin.sym} -180 70 0 0 {name=l15 lab=SINK}
C {devices/lab_pin.sym} -180 40 0 0 {name=l16 lab=VEE}
C {devices/lab_pin.sym} 180 10 0 1 {name=l17 lab=DROP_N}
C {devices/lab_pin.sym} 220 40 0 0 {name=l18 lab=VBIAS}
C {devices/lab_pin.sym} 180 70 0 1 {name=l19 lab=SINK_N}
C {devices/lab_pin.sym} 180 40 0 1 {name=l20 lab=VEE}
C {devices/lab_pin.sym} -180 130 0 0 {name=l21 lab=SINK}
C {devices/lab_pin.sym} -180 190 0 0 {name=l22 lab=VEE}
C {devices/lab_pin.sym} 180 130 0 0 {name=l23 lab=SINK_N}
C {devices/lab_pin.sym} 180 190 0 0 {name=l24 lab=VEE}
C {devices/ipin.sym} -400 -300 0 0 {name=p25 lab=A}
C {devices/ipin.sym} -400 -260 0 0 {name=p26 lab=A_N}
C {devices/ipin.sym} -400 -220 0 0 {name=p27 lab=VBIAS}
C {devices/opin.sym} 400 -300 0 0 {name=p28 lab=Y}
C {devices/opin.sym} 400 -260 0 0 {name=p29 lab=Y_N}
C {devices/iopin.sym} 400 -220 0 0 {name=p30 lab=VCC}
C {devices/iopin.sym} 400 -180 0 0 {name=p31 lab=VEE}
