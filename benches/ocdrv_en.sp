* ocdrv_en.sp   enable edges of sutrak_ocdrv_1 beside 16 unit tails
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
* Unit tails on the same VBIAS
* ----------------------------------------------------------------------

* Each is a latch tail. Their collectors sit at 1.5 V, a tail's Vce
* under a latch, because at VCC the model heats them far out of their
* operating point. Tail 0 is the probed neighbour.
.subckt unit_tail col base vee
XQ     col    base   emit   vee    npn13G2 Nx=1
XR1    emit   vee    vee    rppd   w=0.5e-6 l=0.51e-6 b=0
XR2    emit   vee    vee    rppd   w=0.5e-6 l=0.51e-6 b=0
.ends unit_tail

Vcol   COL    0      1.5
Vprobe COL    COL0   0

XU0    COL0   VBIAS  VEE    unit_tail
XU1    COL    VBIAS  VEE    unit_tail
XU2    COL    VBIAS  VEE    unit_tail
XU3    COL    VBIAS  VEE    unit_tail
XU4    COL    VBIAS  VEE    unit_tail
XU5    COL    VBIAS  VEE    unit_tail
XU6    COL    VBIAS  VEE    unit_tail
XU7    COL    VBIAS  VEE    unit_tail
XU8    COL    VBIAS  VEE    unit_tail
XU9    COL    VBIAS  VEE    unit_tail
XU10   COL    VBIAS  VEE    unit_tail
XU11   COL    VBIAS  VEE    unit_tail
XU12   COL    VBIAS  VEE    unit_tail
XU13   COL    VBIAS  VEE    unit_tail
XU14   COL    VBIAS  VEE    unit_tail
XU15   COL    VBIAS  VEE    unit_tail

* ----------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------

* EN rises at 0.1 ns and falls at 3.6 ns, each edge lasting en_rise or
* en_fall from 0 to 100 %, and the run stops at 7.6 ns
.param en_rise = 20p
.param en_fall = 20p

Va     A      0      {vdd}
Van    A_N    0      {vdd - vsw_input}
Ven    EN     0      pulse(0 1.2 0.1n {en_rise} {en_fall} {3.5n - en_rise} 1)

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

.control
* Every entry of a vector is set before it is read, since vector(N)
* holds 0 to N - 1
let saved   = 1
let peaks   = vector(5)
let steps   = vector(4)
let vces    = vector(2)
let times   = vector(2)
let edges   = vector(2)

* First with 20 ps EN edges, then with EN edges as long as the gate's
* own, taken from the first run
foreach run 0 1
  if $run eq 1
    let rise_ramp = edges[0]
    let fall_ramp = edges[1]
    alterparam en_rise = $&rise_ramp
    alterparam en_fall = $&fall_ramp
  end

  * reset drops the save list, and a device vector that is not saved
  * reads as its last point's value over the whole run
  reset
  save v(en) v(y) v(y_n) i(vprobe) v(xdut.gate) v(xdut.emit) v(xdut.tail) v(xdut.etail)
  save @q.xdut.xqa.qnpn13g2[ic] @q.xdut.xqan.qnpn13g2[ic] @q.xdut.xqd.qnpn13g2[ic] @q.xdut.xqt.qnpn13g2[ic]
  tran 1p 7.6n 0 2p
  if length(@q.xdut.xqt.qnpn13g2[ic]) ne length(v(en))
    let saved = 0
  end

  * Neighbour's collector current against its value as each edge starts
  let neighbour = i(vprobe)
  meas tran before_rise find neighbour at=0.1n
  meas tran before_fall find neighbour at=3.6n
  let rise_dev = 100 * abs(neighbour - before_rise) / before_rise
  let fall_dev = 100 * abs(neighbour - before_fall) / before_fall
  meas tran step_rise max rise_dev from=0.1n to=3.6n
  meas tran step_fall max fall_dev from=3.6n to=7.6n
  if $run eq 0
    let steps[0] = step_rise
    let steps[1] = step_fall
  else
    let steps[2] = step_rise
    let steps[3] = step_fall
  end

  * Vce of every driver device. A device carrying 1 uA or less is
  * pushed 10 V down, out of the count.
  let vce_qa  = (v(y)         - v(xdut.emit) ) - 10 * (abs(@q.xdut.xqa.qnpn13g2[ic])  le 1e-6)
  let vce_qan = (v(y_n)       - v(xdut.emit) ) - 10 * (abs(@q.xdut.xqan.qnpn13g2[ic]) le 1e-6)
  let vce_qd  = (v(xdut.emit) - v(xdut.tail) ) - 10 * (abs(@q.xdut.xqd.qnpn13g2[ic])  le 1e-6)
  let vce_qt  = (v(xdut.tail) - v(xdut.etail)) - 10 * (abs(@q.xdut.xqt.qnpn13g2[ic])  le 1e-6)
  let peaks[0] = vecmax(vce_qa)
  let peaks[1] = vecmax(vce_qan)
  let peaks[2] = vecmax(vce_qd)
  let peaks[3] = vecmax(vce_qt)
  let peaks[4] = -10
  let vces[$run] = vecmax(peaks)

  * The gate's own edges, 10 to 90 %, stretched to a whole ramp
  if $run eq 0
    meas tran gate_rise_10 when v(xdut.gate)=0.12 rise=1
    meas tran gate_rise_90 when v(xdut.gate)=1.08 rise=1
    meas tran gate_fall_90 when v(xdut.gate)=1.08 fall=1
    meas tran gate_fall_10 when v(xdut.gate)=0.12 fall=1
    let edges[0] = (gate_rise_90 - gate_rise_10) / 0.8
    let edges[1] = (gate_fall_10 - gate_fall_90) / 0.8

    * Enable and disable, from EN at half its swing to the differential
    * output at half its enabled value
    let diff = v(y) - v(y_n)
    meas tran on_diff find diff at=3.59n
    let half_diff = on_diff / 2
    meas tran en_half_rise when v(en)=0.6 rise=1
    meas tran en_half_fall when v(en)=0.6 fall=1
    meas tran out_on  when diff=$&half_diff cross=1 td=0.1n
    meas tran out_off when diff=$&half_diff cross=1 td=3.6n
    let times[0] = out_on - en_half_rise
    let times[1] = out_off - en_half_fall
  end
  destroy all
end

* Figures. The row takes the 20 ps edges.
let tail_step_rise = steps[0]
let tail_step_fall = steps[1]
let pair           = vector(2)
let pair[0]        = steps[0]
let pair[1]        = steps[1]
let tail_step      = vecmax(pair)
let pair[0]        = steps[2]
let pair[1]        = steps[3]
let tail_step_slow = vecmax(pair)
let vce_fast       = vces[0]
let vce_slow       = vces[1]
let vce_max        = vecmax(vces)
let enable_ps      = times[0] * 1e12
let disable_ps     = times[1] * 1e12
let gate_rise_ps   = edges[0] * 1e12
let gate_fall_ps   = edges[1] * 1e12
echo "tail_step_pct = $&tail_step"
echo "tail_step_rise_pct = $&tail_step_rise"
echo "tail_step_fall_pct = $&tail_step_fall"
echo "tail_step_slow_pct = $&tail_step_slow"
if saved eq 1
  echo "vce_max_v = $&vce_max"
  echo "vce_fast_v = $&vce_fast"
  echo "vce_slow_v = $&vce_slow"
else
  echo "vce_max_v = unsaved"
  echo "vce_fast_v = unsaved"
  echo "vce_slow_v = unsaved"
end
echo "enable_ps = $&enable_ps"
echo "disable_ps = $&disable_ps"
echo "en_slow_rise_ps = $&gate_rise_ps"
echo "en_slow_fall_ps = $&gate_fall_ps"
.endc

.end
