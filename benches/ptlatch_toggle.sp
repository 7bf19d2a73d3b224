* ptlatch_toggle.sp   divide-by-2 of two sutrak_ptlatch_1 on a swept sine clock
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Divider, supplies and bias
* ----------------------------------------------------------------------

* The master follows the slave's inverted output while CLK is high, and
* the slave, clocked the other way, takes the master's output.
Xmaster QS_N   QS     CLK    CLK_N  QM     QM_N   VBIAS  VCC    VEE    sutrak_ptlatch_1
Xslave  QM     QM_N   CLK_N  CLK    QS     QS_N   VBIAS  VCC    VEE    sutrak_ptlatch_1

* ----------------------------------------------------------------------
* Load of the demo block
* ----------------------------------------------------------------------

* As PTOUT in the demo block, the slave drives the follower pair ptshift
* beside the master's D pair, and ptshift's outputs drive the S pair of
* pick and the S1 pair of choose. The data pairs rest and S0 is held.
Xptshift QS    QS_N   SEL    SEL_N  VBIAS  VCC    VEE    sutrak_efpair_1
Xpick   REST   REST_N REST   REST_N SEL    SEL_N  PICK   PICK_N VBIAS  VCC    VEE    sutrak_mux2_1
Xchoose REST   REST_N REST_N REST   REST   REST_N REST_N REST   HOLD   HOLD_N SEL    SEL_N  CHOICE CHOICE_N VBIAS VCC VEE sutrak_mux4_1

* Each net carries the wire of the longer net of its pair in the demo
* block, at the 0.183 fF/um that the flow's RC table gives Metal3, rounded
* up (PTMID 30.72 um, PTOUT 60.06 um and PTSEL 76.56 um in the demo block
* datasheet, Section 7).
Cqm    QM     VEE    6f
Cqmn   QM_N   VEE    6f
Cqs    QS     VEE    11f
Cqsn   QS_N   VEE    11f
Csel   SEL    VEE    15f
Cseln  SEL_N  VEE    15f

Vrest  REST   0      {vdd}
Vrestn REST_N 0      {vdd - vsw_input}
Vhold  HOLD   0      {vdd - 0.87 - vsw_input}
Vholdn HOLD_N 0      {vdd - 0.87}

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
