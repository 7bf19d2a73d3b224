* mux2_delay.sp   A to Y against B to Y delay of sutrak_mux2_1
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Mux, loads, supplies and bias
* ----------------------------------------------------------------------

Xdut   A      A_N    B      B_N    S      S_N    Y      Y_N    VBIAS  VCC    VEE    sutrak_mux2_1

Cy     Y      VEE    6f
Cyn    Y_N    VEE    6f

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

* Every pair is balanced for the operating point. The npn13G2 heats
* with a time constant near 5 ns, so an operating point taken in one
* state would carry up to 0.5 ps of that state into the edge. S selects
* at 20 to 30 ps, and the edge starts at 150 ps.
*
* select is 0 for A to Y and 1 for B to Y, and rising is 1 for a rising
* edge. The other data input holds the moving input's first state in
* every run. Holding it at the second state instead moved every delay of
* the extracted mux by 18 fs at tt and the mismatch by under 0.1 fs.
.param select    = 0
.param rising    = 1
.param max_step  = 0.5p
.param ramp      = {6p / 0.6}
.param edge      = 150p

.param first     = {1 - rising}
.param a_first   = {first}
.param a_second  = {select * first + (1 - select) * rising}
.param b_first   = {first}
.param b_second  = {select * rising + (1 - select) * first}

Va     A      0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * (1 - a_first)} {edge} {vdd - vsw_input * (1 - a_first)} {edge + ramp} {vdd - vsw_input * (1 - a_second)})
Van    A_N    0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * a_first}       {edge} {vdd - vsw_input * a_first}       {edge + ramp} {vdd - vsw_input * a_second})
Vb     B      0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * (1 - b_first)} {edge} {vdd - vsw_input * (1 - b_first)} {edge + ramp} {vdd - vsw_input * (1 - b_second)})
Vbn    B_N    0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * b_first}       {edge} {vdd - vsw_input * b_first}       {edge + ramp} {vdd - vsw_input * b_second})
Vs     S      0      pwl(0 {vdd - (0.87 + vsw_input / 2)} 20p {vdd - (0.87 + vsw_input / 2)} 30p {vdd - (0.87 + vsw_input) + vsw_input * select})
Vsn    S_N    0      pwl(0 {vdd - (0.87 + vsw_input / 2)} 20p {vdd - (0.87 + vsw_input / 2)} 30p {vdd - 0.87 - vsw_input * select})

* The control block reads the step through .csparam, so a run can set
* it with the other parameters
.csparam max_step = {max_step}

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

* Each crossing is the first of its direction after 100 ps, when the
* state has settled. Counted from 0, ngspice found no crossing of a
* differential that starts at exactly 0.
.control
save v(a) v(a_n) v(b) v(b_n) v(y) v(y_n)

let delays = vector(4)
let index  = 0
let tstep  = max_step / 5

* Each input and edge from a balanced operating point
foreach select 0 1
  foreach rising 1 0
    alterparam select = $select
    alterparam rising = $rising
    set input = a
    if $select eq 1
      set input = b
    end
    set direction = rise
    if $rising eq 0
      set direction = fall
    end
    reset
    tran $&tstep 250p 0 $&max_step

    let input_diff  = v($input) - v({$input}_n)
    let output_diff = v(y) - v(y_n)
    meas tran {$input}_{$direction} trig input_diff val=0 td=100p {$direction}=1 targ output_diff val=0 td=100p {$direction}=1
    let delays[index] = {$input}_{$direction}
    let index = index + 1
    destroy all
  end
end

* Figures
let a_rise_ps   = delays[0] * 1e12
let a_fall_ps   = delays[1] * 1e12
let b_rise_ps   = delays[2] * 1e12
let b_fall_ps   = delays[3] * 1e12
let spread      = vector(2)
let spread[0]   = abs(a_rise_ps - b_rise_ps)
let spread[1]   = abs(a_fall_ps - b_fall_ps)
let mismatch_ps = vecmax(spread)
let max_step_ps = max_step * 1e12
echo "a_rise_ps = $&a_rise_ps"
echo "a_fall_ps = $&a_fall_ps"
echo "b_rise_ps = $&b_rise_ps"
echo "b_fall_ps = $&b_fall_ps"
echo "mismatch_ps = $&mismatch_ps"
echo "max_step_ps = $&max_step_ps"
.endc

.end
