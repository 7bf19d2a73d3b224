sutrak held steer at 125 C, 3.135 V, wcs, itail_scale 0.85
* ----------------------------------------------------------------------
* hold_hot.sp   held steer at the hot point
* ----------------------------------------------------------------------

.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs

.param vcc         = 3.135
.param itail_scale = 0.85
.temp 125

.include dut.inc
.include bench.inc

.end
