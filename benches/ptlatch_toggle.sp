* ptlatch_toggle.sp   divide-by-2 of two sutrak_ptlatch_1 on a swept sine clock
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Divider, supplies and bias
* ----------------------------------------------------------------------

* The master follows the slave's inverted output while CLK is high, and
* the slave, clocked the other way, takes the master's output.
Xmaster QS_N   QS     CLK    CLK_N  QM     QM_N   VBIAS  VCC    VEE    sutrak_ptlatch_1
Xslave  QM     QM_N   CLK_N  CLK    QS     QS_N   VBIAS  VCC    VEE    sutrak_ptlatch_1

Cqm    QM     VEE    5f
Cqmn   QM_N   VEE    5f
Cqs    QS     VEE    5f
Cqsn   QS_N   VEE    5f

* ----------------------------------------------------------------------
* Fan-out of the demo block
* ----------------------------------------------------------------------

* The slave drives what PTOUT drives in the demo block: the B pair of
* pick and the C and D pairs of choose, D swapped, beside the master's D
* pair. The other divider's pairs rest. SEL is held so that both muxes
* take PTOUT, with which two of the three added pairs conduct and the
* divider is slowest.
Xpick   REST   REST_N QS     QS_N   SEL    SEL_N  PICK   PICK_N VBIAS  VCC    VEE    sutrak_mux2_1
Xchoose REST   REST_N REST_N REST   QS     QS_N   QS_N   QS     SEL    SEL_N  SEL    SEL_N  CHOICE CHOICE_N VBIAS VCC VEE sutrak_mux4_1

Vrest  REST   0      {vdd}
Vrestn REST_N 0      {vdd - vsw_input}
Vsel   SEL    0      {vdd - 0.87}
Vseln  SEL_N  0      {vdd - 0.87 - vsw_input}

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
* Clock and start state
* ----------------------------------------------------------------------

* CLK and CLK_N swing 200 mV peak in opposite phase about the middle of
* the B levels. The clock starts at its peak, with the master transparent
* and the slave holding a 1, so the loop never starts balanced. A library
* clock comes from a stage on the same bias, so the amplitude follows
* itail_scale.
.param frequency       = 2e9
.param clock_middle    = {vdd - (0.87 + vsw_input / 2)}
.param clock_amplitude = {0.2 * itail_scale}

Vclk   CLK    0      sin({clock_middle} {clock_amplitude} {frequency} 0 0 90)
Vclkn  CLK_N  0      sin({clock_middle} {clock_amplitude} {frequency} 0 0 270)

.ic v(QS)={vdd} v(QS_N)={vdd - vsw_sutrak_ptlatch_1} v(QM)={vdd - vsw_sutrak_ptlatch_1} v(QM_N)={vdd}

* ----------------------------------------------------------------------
* Frequency sweep
* ----------------------------------------------------------------------

* One transient per point, 10 settling and 30 counted input cycles at
* 100 steps per period. Each point's waveform goes to toggle_<GHz>ghz.txt
* in the run folder, where benches/divide.py judges it.
.control
set wr_singlescale
set wr_vecnames
save v(qs) v(qs_n) v(clk) v(clk_n)

let ghz = 2
while ghz le 150
  alterparam frequency = {$&ghz * 1e9}
  reset

  let period = 1e-9 / ghz
  let step   = period / 100
  let stop   = 40 * period
  tran $&step $&stop 0 $&step

  set gigahertz = "$&ghz"
  let out   = v(qs) - v(qs_n)
  let clock = v(clk) - v(clk_n)
  wrdata toggle_{$gigahertz}ghz.txt out clock
  destroy all

  let ghz = ghz + 2
end
.endc

.end
