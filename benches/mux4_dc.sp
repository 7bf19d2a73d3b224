* mux4_dc.sp   swing and Vce of sutrak_mux4_1
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Mux, supplies and bias
* ----------------------------------------------------------------------

Xdut   A      A_N    B      B_N    C      C_N    D      D_N    S0     S0_N   S1     S1_N
+      Y      Y_N    VBIAS  VCC    VEE    sutrak_mux4_1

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

* A state is 1 for its input or select high
.param a_state  = 1
.param b_state  = 1
.param c_state  = 1
.param d_state  = 1
.param s0_state = 1
.param s1_state = 1

Va     A      0      {vdd - vsw_input * (1 - a_state)}
Van    A_N    0      {vdd - vsw_input * a_state}
Vb     B      0      {vdd - vsw_input * (1 - b_state)}
Vbn    B_N    0      {vdd - vsw_input * b_state}
Vc     C      0      {vdd - vsw_input * (1 - c_state)}
Vcn    C_N    0      {vdd - vsw_input * c_state}
Vd     D      0      {vdd - vsw_input * (1 - d_state)}
Vdn    D_N    0      {vdd - vsw_input * d_state}
Vs0    S0     0      {vdd - (0.87 + vsw_input) + vsw_input * s0_state}
Vs0n   S0_N   0      {vdd - 0.87 - vsw_input * s0_state}
Vs1    S1     0      {vdd - (0.87 + vsw_input) + vsw_input * s1_state}
Vs1n   S1_N   0      {vdd - 0.87 - vsw_input * s1_state}

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

* One of the 64 operating points at slow, 125 C and 3.465 V failed
* (timestep too small) without a 1 TOhm shunt from every node to ground,
* which carries at most 3.5 pA. The latch benches carry the same shunt.
.option rshunt=1e12

.csparam vsw = {vsw_sutrak_mux4_1}

.control
save v(y) v(y_n) v(vbias)
+    v(xdut.y0) v(xdut.y0_n) v(xdut.y1) v(xdut.y1_n)
+    v(xdut.apair0) v(xdut.bpair0) v(xdut.tail0) v(xdut.emit0)
+    v(xdut.apair1) v(xdut.bpair1) v(xdut.tail1) v(xdut.emit1)
+    v(xdut.apair2) v(xdut.bpair2) v(xdut.tail2) v(xdut.emit2)
+    @q.xdut.xqa0.qnpn13g2[ic]    @q.xdut.xqan0.qnpn13g2[ic]   @q.xdut.xqb0.qnpn13g2[ic]
+    @q.xdut.xqbn0.qnpn13g2[ic]   @q.xdut.xqsn0.qnpn13g2[ic]   @q.xdut.xqs0.qnpn13g2[ic]
+    @q.xdut.xqtail0.qnpn13g2[ic]
+    @q.xdut.xqa1.qnpn13g2[ic]    @q.xdut.xqan1.qnpn13g2[ic]   @q.xdut.xqb1.qnpn13g2[ic]
+    @q.xdut.xqbn1.qnpn13g2[ic]   @q.xdut.xqsn1.qnpn13g2[ic]   @q.xdut.xqs1.qnpn13g2[ic]
+    @q.xdut.xqtail1.qnpn13g2[ic]
+    @q.xdut.xqa2.qnpn13g2[ic]    @q.xdut.xqan2.qnpn13g2[ic]   @q.xdut.xqb2.qnpn13g2[ic]
+    @q.xdut.xqbn2.qnpn13g2[ic]   @q.xdut.xqsn2.qnpn13g2[ic]   @q.xdut.xqs2.qnpn13g2[ic]
+    @q.xdut.xqtail2.qnpn13g2[ic]

* Every entry of a vector is set before it is read, since vector(N)
* holds 0 to N - 1
let swing   = 10
let vce_max = -10
let peaks   = vector(22)
let pair    = vector(2)
let tail    = vector(3)
set taken   = 0

* Swing and Vce in all 64 states, each its own operating point
foreach s1state 1 0
 foreach s0state 1 0
  foreach dstate 1 0
   foreach cstate 1 0
    foreach bstate 1 0
     foreach astate 1 0
      alterparam a_state  = $astate
      alterparam b_state  = $bstate
      alterparam c_state  = $cstate
      alterparam d_state  = $dstate
      alterparam s0_state = $s0state
      alterparam s1_state = $s1state
      reset
      op

      * The swing is signed by the selected input, so a mux that passes
      * the wrong input or inverts reads negative and fails the row.
      let chosen  = $s1state * ($s0state * $dstate + (1 - $s0state) * $cstate) + (1 - $s1state) * ($s0state * $bstate + (1 - $s0state) * $astate)
      let pair[0] = swing
      let pair[1] = (v(y) - v(y_n)) * (2 * chosen - 1)
      let swing   = vecmin(pair)

      * Output stage's tail and its bias in the first state, for the
      * measured table
      if $taken eq 0
        let tail[0] = @q.xdut.xqtail1.qnpn13g2[ic]
        let tail[1] = v(vbias)
        let tail[2] = v(vbias) - v(xdut.emit1)
        set taken = 1
      end

      * Collector and emitter of each device, in the order of the schematic.
      * A device carrying 1 uA or less is pushed 10 V down, out of the count.

      * A and B stage
      let peaks[0]  = (v(xdut.y0_n)   - v(xdut.apair0)) - 10 * (abs(@q.xdut.xqa0.qnpn13g2[ic])    le 1e-6)
      let peaks[1]  = (v(xdut.y0)     - v(xdut.apair0)) - 10 * (abs(@q.xdut.xqan0.qnpn13g2[ic])   le 1e-6)
      let peaks[2]  = (v(xdut.y0_n)   - v(xdut.bpair0)) - 10 * (abs(@q.xdut.xqb0.qnpn13g2[ic])    le 1e-6)
      let peaks[3]  = (v(xdut.y0)     - v(xdut.bpair0)) - 10 * (abs(@q.xdut.xqbn0.qnpn13g2[ic])   le 1e-6)
      let peaks[4]  = (v(xdut.apair0) - v(xdut.tail0) ) - 10 * (abs(@q.xdut.xqsn0.qnpn13g2[ic])   le 1e-6)
      let peaks[5]  = (v(xdut.bpair0) - v(xdut.tail0) ) - 10 * (abs(@q.xdut.xqs0.qnpn13g2[ic])    le 1e-6)
      let peaks[6]  = (v(xdut.tail0)  - v(xdut.emit0) ) - 10 * (abs(@q.xdut.xqtail0.qnpn13g2[ic]) le 1e-6)

      * Second stage
      let peaks[7]  = (v(y)           - v(xdut.apair1)) - 10 * (abs(@q.xdut.xqa1.qnpn13g2[ic])    le 1e-6)
      let peaks[8]  = (v(y_n)         - v(xdut.apair1)) - 10 * (abs(@q.xdut.xqan1.qnpn13g2[ic])   le 1e-6)
      let peaks[9]  = (v(y)           - v(xdut.bpair1)) - 10 * (abs(@q.xdut.xqb1.qnpn13g2[ic])    le 1e-6)
      let peaks[10] = (v(y_n)         - v(xdut.bpair1)) - 10 * (abs(@q.xdut.xqbn1.qnpn13g2[ic])   le 1e-6)
      let peaks[11] = (v(xdut.apair1) - v(xdut.tail1) ) - 10 * (abs(@q.xdut.xqsn1.qnpn13g2[ic])   le 1e-6)
      let peaks[12] = (v(xdut.bpair1) - v(xdut.tail1) ) - 10 * (abs(@q.xdut.xqs1.qnpn13g2[ic])    le 1e-6)
      let peaks[13] = (v(xdut.tail1)  - v(xdut.emit1) ) - 10 * (abs(@q.xdut.xqtail1.qnpn13g2[ic]) le 1e-6)

      * C and D stage
      let peaks[14] = (v(xdut.y1_n)   - v(xdut.apair2)) - 10 * (abs(@q.xdut.xqa2.qnpn13g2[ic])    le 1e-6)
      let peaks[15] = (v(xdut.y1)     - v(xdut.apair2)) - 10 * (abs(@q.xdut.xqan2.qnpn13g2[ic])   le 1e-6)
      let peaks[16] = (v(xdut.y1_n)   - v(xdut.bpair2)) - 10 * (abs(@q.xdut.xqb2.qnpn13g2[ic])    le 1e-6)
      let peaks[17] = (v(xdut.y1)     - v(xdut.bpair2)) - 10 * (abs(@q.xdut.xqbn2.qnpn13g2[ic])   le 1e-6)
      let peaks[18] = (v(xdut.apair2) - v(xdut.tail2) ) - 10 * (abs(@q.xdut.xqsn2.qnpn13g2[ic])   le 1e-6)
      let peaks[19] = (v(xdut.bpair2) - v(xdut.tail2) ) - 10 * (abs(@q.xdut.xqs2.qnpn13g2[ic])    le 1e-6)
      let peaks[20] = (v(xdut.tail2)  - v(xdut.emit2) ) - 10 * (abs(@q.xdut.xqtail2.qnpn13g2[ic]) le 1e-6)

      let peaks[21] = vce_max
      let vce_max   = vecmax(peaks)

      destroy all
     end
    end
   end
  end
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
