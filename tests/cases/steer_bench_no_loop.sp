* steer_bench_no_loop.sp   held latch with no divider section
* ----------------------------------------------------------------------

Xhold  D      D_N    CLK    CLK_N  Q      Q_N    VBIAS  VCC    VEE    sutrak_latch_1
Bsteer steer  0      v = (v(Q) - v(Q_N)) / (2 * v(VCC) - v(Q) - v(Q_N))
.meas tran steer find v(steer) at=760p

.control
tran 5p 20n 0 5p
.endc

.end
