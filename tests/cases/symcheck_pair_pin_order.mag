magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -20 960 20
<< metal2 >>
rect 124 100 164 700
rect 316 100 356 700
rect 604 100 644 700
rect 796 100 836 700
<< via2 >>
rect 124 380 164 420
rect 316 480 356 520
rect 604 480 644 520
rect 796 380 836 420
<< metal3 >>
rect 124 380 836 420
rect 316 480 644 520
<< labels >>
rlabel metal1 0 -20 960 20 0 VEE
rlabel metal2 316 100 356 700 0 P
rlabel metal2 124 100 164 700 0 P_N
rlabel metal2 796 100 836 700 0 P_N
rlabel metal2 604 100 644 700 0 P
<< properties >>
string FIXED_BBOX 0 0 960 800
string sutrak_section_0 name test left 0 width 2.4 axis 1.2 map {P P_N P_N P}
string sutrak_section_1 name test left 2.4 width 2.4 axis 3.6 map {P P_N P_N P}
string sutrak_crossing_0 0.62 1.9 2.4 2.6 {P P_N} {metal3 via2}
string sutrak_crossing_1 2.4 1.9 4.18 2.6 {P P_N} {metal3 via2}
<< end >>
