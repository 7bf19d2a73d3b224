v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------
* sutrak_latch_1.sch  CML D latch, LVS reference
* ----------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N -280 -240 -240 -240 {lab=VEE}
N -80 -240 -120 -240 {lab=VEE}
N 220 -240 260 -240 {lab=VEE}
N 420 -240 380 -240 {lab=VEE}
N -180 -100 -140 -100 {lab=VEE}
N 320 -100 280 -100 {lab=VEE}
N 70 20 110 20 {lab=VEE}
N -360 -240 -320 -240 {lab=D}
N -40 -240 0 -240 {lab=D_N}
N 140 -240 180 -240 {lab=Q}
N 460 -240 500 -240 {lab=Q_N}
N -280 -210 -280 -180 {lab=TRACK}
N -80 -210 -80 -180 {lab=TRACK}
N -280 -180 -180 -180 {lab=TRACK}
N -180 -180 -80 -180 {lab=TRACK}
N -180 -180 -180 -130 {lab=TRACK}
N 220 -210 220 -180 {lab=HOLD}
N 420 -210 420 -180 {lab=HOLD}
N 220 -180 320 -180 {lab=HOLD}
N 320 -180 420 -180 {lab=HOLD}
N 320 -180 320 -130 {lab=HOLD}
N -260 -100 -220 -100 {lab=CLK}
N 360 -100 400 -100 {lab=CLK_N}
N -180 -70 -180 -40 {lab=TAIL}
N 320 -70 320 -40 {lab=TAIL}
N -180 -40 70 -40 {lab=TAIL}
N 70 -40 320 -40 {lab=TAIL}
N 70 -40 70 -10 {lab=TAIL}
N -10 20 30 20 {lab=VBIAS}
N 70 50 70 80 {lab=EMIT}
N -10 80 70 80 {lab=EMIT}
N 70 80 150 80 {lab=EMIT}
N -10 80 -10 100 {lab=EMIT}
N 150 80 150 100 {lab=EMIT}
N -10 160 -10 190 {lab=VEE}
N 150 160 150 190 {lab=VEE}
N -10 190 150 190 {lab=VEE}
N 150 190 210 190 {lab=VEE}
N -280 -410 -280 -440 {lab=VCC}
N -80 -410 -80 -440 {lab=VCC}
N -280 -440 -80 -440 {lab=VCC}
N -80 -440 0 -440 {lab=VCC}
N -280 -350 -280 -310 {lab=Q_N}
N -280 -310 -280 -270 {lab=Q_N}
N -280 -310 -340 -310 {lab=Q_N}
N -80 -350 -80 -310 {lab=Q}
N -80 -310 -80 -270 {lab=Q}
N -80 -310 -20 -310 {lab=Q}
N 220 -270 220 -310 {lab=Q_N}
N 420 -270 420 -310 {lab=Q}
C {sg13g2_pr/npn13G2.sym} -300 -240 0 0 {name=QD
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} -60 -240 0 1 {name=QDN
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 200 -240 0 0 {name=QL
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 440 -240 0 1 {name=QLN
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} -200 -100 0 0 {name=QCLK
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 340 -100 0 1 {name=QCLKN
model=npn13G2
spiceprefix=X
Nx=2
}
C {sg13g2_pr/npn13G2.sym} 50 20 0 0 {name=QTAIL
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -240 -240 0 1 {name=l1 lab=VEE}
C {devices/lab_pin.sym} -120 -240 0 0 {name=l2 lab=VEE}
C {devices/lab_pin.sym} 260 -240 0 1 {name=l3 lab=VEE}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l4 lab=VEE}
C {devices/lab_pin.sym} -140 -100 0 1 {name=l5 lab=VEE}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l6 lab=VEE}
C {devices/lab_pin.sym} 110 20 0 1 {name=l7 lab=VEE}
C {devices/ipin.sym} -360 -240 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 0 -240 0 1 {name=p2 lab=D_N}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l8 lab=Q}
C {devices/lab_pin.sym} 500 -240 0 1 {name=l9 lab=Q_N}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l10 lab=TRACK}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l11 lab=HOLD}
C {devices/ipin.sym} -260 -100 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 400 -100 0 1 {name=p4 lab=CLK_N}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l12 lab=TAIL}
C {devices/ipin.sym} -10 20 0 0 {name=p5 lab=VBIAS}
C {devices/lab_pin.sym} -10 80 0 0 {name=l13 lab=EMIT}
C {sg13g2_pr/rppd.sym} -10 130 0 1 {name=RE
w=0.5e-6
l=0.51e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 150 130 0 0 {name=REN
w=0.5e-6
l=0.51e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/iopin.sym} 210 190 0 0 {name=p6 lab=VEE}
C {sg13g2_pr/rppd.sym} -280 -380 0 1 {name=RL
w=1.99e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -80 -380 0 0 {name=RLN
w=1.99e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/iopin.sym} 0 -440 0 0 {name=p7 lab=VCC}
C {devices/opin.sym} -340 -310 0 1 {name=p8 lab=Q_N}
C {devices/opin.sym} -20 -310 0 0 {name=p9 lab=Q}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l14 lab=Q_N}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l15 lab=Q}
