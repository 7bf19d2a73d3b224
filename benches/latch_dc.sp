* latch_dc.sp   swing and Vce of sutrak_latch_1
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Latch, supplies and bias
* ----------------------------------------------------------------------

Xdut   D      D_N    CLK    CLK_N  Q      Q_N    VBIAS  VCC    VEE    sutrak_latch_1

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
* Inputs
* ----------------------------------------------------------------------

* Each input starts in its first state, which the operating point sees,
* and may move to its second state in a transient (the clock at 100 ps,
* the data at 300 ps). A state is 1 for D or CLK high.
.param data_first   = 1
.param data_second  = 1
.param clock_first  = 1
.param clock_second = 1

.param d_first      = {vdd - vsw_input * (1 - data_first)}
.param d_second     = {vdd - vsw_input * (1 - data_second)}
.param dn_first     = {vdd - vsw_input * data_first}
.param dn_second    = {vdd - vsw_input * data_second}
.param clk_first    = {vdd - (0.87 + vsw_input) + vsw_input * clock_first}
.param clk_second   = {vdd - (0.87 + vsw_input) + vsw_input * clock_second}
.param clkn_first   = {vdd - 0.87 - vsw_input * clock_first}
.param clkn_second  = {vdd - 0.87 - vsw_input * clock_second}

Vd     D      0      pwl(0 {d_first}    300p {d_first}    310p {d_second})
Vdn    D_N    0      pwl(0 {dn_first}   300p {dn_first}   310p {dn_second})
Vclk   CLK    0      pwl(0 {clk_first}  100p {clk_first}  110p {clk_second})
Vclkn  CLK_N  0      pwl(0 {clkn_first} 100p {clkn_first} 110p {clkn_second})

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

* The held state's operating point at slow, -40 C and 3.465 V failed
* (timestep too small) without a 1 TOhm shunt from every node to ground,
* which carries at most 3.5 pA
.option rshunt=1e12

.csparam vsw = {vsw_sutrak_latch_1}

.control
save v(q) v(q_n) v(vbias)
+    v(xdut.track) v(xdut.hold) v(xdut.tail) v(xdut.emit)
+    @q.xdut.xqd.qnpn13g2[ic]    @q.xdut.xqdn.qnpn13g2[ic]
+    @q.xdut.xql.qnpn13g2[ic]    @q.xdut.xqln.qnpn13g2[ic]
+    @q.xdut.xqclk.qnpn13g2[ic]  @q.xdut.xqclkn.qnpn13g2[ic]
+    @q.xdut.xqtail.qnpn13g2[ic]

* Every entry of a vector is set before it is read, since vector(N)
* holds 0 to N - 1
let swing   = 10
let vce_max = -10
let peaks   = vector(8)
let pair    = vector(2)
let tail    = vector(3)

* Swing and Vce in every input state, each its own operating point. A DC
* sweep through the states drifted off its solution, and a transient that
* held each state for 20 ns stopped at clock edges (timestep too small)
* unless its step stayed near 10 ps. A held state's operating point
* agrees with D.
foreach clock 1 0
  foreach data 1 0
    alterparam data_first   = $data
    alterparam data_second  = $data
    alterparam clock_first  = $clock
    alterparam clock_second = $clock
    reset
    op

    if $clock eq 1
      let pair[0] = swing
      let pair[1] = abs(v(q) - v(q_n))
      let swing   = vecmin(pair)
    end

    * Tail and its bias, for the measured table
    if $clock eq 1
      if $data eq 1
        let tail[0] = @q.xdut.xqtail.qnpn13g2[ic]
        let tail[1] = v(vbias)
        let tail[2] = v(vbias) - v(xdut.emit)
      end
    end

    * Collector and emitter of each device, in the order of the schematic.
    * A device carrying 1 uA or less is pushed 10 V down, out of the count.
    let peaks[0] = (v(q_n)        - v(xdut.track)) - 10 * (abs(@q.xdut.xqd.qnpn13g2[ic])     le 1e-6)
    let peaks[1] = (v(q)          - v(xdut.track)) - 10 * (abs(@q.xdut.xqdn.qnpn13g2[ic])    le 1e-6)
    let peaks[2] = (v(q_n)        - v(xdut.hold) ) - 10 * (abs(@q.xdut.xql.qnpn13g2[ic])     le 1e-6)
    let peaks[3] = (v(q)          - v(xdut.hold) ) - 10 * (abs(@q.xdut.xqln.qnpn13g2[ic])    le 1e-6)
    let peaks[4] = (v(xdut.track) - v(xdut.tail) ) - 10 * (abs(@q.xdut.xqclk.qnpn13g2[ic])   le 1e-6)
    let peaks[5] = (v(xdut.hold)  - v(xdut.tail) ) - 10 * (abs(@q.xdut.xqclkn.qnpn13g2[ic])  le 1e-6)
    let peaks[6] = (v(xdut.tail)  - v(xdut.emit) ) - 10 * (abs(@q.xdut.xqtail.qnpn13g2[ic])  le 1e-6)
    let peaks[7] = vce_max
    let vce_max  = vecmax(peaks)

    destroy all
  end
end

* Figures
let swing_ratio = swing / vsw
let itail_ma    = tail[0] * 1e3
let vbias_v     = tail[1]
let vbe_tail_v  = tail[2]
echo "swing_ratio = $&swing_ratio"
echo "vce_max_v = $&vce_max"
echo "itail_ma = $&itail_ma"
echo "vbias_v = $&vbias_v"
echo "vbe_tail_v = $&vbe_tail_v"
.endc

.end
