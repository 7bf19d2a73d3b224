* ocdrv_off.sp   leakage, supply current and capacitance of sutrak_ocdrv_1, disabled
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Driver, supplies and bias
* ----------------------------------------------------------------------

Xdut   A      A_N    EN     Y      Y_N    VBIAS  VCELL  VEE    sutrak_ocdrv_1

* The cell's VCC pin has a source of its own, so that the reference
* branch's current stays out of the supply current
Vcc    VCC    0      {vdd}
Vcell  VCELL  0      {vdd}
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
* Inputs and held outputs
* ----------------------------------------------------------------------

* A state is 1 for A high. Each output pin is held below VCC by its
* drop, and carries the AC drive when its ac parameter is 1.
.param a_state = 1
.param y_drop  = 0
.param yn_drop = 0
.param y_ac    = 0
.param yn_ac   = 0

Va     A      0      {vdd - vsw_input * (1 - a_state)}
Van    A_N    0      {vdd - vsw_input * a_state}
Ven    EN     0      0
Vy     Y      0      dc {vdd - y_drop}  ac {y_ac}
Vyn    Y_N    0      dc {vdd - yn_drop} ac {yn_ac}

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

.csparam vsw = {vsw_sutrak_ocdrv_1}

.control
* Every entry of a vector is set before it is read, since vector(N)
* holds 0 to N - 1
let leak_top = 0
let leak_y   = 0
let leak_yn  = 0
let leak_low = 0
let icc      = -1
let cout_y   = -1
let cout_yn  = -1
let pair     = vector(3)

* Leakage into each pin at VCC and 0.5 V below it, the other pin at
* either level, in both input states. A current out of a pin counts
* like one into it.
foreach astate 1 0
  foreach ydrop 0 0.5
    foreach yndrop 0 0.5
      alterparam a_state = $astate
      alterparam y_drop  = $ydrop
      alterparam yn_drop = $yndrop
      reset
      op
      let into_y  = -i(vy)
      let into_yn = -i(vyn)

      let pair[0] = abs(into_y)
      let pair[1] = 0
      if $ydrop eq 0
        let pair[2] = leak_top
        let leak_top = vecmax(pair)
      else
        let pair[2] = leak_low
        let leak_low = vecmax(pair)
      end
      let pair[2] = leak_y
      let leak_y  = vecmax(pair)
      let pair[0] = abs(into_yn)
      let pair[2] = leak_yn
      let leak_yn = vecmax(pair)
      if $yndrop eq 0
        let pair[2] = leak_top
        let leak_top = vecmax(pair)
      else
        let pair[2] = leak_low
        let leak_low = vecmax(pair)
      end

      * Supply current with both outputs returned to VCC. It is all
      * that flows from VCC into the cell, through its VCC pin and both
      * output pins.
      if $ydrop eq 0
        if $yndrop eq 0
          let pair[0] = -i(vcell) + into_y + into_yn
          let pair[1] = icc
          let pair[2] = icc
          let icc     = vecmax(pair)
        end
      end
      destroy all
    end
  end
end

* Capacitance at each pin (0 for Y, 1 for Y_N), held at the middle of
* the stated swing below VCC, from the pin current's imaginary part at
* 1 GHz. Both pins sit there, and the other pin has no AC drive.
let middle = vsw / 2
alterparam y_drop  = $&middle
alterparam yn_drop = $&middle
foreach astate 1 0
  foreach pin 0 1
    alterparam a_state = $astate
    if $pin eq 0
      alterparam y_ac  = 1
      alterparam yn_ac = 0
    else
      alterparam y_ac  = 0
      alterparam yn_ac = 1
    end
    reset
    ac lin 1 1e9 1e9
    if $pin eq 0
      let pair[0] = -imag(i(vy)) / (2 * pi * 1e9)
      let pair[1] = cout_y
      let pair[2] = cout_y
      let cout_y  = vecmax(pair)
    else
      let pair[0] = -imag(i(vyn)) / (2 * pi * 1e9)
      let pair[1] = cout_yn
      let pair[2] = cout_yn
      let cout_yn = vecmax(pair)
    end
    destroy all
  end
end

* Figures
let pair[0]          = leak_top
let pair[1]          = leak_low
let pair[2]          = leak_low
let leak_na          = vecmax(pair) * 1e9
let leak_at_vcc_na   = leak_top * 1e9
let leak_below_na    = leak_low * 1e9
let leak_y_na        = leak_y * 1e9
let leak_yn_na       = leak_yn * 1e9
let icc_ua           = icc * 1e6
let pair[0]          = cout_y
let pair[1]          = cout_yn
let pair[2]          = cout_yn
let cout_ff          = vecmax(pair) * 1e15
let cout_y_ff        = cout_y * 1e15
let cout_yn_ff       = cout_yn * 1e15
echo "leak_na = $&leak_na"
echo "leak_at_vcc_na = $&leak_at_vcc_na"
echo "leak_below_vcc_na = $&leak_below_na"
echo "leak_y_na = $&leak_y_na"
echo "leak_yn_na = $&leak_yn_na"
echo "icc_ua = $&icc_ua"
echo "cout_ff = $&cout_ff"
echo "cout_y_ff = $&cout_y_ff"
echo "cout_yn_ff = $&cout_yn_ff"
.endc

.end
