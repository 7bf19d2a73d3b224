sutrak held steer at 27 C, 3.3 V, typical
* ----------------------------------------------------------------------
* hold_tt.sp   held steer at tt
* ----------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vcc         = 3.3
.param itail_scale = 1
.temp 27

.include dut.inc
.include bench.inc

.end
