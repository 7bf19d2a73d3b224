* efpair_dc.sp   levels, swing and Vce of sutrak_efpair_1
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Follower pair, supplies and bias
* ----------------------------------------------------------------------

Xdut   A      A_N    Y      Y_N    VBIAS  VCC    VEE    sutrak_efpair_1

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

* A state is 1 for A high
.param a_state = 1

Va     A      0      {vdd - vsw_input * (1 - a_state)}
Van    A_N    0      {vdd - vsw_input * a_state}

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

.csparam vsw = {vsw_sutrak_efpair_1}

.control
save v(y) v(y_n) v(vcc) v(vbias)
+    v(xdut.drop) v(xdut.drop_n) v(xdut.sink) v(xdut.sink_n)
+    @q.xdut.xqf.qnpn13g2[ic]    @q.xdut.xqfn.qnpn13g2[ic]
+    @q.xdut.xqs.qnpn13g2[ic]    @q.xdut.xqsn.qnpn13g2[ic]

* Every entry of a vector is set before it is read, since vector(N)
* holds 0 to N - 1
let vce_max  = -10
let vce_sink = -10
let swings   = vector(2)
let highs    = vector(2)
let lows     = vector(2)
let peaks    = vector(5)
let sinks    = vector(3)
let held     = vector(2)

* Levels, swing and Vce in both input states, each its own operating point
foreach astate 1 0
  alterparam a_state = $astate
  reset
  op

  * Output levels, Y and Y_N each in its high and its low state. The
  * swing is signed by A, so a pair that inverts reads negative and fails
  * the row.
  if $astate eq 1
    let swings[0]   = v(y) - v(y_n)
    let highs[0]    = v(y)
    let lows[0]     = v(y_n)
    let held[0]     = @q.xdut.xqf.qnpn13g2[ic]
    let held[1]     = v(vcc)
  else
    let swings[1]   = v(y_n) - v(y)
    let highs[1]    = v(y_n)
    let lows[1]     = v(y)
  end

  * Collector and emitter of each device, in the order of the schematic.
  * A device carrying 1 uA or less is pushed 10 V down, out of the count.
  let peaks[0] = (v(vcc)         - v(y)          ) - 10 * (abs(@q.xdut.xqf.qnpn13g2[ic])   le 1e-6)
  let peaks[1] = (v(vcc)         - v(y_n)        ) - 10 * (abs(@q.xdut.xqfn.qnpn13g2[ic])  le 1e-6)
  let peaks[2] = (v(xdut.drop)   - v(xdut.sink)  ) - 10 * (abs(@q.xdut.xqs.qnpn13g2[ic])   le 1e-6)
  let peaks[3] = (v(xdut.drop_n) - v(xdut.sink_n)) - 10 * (abs(@q.xdut.xqsn.qnpn13g2[ic])  le 1e-6)
  let peaks[4] = vce_max
  let vce_max  = vecmax(peaks)

  * Sinks alone, for the measured table
  let sinks[0] = peaks[2]
  let sinks[1] = peaks[3]
  let sinks[2] = vce_sink
  let vce_sink = vecmax(sinks)

  destroy all
end

* The worse state is the one further from the stated swing, so a swing
* too large in one state is not hidden by the other
let swing = swings[0]
if abs(swings[1] - vsw) gt abs(swings[0] - vsw)
  let swing = swings[1]
end

* Figures. The lowest high and the highest low of the two outputs are
* the levels that the logic check meets.
let swing_ratio    = swing / vsw
let y_high_v       = vecmin(highs)
let y_low_v        = vecmax(lows)
let y_high_below_v = held[1] - y_high_v
let y_low_below_v  = held[1] - y_low_v
let itail_ma       = held[0] * 1e3
echo "swing_ratio = $&swing_ratio"
echo "vce_max_v = $&vce_max"
echo "y_high_v = $&y_high_v"
echo "y_low_v = $&y_low_v"
echo "y_high_below_vcc_v = $&y_high_below_v"
echo "y_low_below_vcc_v = $&y_low_below_v"
echo "itail_ma = $&itail_ma"
echo "vce_sink_v = $&vce_sink"
.endc

.end
