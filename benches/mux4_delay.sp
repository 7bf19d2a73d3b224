* mux4_delay.sp   input to Y delays and their spread in sutrak_mux4_1
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Mux, loads, supplies and bias
* ----------------------------------------------------------------------

Xdut   A      A_N    B      B_N    C      C_N    D      D_N    S0     S0_N   S1     S1_N
+      Y      Y_N    VBIAS  VCC    VEE    sutrak_mux4_1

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

* Every pair is balanced for the operating point, as in mux2_delay, so
* that no held state heats the devices before the edge. The selects move
* at 20 to 30 ps to pass the moving input, and the edge starts at 150 ps.
*
* select0 and select1 pick the moving input (A, B, C, D for 00, 01, 10,
* 11 in S1 S0), and rising is 1 for a rising edge. The three other data
* inputs hold the moving input's first state in every run.
.param select0   = 0
.param select1   = 0
.param rising    = 1
.param max_step  = 0.5p
.param ramp      = {6p / 0.6}
.param edge      = 150p

.param first     = {1 - rising}
.param a_moves   = {(1 - select1) * (1 - select0)}
.param b_moves   = {(1 - select1) * select0}
.param c_moves   = {select1 * (1 - select0)}
.param d_moves   = {select1 * select0}
.param a_second  = {a_moves * rising + (1 - a_moves) * first}
.param b_second  = {b_moves * rising + (1 - b_moves) * first}
.param c_second  = {c_moves * rising + (1 - c_moves) * first}
.param d_second  = {d_moves * rising + (1 - d_moves) * first}

Va     A      0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * (1 - first)} {edge} {vdd - vsw_input * (1 - first)} {edge + ramp} {vdd - vsw_input * (1 - a_second)})
Van    A_N    0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * first}       {edge} {vdd - vsw_input * first}       {edge + ramp} {vdd - vsw_input * a_second})
Vb     B      0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * (1 - first)} {edge} {vdd - vsw_input * (1 - first)} {edge + ramp} {vdd - vsw_input * (1 - b_second)})
Vbn    B_N    0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * first}       {edge} {vdd - vsw_input * first}       {edge + ramp} {vdd - vsw_input * b_second})
Vc     C      0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * (1 - first)} {edge} {vdd - vsw_input * (1 - first)} {edge + ramp} {vdd - vsw_input * (1 - c_second)})
Vcn    C_N    0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * first}       {edge} {vdd - vsw_input * first}       {edge + ramp} {vdd - vsw_input * c_second})
Vd     D      0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * (1 - first)} {edge} {vdd - vsw_input * (1 - first)} {edge + ramp} {vdd - vsw_input * (1 - d_second)})
Vdn    D_N    0      pwl(0 {vdd - vsw_input / 2} 20p {vdd - vsw_input / 2} 30p {vdd - vsw_input * first}       {edge} {vdd - vsw_input * first}       {edge + ramp} {vdd - vsw_input * d_second})
Vs0    S0     0      pwl(0 {vdd - (0.87 + vsw_input / 2)} 20p {vdd - (0.87 + vsw_input / 2)} 30p {vdd - (0.87 + vsw_input) + vsw_input * select0})
Vs0n   S0_N   0      pwl(0 {vdd - (0.87 + vsw_input / 2)} 20p {vdd - (0.87 + vsw_input / 2)} 30p {vdd - 0.87 - vsw_input * select0})
Vs1    S1     0      pwl(0 {vdd - (0.87 + vsw_input / 2)} 20p {vdd - (0.87 + vsw_input / 2)} 30p {vdd - (0.87 + vsw_input) + vsw_input * select1})
Vs1n   S1_N   0      pwl(0 {vdd - (0.87 + vsw_input / 2)} 20p {vdd - (0.87 + vsw_input / 2)} 30p {vdd - 0.87 - vsw_input * select1})

* The control block reads the step through .csparam, so a run can set
* it with the other parameters
.csparam max_step = {max_step}

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

* Each crossing is the first of its direction after 100 ps, when the
* state has settled through both stages
.control
save v(a) v(a_n) v(b) v(b_n) v(c) v(c_n) v(d) v(d_n) v(y) v(y_n)

let delays = vector(8)
let index  = 0
let tstep  = max_step / 5

* Each input and edge from a balanced operating point
foreach select1 0 1
  foreach select0 0 1
    foreach rising 1 0
      alterparam select0 = $select0
      alterparam select1 = $select1
      alterparam rising  = $rising
      set input = a
      if $select1 eq 0
        if $select0 eq 1
          set input = b
        end
      else
        set input = c
        if $select0 eq 1
          set input = d
        end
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
end

* Spread of the four inputs at each edge, the larger being the mismatch
let a_rise_ps   = delays[0] * 1e12
let a_fall_ps   = delays[1] * 1e12
let b_rise_ps   = delays[2] * 1e12
let b_fall_ps   = delays[3] * 1e12
let c_rise_ps   = delays[4] * 1e12
let c_fall_ps   = delays[5] * 1e12
let d_rise_ps   = delays[6] * 1e12
let d_fall_ps   = delays[7] * 1e12
let rises       = vector(4)
let falls       = vector(4)
let rises[0]    = a_rise_ps
let rises[1]    = b_rise_ps
let rises[2]    = c_rise_ps
let rises[3]    = d_rise_ps
let falls[0]    = a_fall_ps
let falls[1]    = b_fall_ps
let falls[2]    = c_fall_ps
let falls[3]    = d_fall_ps
let spread      = vector(2)
let spread[0]   = vecmax(rises) - vecmin(rises)
let spread[1]   = vecmax(falls) - vecmin(falls)
let mismatch_ps = vecmax(spread)
let max_step_ps = max_step * 1e12
echo "a_rise_ps = $&a_rise_ps"
echo "a_fall_ps = $&a_fall_ps"
echo "b_rise_ps = $&b_rise_ps"
echo "b_fall_ps = $&b_fall_ps"
echo "c_rise_ps = $&c_rise_ps"
echo "c_fall_ps = $&c_fall_ps"
echo "d_rise_ps = $&d_rise_ps"
echo "d_fall_ps = $&d_fall_ps"
echo "mismatch_ps = $&mismatch_ps"
echo "max_step_ps = $&max_step_ps"
.endc

.end
