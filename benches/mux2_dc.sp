* mux2_dc.sp   swing and Vce of sutrak_mux2_1
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Mux, supplies and bias
* ----------------------------------------------------------------------

Xdut   A      A_N    B      B_N    S      S_N    Y      Y_N    VBIAS  VCC    VEE    sutrak_mux2_1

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

* A state is 1 for A, B or S high
.param a_state = 1
.param b_state = 1
.param s_state = 1

Va     A      0      {vdd - vsw_input * (1 - a_state)}
Van    A_N    0      {vdd - vsw_input * a_state}
Vb     B      0      {vdd - vsw_input * (1 - b_state)}
Vbn    B_N    0      {vdd - vsw_input * b_state}
Vs     S      0      {vdd - (0.87 + vsw_input) + vsw_input * s_state}
Vsn    S_N    0      {vdd - 0.87 - vsw_input * s_state}

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

.csparam vsw = {vsw_sutrak_mux2_1}

.control
save v(y) v(y_n) v(vbias)
+    v(xdut.apair) v(xdut.bpair) v(xdut.tail) v(xdut.emit)
+    @q.xdut.xqa.qnpn13g2[ic]    @q.xdut.xqan.qnpn13g2[ic]
+    @q.xdut.xqb.qnpn13g2[ic]    @q.xdut.xqbn.qnpn13g2[ic]
+    @q.xdut.xqsn.qnpn13g2[ic]   @q.xdut.xqs.qnpn13g2[ic]
+    @q.xdut.xqtail.qnpn13g2[ic]

* Every entry of a vector is set before it is read, since vector(N)
* holds 0 to N - 1
let swing   = 10
let vce_max = -10
let peaks   = vector(8)
let pair    = vector(2)
let tail    = vector(3)

* Swing and Vce in every input state, each its own operating point
foreach select 1 0
  foreach bstate 1 0
    foreach astate 1 0
      alterparam a_state = $astate
      alterparam b_state = $bstate
      alterparam s_state = $select
      reset
      op

      * The swing is signed by the selected input, so a mux that passes
      * the wrong input or inverts reads negative and fails the row.
      let chosen  = $astate
      if $select eq 1
        let chosen = $bstate
      end
      let pair[0] = swing
      let pair[1] = (v(y) - v(y_n)) * (2 * chosen - 1)
      let swing   = vecmin(pair)

      * Tail and its bias, for the measured table
      if $select eq 1
        if $bstate eq 1
          if $astate eq 1
            let tail[0] = @q.xdut.xqtail.qnpn13g2[ic]
            let tail[1] = v(vbias)
            let tail[2] = v(vbias) - v(xdut.emit)
          end
        end
      end

      * Collector and emitter of each device, in the order of the schematic.
      * A device carrying 1 uA or less is pushed 10 V down, out of the count.
      let peaks[0] = (v(y_n)        - v(xdut.apair)) - 10 * (abs(@q.xdut.xqa.qnpn13g2[ic])     le 1e-6)
      let peaks[1] = (v(y)          - v(xdut.apair)) - 10 * (abs(@q.xdut.xqan.qnpn13g2[ic])    le 1e-6)
      let peaks[2] = (v(y_n)        - v(xdut.bpair)) - 10 * (abs(@q.xdut.xqb.qnpn13g2[ic])     le 1e-6)
      let peaks[3] = (v(y)          - v(xdut.bpair)) - 10 * (abs(@q.xdut.xqbn.qnpn13g2[ic])    le 1e-6)
      let peaks[4] = (v(xdut.apair) - v(xdut.tail) ) - 10 * (abs(@q.xdut.xqsn.qnpn13g2[ic])    le 1e-6)
      let peaks[5] = (v(xdut.bpair) - v(xdut.tail) ) - 10 * (abs(@q.xdut.xqs.qnpn13g2[ic])     le 1e-6)
      let peaks[6] = (v(xdut.tail)  - v(xdut.emit) ) - 10 * (abs(@q.xdut.xqtail.qnpn13g2[ic])  le 1e-6)
      let peaks[7] = vce_max
      let vce_max  = vecmax(peaks)

      destroy all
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
