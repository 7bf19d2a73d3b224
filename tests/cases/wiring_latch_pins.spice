* wiring_latch, a pin missing
.subckt wiring_latch D D_N CLK CLK_N Q Q_N VCC VEE
Cw0 Q VEE 2f
.ends wiring_latch
