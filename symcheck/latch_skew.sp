* latch_skew.sp   true-to-complement skew of sutrak_latch_1 after D edges
* ----------------------------------------------------------------------

* Run from a folder that holds the extracted sutrak_latch_1.spice and a
* .spiceinit with num_threads=1 beside the kit's own lines. The skew is
* taken at three maximum time steps, and their spread is its resolution.

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd         = 3.3
.param itail_scale = 1.0
.include sutrak_latch_1.spice

* ----------------------------------------------------------------------
* Latch, supplies and bias
* ----------------------------------------------------------------------

Xdut   D      D_N    CLK    CLK_N  Q      Q_N    VBIAS  VCC    VEE    sutrak_latch_1
Cq     Q      0      5f
Cqn    Q_N    0      5f

Vcc    VCC    0      {vdd}
Vee    VEE    0      0

* Reference branch of the [library] fixture
Iref   0      vref   {2.5m * itail_scale}
XQref  vref   VBIAS  eref   VEE    npn13G2 Nx=1
XRref1 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRref2 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQdrop VCC    VCC    chelp  VEE    npn13G2 Nx=1
XQhelp chelp  vref   VBIAS  VEE    npn13G2 Nx=1
XRhelp VBIAS  VEE    VEE    rppd   w=0.5e-6 l=26e-6 b=0

* ----------------------------------------------------------------------
* Inputs at 3.3 V
* ----------------------------------------------------------------------

* CLK is held high, so the latch is transparent. D and D_N sit at their
* middle level for the operating point, so the devices' heating stands
* for a toggling cell, then D goes low at 20 ps, rises at 150 ps and
* falls at 300 ps, with 5 ps ramps.
Vclk   CLK    0      2.43
Vclkn  CLK_N  0      2.18
Vd     D      0      PWL(0 3.175 20p 3.175 25p 3.05 150p 3.05 155p 3.3 300p 3.3 305p 3.05)
Vdn    D_N    0      PWL(0 3.175 20p 3.175 25p 3.3 150p 3.3 155p 3.05 300p 3.05 305p 3.3)

* ----------------------------------------------------------------------
* Middle crossings of Q and Q_N
* ----------------------------------------------------------------------

.control
set numdgt = 10
foreach step 0.5p 0.2p 0.1p
  tran 0.01p 450p 0 $step

  meas tran q_low    find v(q)   at=145p
  meas tran q_high   find v(q)   at=295p
  meas tran n_high   find v(q_n) at=145p
  meas tran n_low    find v(q_n) at=295p
  let q_middle = (q_low + q_high) / 2
  let n_middle = (n_low + n_high) / 2

  meas tran q_rise when v(q)=$&q_middle   rise=1 td=150p
  meas tran n_fall when v(q_n)=$&n_middle fall=1 td=150p
  meas tran q_fall when v(q)=$&q_middle   fall=1 td=300p
  meas tran n_rise when v(q_n)=$&n_middle rise=1 td=300p

  let skew_d_rise = q_rise - n_fall
  let skew_d_fall = q_fall - n_rise
  let delay_d_rise = q_rise - 152.5e-12
  let delay_d_fall = q_fall - 302.5e-12
  echo "step $step"
  print skew_d_rise skew_d_fall delay_d_rise delay_d_fall
  destroy all
end
.endc

.end
