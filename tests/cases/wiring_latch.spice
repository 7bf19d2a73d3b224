* wiring_latch, a cut-down extraction of a latch
.subckt wiring_latch D D_N CLK CLK_N Q Q_N VBIAS VCC VEE
XQD Q_N D track VEE npn13g2 nx=1
XQDN Q D_N track VEE npn13g2 nx=1
Cw0 Q VEE 2f
Cw1 Q Q_N 1.5e-15
Cw2 hold VEE 3.25e-16
Cw3 track Q_N 0.5f
.ends wiring_latch
