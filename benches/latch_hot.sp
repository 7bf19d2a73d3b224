* latch_hot.sp   held steer and 2 GHz division of sutrak_latch_1
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Held latch, supplies and bias
* ----------------------------------------------------------------------

Xhold  D      D_N    CLK    CLK_N  Q      Q_N    VBIAS  VCC    VEE    sutrak_latch_1

Cq     Q      VEE    5f
Cqn    Q_N    VEE    5f

Vcc    VCC    0      {vdd}
Vee    VEE    0      0

* Reference branch of the [library] fixture. signoff leaves a bench's
* VBIAS open, so it is repeated here.
Iref   0      vref   {2.5m * itail_scale}
XQref  vref   VBIAS  eref   VEE    npn13G2 Nx=1
XRref1 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRref2 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQdrop VCC    VCC    chelp  VEE    npn13G2 Nx=1
XQhelp chelp  vref   VBIAS  VEE    npn13G2 Nx=1
XRhelp VBIAS  VEE    VEE    rppd   w=0.5e-6 l=26e-6 b=0

* ----------------------------------------------------------------------
* Hold stimulus and steer
* ----------------------------------------------------------------------

* The operating point is taken with D = D_N, because the npn13G2 heats
* itself and would remember a state set before it for nanoseconds. D is
* set at 50 ps, the clock goes to hold at 250 ps and D flips at 450 ps.
* Only the clock swing follows itail_scale, since a clock in use comes
* from a stage on the same bias.
.param data_high  = {vdd}
.param data_low   = {vdd - vsw_input}
.param data_even  = {vdd - vsw_input / 2}
.param clock_high = {vdd - 0.87}
.param clock_low  = {vdd - 0.87 - vsw_input * itail_scale}

Vd     D      0      pwl(0 {data_even}  50p {data_even}  60p {data_high}  450p {data_high}  460p {data_low})
Vdn    D_N    0      pwl(0 {data_even}  50p {data_even}  60p {data_low}   450p {data_low}   460p {data_high})
Vclk   CLK    0      pwl(0 {clock_high} 250p {clock_high} 260p {clock_low})
Vclkn  CLK_N  0      pwl(0 {clock_low}  250p {clock_low}  260p {clock_high})


* ----------------------------------------------------------------------
* Divide-by-2 loop
* ----------------------------------------------------------------------

* The master follows the slave's inverted output while SINE is high, and
* the slave, clocked the other way, takes the master's output. The loop
* has a reference branch of its own, as in latch_toggle.
Xmaster QS_N   QS     SINE   SINE_N QM     QM_N   LOOP_BIAS  VCC    VEE    sutrak_latch_1
Xslave  QM     QM_N   SINE_N SINE   QS     QS_N   LOOP_BIAS  VCC    VEE    sutrak_latch_1

Cqm    QM     VEE    5f
Cqmn   QM_N   VEE    5f
Cqs    QS     VEE    5f
Cqsn   QS_N   VEE    5f

Iloop      0          loop_ref   {2.5m * itail_scale}
XQloop     loop_ref   LOOP_BIAS  loop_eref  VEE  npn13G2 Nx=1
XRloop1    loop_eref  VEE        VEE        rppd w=0.5e-6 l=0.51e-6 b=0
XRloop2    loop_eref  VEE        VEE        rppd w=0.5e-6 l=0.51e-6 b=0
XQloopdrop VCC        VCC        loop_help  VEE  npn13G2 Nx=1
XQloophelp loop_help  loop_ref   LOOP_BIAS  VEE  npn13G2 Nx=1
XRloophelp LOOP_BIAS  VEE        VEE        rppd w=0.5e-6 l=26e-6 b=0

* Sine spanning the B levels, vsw_input / 2 peak about their middle and
* scaled by itail_scale, starting at its peak with the slave holding a 1
.param frequency       = 2e9
.param clock_middle    = {vdd - (0.87 + vsw_input / 2)}
.param clock_amplitude = {vsw_input / 2 * itail_scale}

Vsine  SINE   0      sin({clock_middle} {clock_amplitude} {frequency} 0 0 90)
Vsinen SINE_N 0      sin({clock_middle} {clock_amplitude} {frequency} 0 0 270)

.ic v(QS)={vdd} v(QS_N)={vdd - vsw_sutrak_latch_1} v(QM)={vdd - vsw_sutrak_latch_1} v(QM_N)={vdd}

* ----------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------

* The operating point of the extracted latches at 125 C failed now and
* then (timestep too small) without a 1 TOhm shunt from every node to
* ground, which carries at most 3.5 pA.
.option rshunt=1e12

* One run for both parts, 40 input periods at 100 steps per period.
* benches/divide.py --points 2 judges toggle_2ghz.txt.
.control
set wr_singlescale
set wr_vecnames
save v(q) v(q_n) v(vcc) v(qs) v(qs_n) v(sine) v(sine_n)

tran 5p 20n 0 5p

* Q holds high, so a lost state reads negative. The steer is taken from
* vectors after the run, because as a B source its derivative overflowed
* during gmin stepping and voided good runs.
let held = (v(q) - v(q_n)) / (2 * v(vcc) - v(q) - v(q_n))
meas tran steer find held at=760p

let out   = v(qs) - v(qs_n)
let clock = v(sine) - v(sine_n)
wrdata toggle_2ghz.txt out clock
.endc

.end
