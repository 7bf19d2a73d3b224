magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -20 384 20
<< labels >>
rlabel metal1 0 -20 384 20 0 VEE
<< properties >>
string FIXED_BBOX 0 0 384 800
string sutrak_section_0 name test left 0 width 1.92 axis 0.96 map {}
<< end >>
