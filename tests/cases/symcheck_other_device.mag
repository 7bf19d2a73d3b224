magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -20 480 20
rect 60 290 100 310
rect 380 290 420 310
<< labels >>
rlabel metal1 0 -20 480 20 0 VEE
rlabel metal1 60 290 100 310 0 E
rlabel metal1 380 290 420 310 0 E_N
use symcheck_device  symcheck_device_0
timestamp 0
transform 1 0 120 0 1 300
box -40 -40 40 40
use symcheck_device_wide  symcheck_device_wide_0
timestamp 0
transform -1 0 360 0 1 300
box -40 -40 40 40
use symcheck_device  symcheck_device_2
timestamp 0
transform 1 0 240 0 1 500
box -40 -40 40 40
<< properties >>
string FIXED_BBOX 0 0 480 800
string sutrak_section_0 name test left 0 width 2.4 axis 1.2 map {E E_N E_N E}
<< end >>
