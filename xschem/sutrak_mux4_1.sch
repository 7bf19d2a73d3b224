v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------
* sutrak_mux4_1.sch  CML 4:1 mux, LVS reference
* ----------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {first stage, A and B} -360 -520 0 0 0.4 0.4 {}
N -280 -240 -240 -240 {lab=VEE}
N -80 -240 -120 -240 {lab=VEE}
N 220 -240 260 -240 {lab=VEE}
N 420 -240 380 -240 {lab=VEE}
N -180 -100 -140 -100 {lab=VEE}
N 320 -100 280 -100 {lab=VEE}
N 70 20 110 20 {lab=VEE}
N -360 -240 -320 -240 {lab=A}
N -40 -240 0 -240 {lab=A_N}
N 140 -240 180 -240 {lab=B}
N 460 -240 500 -240 {lab=B_N}
N -280 -210 -280 -180 {lab=APAIR0}
N -80 -210 -80 -180 {lab=APAIR0}
N -280 -180 -180 -180 {lab=APAIR0}
N -180 -180 -80 -180 {lab=APAIR0}
N -180 -180 -180 -130 {lab=APAIR0}
N 220 -210 220 -180 {lab=BPAIR0}
N 420 -210 420 -180 {lab=BPAIR0}
N 220 -180 320 -180 {lab=BPAIR0}
N 320 -180 420 -180 {lab=BPAIR0}
N 320 -180 320 -130 {lab=BPAIR0}
N -260 -100 -220 -100 {lab=S0_N}
N 360 -100 400 -100 {lab=S0}
N -180 -70 -180 -40 {lab=TAIL0}
N 320 -70 320 -40 {lab=TAIL0}
N -180 -40 70 -40 {lab=TAIL0}
N 70 -40 320 -40 {lab=TAIL0}
N 70 -40 70 -10 {lab=TAIL0}
N -10 20 30 20 {lab=VBIAS}
N 70 50 70 80 {lab=EMIT0}
N -10 80 70 80 {lab=EMIT0}
N 70 80 150 80 {lab=EMIT0}
N -10 80 -10 100 {lab=EMIT0}
N 150 80 150 100 {lab=EMIT0}
N -10 160 -10 190 {lab=VEE}
N 150 160 150 190 {lab=VEE}
N -10 190 150 190 {lab=VEE}
N 150 190 210 190 {lab=VEE}
N -280 -410 -280 -440 {lab=VCC}
N -80 -410 -80 -440 {lab=VCC}
N -280 -440 -80 -440 {lab=VCC}
N -80 -440 0 -440 {lab=VCC}
N -280 -350 -280 -310 {lab=Y0_N}
N -280 -310 -280 -270 {lab=Y0_N}
N -280 -310 -340 -310 {lab=Y0_N}
N -80 -350 -80 -310 {lab=Y0}
N -80 -310 -80 -270 {lab=Y0}
N -80 -310 -20 -310 {lab=Y0}
N 220 -270 220 -310 {lab=Y0_N}
N 420 -270 420 -310 {lab=Y0}
C {sg13g2_pr/npn13G2.sym} -300 -240 0 0 {name=QA0
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} -60 -240 0 1 {name=QAN0
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 200 -240 0 0 {name=QB0
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 440 -240 0 1 {name=QBN0
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} -200 -100 0 0 {name=QSN0
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 340 -100 0 1 {name=QS0
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 50 20 0 0 {name=QTAIL0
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
C {devices/ipin.sym} -360 -240 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 0 -240 0 1 {name=p2 lab=A_N}
C {devices/ipin.sym} 140 -240 0 0 {name=p3 lab=B}
C {devices/ipin.sym} 500 -240 0 1 {name=p4 lab=B_N}
C {devices/lab_pin.sym} -280 -180 0 0 {name=l8 lab=APAIR0}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l9 lab=BPAIR0}
C {devices/ipin.sym} -260 -100 0 0 {name=p5 lab=S0_N}
C {devices/ipin.sym} 400 -100 0 1 {name=p6 lab=S0}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l10 lab=TAIL0}
C {devices/ipin.sym} -10 20 0 0 {name=p7 lab=VBIAS}
C {devices/lab_pin.sym} -10 80 0 0 {name=l11 lab=EMIT0}
C {sg13g2_pr/rppd.sym} -10 130 0 1 {name=RE0
w=0.5e-6
l=0.51e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 150 130 0 0 {name=REN0
w=0.5e-6
l=0.51e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/iopin.sym} 210 190 0 0 {name=p8 lab=VEE}
C {sg13g2_pr/rppd.sym} -280 -380 0 1 {name=RL0
w=1.99e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -80 -380 0 0 {name=RLN0
w=1.99e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/iopin.sym} 0 -440 0 0 {name=p9 lab=VCC}
C {devices/lab_pin.sym} -340 -310 0 1 {name=l12 lab=Y0_N}
C {devices/lab_pin.sym} -20 -310 0 0 {name=l13 lab=Y0}
C {devices/lab_pin.sym} 220 -310 0 0 {name=l14 lab=Y0_N}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l15 lab=Y0}
T {second stage} 640 -520 0 0 0.4 0.4 {}
N 720 -240 760 -240 {lab=VEE}
N 920 -240 880 -240 {lab=VEE}
N 1220 -240 1260 -240 {lab=VEE}
N 1420 -240 1380 -240 {lab=VEE}
N 820 -100 860 -100 {lab=VEE}
N 1320 -100 1280 -100 {lab=VEE}
N 1070 20 1110 20 {lab=VEE}
N 640 -240 680 -240 {lab=Y0_N}
N 960 -240 1000 -240 {lab=Y0}
N 1140 -240 1180 -240 {lab=Y1_N}
N 1460 -240 1500 -240 {lab=Y1}
N 720 -210 720 -180 {lab=APAIR1}
N 920 -210 920 -180 {lab=APAIR1}
N 720 -180 820 -180 {lab=APAIR1}
N 820 -180 920 -180 {lab=APAIR1}
N 820 -180 820 -130 {lab=APAIR1}
N 1220 -210 1220 -180 {lab=BPAIR1}
N 1420 -210 1420 -180 {lab=BPAIR1}
N 1220 -180 1320 -180 {lab=BPAIR1}
N 1320 -180 1420 -180 {lab=BPAIR1}
N 1320 -180 1320 -130 {lab=BPAIR1}
N 740 -100 780 -100 {lab=S1_N}
N 1360 -100 1400 -100 {lab=S1}
N 820 -70 820 -40 {lab=TAIL1}
N 1320 -70 1320 -40 {lab=TAIL1}
N 820 -40 1070 -40 {lab=TAIL1}
N 1070 -40 1320 -40 {lab=TAIL1}
N 1070 -40 1070 -10 {lab=TAIL1}
N 990 20 1030 20 {lab=VBIAS}
N 1070 50 1070 80 {lab=EMIT1}
N 990 80 1070 80 {lab=EMIT1}
N 1070 80 1150 80 {lab=EMIT1}
N 990 80 990 100 {lab=EMIT1}
N 1150 80 1150 100 {lab=EMIT1}
N 990 160 990 190 {lab=VEE}
N 1150 160 1150 190 {lab=VEE}
N 990 190 1150 190 {lab=VEE}
N 1150 190 1210 190 {lab=VEE}
N 720 -410 720 -440 {lab=VCC}
N 920 -410 920 -440 {lab=VCC}
N 720 -440 920 -440 {lab=VCC}
N 920 -440 1000 -440 {lab=VCC}
N 720 -350 720 -310 {lab=Y}
N 720 -310 720 -270 {lab=Y}
N 720 -310 660 -310 {lab=Y}
N 920 -350 920 -310 {lab=Y_N}
N 920 -310 920 -270 {lab=Y_N}
N 920 -310 980 -310 {lab=Y_N}
N 1220 -270 1220 -310 {lab=Y}
N 1420 -270 1420 -310 {lab=Y_N}
C {sg13g2_pr/npn13G2.sym} 700 -240 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 940 -240 0 1 {name=QAN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1200 -240 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1440 -240 0 1 {name=QBN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 800 -100 0 0 {name=QSN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1340 -100 0 1 {name=QS1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1050 20 0 0 {name=QTAIL1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 760 -240 0 1 {name=l16 lab=VEE}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l17 lab=VEE}
C {devices/lab_pin.sym} 1260 -240 0 1 {name=l18 lab=VEE}
C {devices/lab_pin.sym} 1380 -240 0 0 {name=l19 lab=VEE}
C {devices/lab_pin.sym} 860 -100 0 1 {name=l20 lab=VEE}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l21 lab=VEE}
C {devices/lab_pin.sym} 1110 20 0 1 {name=l22 lab=VEE}
C {devices/lab_pin.sym} 640 -240 0 0 {name=l23 lab=Y0_N}
C {devices/lab_pin.sym} 1000 -240 0 1 {name=l24 lab=Y0}
C {devices/lab_pin.sym} 1140 -240 0 0 {name=l25 lab=Y1_N}
C {devices/lab_pin.sym} 1500 -240 0 1 {name=l26 lab=Y1}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l27 lab=APAIR1}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l28 lab=BPAIR1}
C {devices/ipin.sym} 740 -100 0 0 {name=p10 lab=S1_N}
C {devices/ipin.sym} 1400 -100 0 1 {name=p11 lab=S1}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l29 lab=TAIL1}
C {devices/lab_pin.sym} 990 20 0 0 {name=l30 lab=VBIAS}
C {devices/lab_pin.sym} 990 80 0 0 {name=l31 lab=EMIT1}
C {sg13g2_pr/rppd.sym} 990 130 0 1 {name=RE1
w=0.5e-6
l=0.51e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1150 130 0 0 {name=REN1
w=0.5e-6
l=0.51e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1210 190 0 0 {name=l32 lab=VEE}
C {sg13g2_pr/rppd.sym} 720 -380 0 1 {name=RL1
w=1.99e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 920 -380 0 0 {name=RLN1
w=1.99e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 -440 0 0 {name=l33 lab=VCC}
C {devices/opin.sym} 660 -310 0 1 {name=p12 lab=Y}
C {devices/opin.sym} 980 -310 0 0 {name=p13 lab=Y_N}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 1420 -310 0 1 {name=l35 lab=Y_N}
T {first stage, C and D} 1640 -520 0 0 0.4 0.4 {}
N 1720 -240 1760 -240 {lab=VEE}
N 1920 -240 1880 -240 {lab=VEE}
N 2220 -240 2260 -240 {lab=VEE}
N 2420 -240 2380 -240 {lab=VEE}
N 1820 -100 1860 -100 {lab=VEE}
N 2320 -100 2280 -100 {lab=VEE}
N 2070 20 2110 20 {lab=VEE}
N 1640 -240 1680 -240 {lab=C}
N 1960 -240 2000 -240 {lab=C_N}
N 2140 -240 2180 -240 {lab=D}
N 2460 -240 2500 -240 {lab=D_N}
N 1720 -210 1720 -180 {lab=APAIR2}
N 1920 -210 1920 -180 {lab=APAIR2}
N 1720 -180 1820 -180 {lab=APAIR2}
N 1820 -180 1920 -180 {lab=APAIR2}
N 1820 -180 1820 -130 {lab=APAIR2}
N 2220 -210 2220 -180 {lab=BPAIR2}
N 2420 -210 2420 -180 {lab=BPAIR2}
N 2220 -180 2320 -180 {lab=BPAIR2}
N 2320 -180 2420 -180 {lab=BPAIR2}
N 2320 -180 2320 -130 {lab=BPAIR2}
N 1740 -100 1780 -100 {lab=S0_N}
N 2360 -100 2400 -100 {lab=S0}
N 1820 -70 1820 -40 {lab=TAIL2}
N 2320 -70 2320 -40 {lab=TAIL2}
N 1820 -40 2070 -40 {lab=TAIL2}
N 2070 -40 2320 -40 {lab=TAIL2}
N 2070 -40 2070 -10 {lab=TAIL2}
N 1990 20 2030 20 {lab=VBIAS}
N 2070 50 2070 80 {lab=EMIT2}
N 1990 80 2070 80 {lab=EMIT2}
N 2070 80 2150 80 {lab=EMIT2}
N 1990 80 1990 100 {lab=EMIT2}
N 2150 80 2150 100 {lab=EMIT2}
N 1990 160 1990 190 {lab=VEE}
N 2150 160 2150 190 {lab=VEE}
N 1990 190 2150 190 {lab=VEE}
N 2150 190 2210 190 {lab=VEE}
N 1720 -410 1720 -440 {lab=VCC}
N 1920 -410 1920 -440 {lab=VCC}
N 1720 -440 1920 -440 {lab=VCC}
N 1920 -440 2000 -440 {lab=VCC}
N 1720 -350 1720 -310 {lab=Y1_N}
N 1720 -310 1720 -270 {lab=Y1_N}
N 1720 -310 1660 -310 {lab=Y1_N}
N 1920 -350 1920 -310 {lab=Y1}
N 1920 -310 1920 -270 {lab=Y1}
N 1920 -310 1980 -310 {lab=Y1}
N 2220 -270 2220 -310 {lab=Y1_N}
N 2420 -270 2420 -310 {lab=Y1}
C {sg13g2_pr/npn13G2.sym} 1700 -240 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1940 -240 0 1 {name=QAN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2200 -240 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2440 -240 0 1 {name=QBN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1800 -100 0 0 {name=QSN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2340 -100 0 1 {name=QS2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2050 20 0 0 {name=QTAIL2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1760 -240 0 1 {name=l36 lab=VEE}
C {devices/lab_pin.sym} 1880 -240 0 0 {name=l37 lab=VEE}
C {devices/lab_pin.sym} 2260 -240 0 1 {name=l38 lab=VEE}
C {devices/lab_pin.sym} 2380 -240 0 0 {name=l39 lab=VEE}
C {devices/lab_pin.sym} 1860 -100 0 1 {name=l40 lab=VEE}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l41 lab=VEE}
C {devices/lab_pin.sym} 2110 20 0 1 {name=l42 lab=VEE}
C {devices/ipin.sym} 1640 -240 0 0 {name=p14 lab=C}
C {devices/ipin.sym} 2000 -240 0 1 {name=p15 lab=C_N}
C {devices/ipin.sym} 2140 -240 0 0 {name=p16 lab=D}
C {devices/ipin.sym} 2500 -240 0 1 {name=p17 lab=D_N}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l43 lab=APAIR2}
C {devices/lab_pin.sym} 2420 -180 0 1 {name=l44 lab=BPAIR2}
C {devices/lab_pin.sym} 1740 -100 0 0 {name=l45 lab=S0_N}
C {devices/lab_pin.sym} 2400 -100 0 1 {name=l46 lab=S0}
C {devices/lab_pin.sym} 1820 -40 0 0 {name=l47 lab=TAIL2}
C {devices/lab_pin.sym} 1990 20 0 0 {name=l48 lab=VBIAS}
C {devices/lab_pin.sym} 1990 80 0 0 {name=l49 lab=EMIT2}
C {sg13g2_pr/rppd.sym} 1990 130 0 1 {name=RE2
w=0.5e-6
l=0.51e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2150 130 0 0 {name=REN2
w=0.5e-6
l=0.51e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2210 190 0 0 {name=l50 lab=VEE}
C {sg13g2_pr/rppd.sym} 1720 -380 0 1 {name=RL2
w=1.99e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1920 -380 0 0 {name=RLN2
w=1.99e-6
l=0.5e-6
model=rppd
body=VEE
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2000 -440 0 0 {name=l51 lab=VCC}
C {devices/lab_pin.sym} 1660 -310 0 1 {name=l52 lab=Y1_N}
C {devices/lab_pin.sym} 1980 -310 0 0 {name=l53 lab=Y1}
C {devices/lab_pin.sym} 2220 -310 0 0 {name=l54 lab=Y1_N}
C {devices/lab_pin.sym} 2420 -310 0 1 {name=l55 lab=Y1}
