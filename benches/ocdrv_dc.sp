* ocdrv_dc.sp   swing, levels and Vce of sutrak_ocdrv_1
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Driver, loads, supplies and bias
* ----------------------------------------------------------------------

Xdut   A      A_N    EN     Y      Y_N    VBIAS  VCC    VEE    sutrak_ocdrv_1

Vcc    VCC    0      {vdd}
Vee    VEE    0      0

* Off-chip terminations, Vsw/I to VCC as in the cell's fixture
Rload  VCC    Y      {rterm_sutrak_ocdrv_1}
Rloadn VCC    Y_N    {rterm_sutrak_ocdrv_1}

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
Ven    EN     0      1.2

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

.csparam vsw = {vsw_sutrak_ocdrv_1}

.control
* Every entry of a vector is set before it is read, since vector(N)
* holds 0 to N - 1
let vce_max  = -10
let vce_tail = -10
let saved    = 1
let swings   = vector(2)
let highs    = vector(2)
let lows     = vector(2)
let held     = vector(3)
let peaks    = vector(5)
let tails    = vector(2)

foreach astate 1 0
  alterparam a_state = $astate

  * reset drops the save list, and a device vector that is not saved
  * reads as its last point's value over the whole sweep
  reset
  save v(y) v(y_n) v(vcc) v(en) v(xdut.emit) v(xdut.tail) v(xdut.etail)
  save @q.xdut.xqa.qnpn13g2[ic] @q.xdut.xqan.qnpn13g2[ic] @q.xdut.xqd.qnpn13g2[ic] @q.xdut.xqt.qnpn13g2[ic]

  * Enabled operating point. The swing is signed by A, so a driver
  * that inverts reads negative and fails the row.
  op
  if $astate eq 1
    let swings[0] = v(y) - v(y_n)
    let highs[0]  = max(v(y), v(y_n))
    let lows[0]   = min(v(y), v(y_n))
    let held[0]   = @q.xdut.xqt.qnpn13g2[ic]
    let held[1]   = v(vcc)
    let held[2]   = v(xdut.tail) - v(xdut.etail)
  else
    let swings[1] = v(y_n) - v(y)
    let highs[1]  = max(v(y), v(y_n))
    let lows[1]   = min(v(y), v(y_n))
  end
  destroy all

  * EN swept from VEE to its high level, since an enable that rests
  * part-way holds the tail at a partial current. A device carrying
  * 1 uA or less is pushed 10 V down, out of the count.
  dc ven 0 1.2 0.001
  if length(@q.xdut.xqt.qnpn13g2[ic]) ne length(v(en))
    let saved = 0
  end
  let vce_qa  = (v(y)         - v(xdut.emit) ) - 10 * (abs(@q.xdut.xqa.qnpn13g2[ic])  le 1e-6)
  let vce_qan = (v(y_n)       - v(xdut.emit) ) - 10 * (abs(@q.xdut.xqan.qnpn13g2[ic]) le 1e-6)
  let vce_qd  = (v(xdut.emit) - v(xdut.tail) ) - 10 * (abs(@q.xdut.xqd.qnpn13g2[ic])  le 1e-6)
  let vce_qt  = (v(xdut.tail) - v(xdut.etail)) - 10 * (abs(@q.xdut.xqt.qnpn13g2[ic])  le 1e-6)
  let peaks[0] = vecmax(vce_qa)
  let peaks[1] = vecmax(vce_qan)
  let peaks[2] = vecmax(vce_qd)
  let peaks[3] = vecmax(vce_qt)
  let peaks[4] = vce_max
  let vce_max  = vecmax(peaks)

  * Tail alone, for the measured table
  let tails[0] = peaks[3]
  let tails[1] = vce_tail
  let vce_tail = vecmax(tails)
  destroy all
end

* The worse state is the one further from the stated swing, so a swing
* too large in one state is not hidden by the other
let swing = swings[0]
if abs(swings[1] - vsw) gt abs(swings[0] - vsw)
  let swing = swings[1]
end

* The lowest high and the highest low of the two outputs, whichever
* output carries them
let swing_ratio    = swing / vsw
let y_high_v       = vecmin(highs)
let y_low_v        = vecmax(lows)
let y_high_below_v = held[1] - y_high_v
let y_low_below_v  = held[1] - y_low_v
let itail_ma       = held[0] * 1e3
let vce_tail_on    = held[2]
echo "swing_ratio = $&swing_ratio"
if saved eq 1
  echo "vce_max_v = $&vce_max"
  echo "vce_tail_v = $&vce_tail"
else
  echo "vce_max_v = unsaved"
  echo "vce_tail_v = unsaved"
end
echo "vce_tail_on_v = $&vce_tail_on"
echo "itail_ma = $&itail_ma"
echo "y_high_v = $&y_high_v"
echo "y_low_v = $&y_low_v"
echo "y_high_below_vcc_v = $&y_high_below_v"
echo "y_low_below_vcc_v = $&y_low_below_v"
.endc

.end
