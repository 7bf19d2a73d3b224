* ocdrv_cout_charge.sp   disabled output capacitance as charge over swing
* ----------------------------------------------------------------------

Xdut   A      A_N    EN     Y      Y_N    VBIAS  VCC    VEE    sutrak_ocdrv_1

Vcc    VCC    0      {vdd}
Vee    VEE    0      0
Ven    EN     0      0

Iref   0      vref   {2.5m * itail_scale}
XQref  vref   VBIAS  eref   VEE    npn13G2 Nx=1
XRref1 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XRref2 eref   VEE    VEE    rppd   w=0.5e-6 l=0.51e-6 b=0
XQdrop VCC    VCC    chelp  VEE    npn13G2 Nx=1
XQhelp chelp  vref   VBIAS  VEE    npn13G2 Nx=1
XRhelp VBIAS  VEE    VEE    rppd   w=0.5e-6 l=26e-6 b=0

* Input state, and the pin that is stepped (0 for Y, 1 for Y_N)
.param a_state = 1
.param pin     = 0

Va     A      0      {vdd - vsw_input * (1 - a_state)}
Van    A_N    0      {vdd - vsw_input * a_state}

* The stepped pin rises by the driver's stated swing to VCC over 50 ps at
* 0.2 ns and falls back at 1.2 ns, through 10 ohms. The other pin stays at
* the middle of the swing.
.param half = {vsw_sutrak_ocdrv_1 / 2}

Vdy    ydrive 0      pulse({vdd - half - half * (1 - pin)} {vdd - half + half * (1 - pin)} 0.2n 50p 50p 950p 10)
Vdyn   ndrive 0      pulse({vdd - half - half * pin} {vdd - half + half * pin} 0.2n 50p 50p 950p 10)
Ry     ydrive yfed   10
Ryn    ndrive nfed   10
Vsy    yfed   Y      0
Vsyn   nfed   Y_N    0

.csparam vsw = {vsw_sutrak_ocdrv_1}

.control
let charge = vector(8)
let index  = 0
foreach astate 1 0
  foreach side 0 1
    alterparam a_state = $astate
    alterparam pin     = $side
    reset
    save i(vsy) i(vsyn)
    tran 0.5p 2.2n 0 1p
    let into = i(vsy)
    if $side eq 1
      let into = i(vsyn)
    end

    * Charge of each edge, less the leakage that flows before it
    meas tran still_low  find into at=0.19n
    meas tran still_high find into at=1.19n
    meas tran q_up   integ into from=0.2n to=1.2n
    meas tran q_down integ into from=1.2n to=2.2n
    let charge[index]     = (q_up - still_low * 1n) / vsw
    let charge[index + 1] = -(q_down - still_high * 1n) / vsw
    let index = index + 2
    destroy all
  end
end

* Rising and falling edges alike, each the largest over pins and states
let rises = vector(4)
let falls = vector(4)
let rises[0] = charge[0]
let rises[1] = charge[2]
let rises[2] = charge[4]
let rises[3] = charge[6]
let falls[0] = charge[1]
let falls[1] = charge[3]
let falls[2] = charge[5]
let falls[3] = charge[7]
let charge_rise_ff = vecmax(rises) * 1e15
let charge_fall_ff = vecmax(falls) * 1e15
echo "charge_rise_ff = $&charge_rise_ff"
echo "charge_fall_ff = $&charge_fall_ff"
.endc

.end
