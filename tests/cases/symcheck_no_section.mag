magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< metal1 >>
rect 0 -20 480 20
rect 124 380 200 420
rect 280 380 356 420
rect 20 700 160 740
rect 220 700 460 740
rect 20 540 260 580
rect 320 540 460 580
rect 220 580 260 700
<< via1 >>
rect 124 380 164 420
rect 316 380 356 420
rect 320 540 360 580
rect 120 700 160 740
<< metal2 >>
rect 28 100 68 420
rect 124 100 164 420
rect 220 100 260 300
rect 316 100 356 420
rect 412 100 452 420
rect 220 540 360 580
rect 220 580 260 740
rect 120 700 260 740
<< labels >>
rlabel metal1 0 -20 480 20 0 VEE
rlabel metal2 124 100 164 420 0 A
rlabel metal2 316 100 356 420 0 A_N
rlabel metal2 28 100 68 420 0 B
rlabel metal2 412 100 452 420 0 B_N
rlabel metal2 220 100 260 300 0 CLK
rlabel metal1 20 700 60 740 0 Y
rlabel metal1 420 700 460 740 0 Z
<< properties >>
string FIXED_BBOX 0 0 480 800
string sutrak_crossing_0 0.5 2.5 1.9 3.9 {Y Z}
string sutrak_crossing_1 0.5 0.75 0.9 1.25 {A A_N}
<< end >>
