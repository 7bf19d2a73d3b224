* fill_dc.sp   rail and bias leakage of the fill cells
* ----------------------------------------------------------------------

* Every fill cell between the supplies, VBIAS at a unit tail's bias
Xfill1 VBIAS VCC VEE sutrak_fill_1
Xfill2 VBIAS VCC VEE sutrak_fill_2
Xfill4 VBIAS VCC VEE sutrak_fill_4
Xfill8 VBIAS VCC VEE sutrak_fill_8
Vcc    VCC   0 {vdd}
Vee    VEE   0 0
Vbias  VBIAS 0 1.4

.control
op
let icc = abs(i(vcc)) * 1e9
let ibias = abs(i(vbias)) * 1e9
echo "icc_na = $&icc"
echo "ibias_na = $&ibias"
.endc
.end
