* latch_toggle.sp   divide-by-2 of two sutrak_latch_1 on a sine clock, one point
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Divider, supplies and bias
* ----------------------------------------------------------------------

* The master follows the slave's inverted output while CLK is high, and
* the slave, clocked the other way, takes the master's output.
Xmaster QS_N   QS     CLK    CLK_N  QM     QM_N   VBIAS  VCC    VEE    sutrak_latch_1
Xslave  QM     QM_N   CLK_N  CLK    QS     QS_N   VBIAS  VCC    VEE    sutrak_latch_1

* ----------------------------------------------------------------------
* Load of the demo block
* ----------------------------------------------------------------------

* As OUT in the demo block, the slave drives the follower pair shift
* beside the master's D pair, and shift's outputs drive the S0 pair of
* choose. The data pairs rest and S1 is held.
Xshift  QS     QS_N   SEL    SEL_N  VBIAS  VCC    VEE    sutrak_efpair_1
Xchoose REST   REST_N REST_N REST   REST   REST_N REST_N REST   SEL    SEL_N  HOLD   HOLD_N CHOICE CHOICE_N VBIAS VCC VEE sutrak_mux4_1

* Each net carries the wire of the longer net of its pair in the demo
* block, at the 0.183 fF/um that the flow's RC table gives Metal3, rounded
* up (MID 29.22 um, OUT 57.06 um and SEL 35.10 um in the demo block
* datasheet, Section 7).
Cqm    QM     VEE    6f
Cqmn   QM_N   VEE    6f
Cqs    QS     VEE    11f
Cqsn   QS_N   VEE    11f
Csel   SEL    VEE    7f
Cseln  SEL_N  VEE    7f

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

* CLK and CLK_N swing in opposite phase between the stated B levels of
* the clock pins, VCC - 1.12 V and VCC - 0.87 V, so each has an amplitude
* of vsw_input / 2. A library clock comes from a stage on the same bias,
* so the amplitude follows itail_scale, as in the hot benches. The loop
* starts preset, with the master transparent and the slave holding a 1,
* at the clock's start phase in degrees.
.param frequency       = 50e9
.param phase           = 90
.param clock_middle    = {vdd - (0.87 + vsw_input / 2)}
.param clock_amplitude = {vsw_input / 2 * itail_scale}

Vclk   CLK    0      sin({clock_middle} {clock_amplitude} {frequency} 0 0 {phase})
Vclkn  CLK_N  0      sin({clock_middle} {clock_amplitude} {frequency} 0 0 {phase + 180})

.ic v(QS)={vdd} v(QS_N)={vdd - vsw_sutrak_latch_1} v(QM)={vdd - vsw_sutrak_latch_1} v(QM_N)={vdd}

* ----------------------------------------------------------------------
* One point
* ----------------------------------------------------------------------

* 10 settling and 30 counted input cycles at 100 steps per period, as
* benches/divide.py counts them. benches/toggle.py runs this deck at each
* frequency and start phase of the sweep, with its own .param lines for
* both and its own name for the waveform.
* At the default reltol of 1e-3 the slow 2 GHz point from a 270 degree
* start stopped 6.4 ps in with a time step too small, so the tolerance is
* tightened to 1e-4.
.option reltol=1e-4
.csparam frequency = {frequency}

.control
set wr_singlescale
set wr_vecnames
save v(qs) v(qs_n) v(clk) v(clk_n)

let period = 1 / frequency
let step   = period / 100
let stop   = 40 * period
tran $&step $&stop 0 $&step

let out   = v(qs) - v(qs_n)
let clock = v(clk) - v(clk_n)
wrdata toggle.txt out clock
.endc

.end
