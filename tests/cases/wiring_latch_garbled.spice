* wiring_latch, a capacitor value that is no number
.subckt wiring_latch D D_N CLK CLK_N Q Q_N VBIAS VCC VEE
Cw0 Q VEE 2ff
.ends wiring_latch
