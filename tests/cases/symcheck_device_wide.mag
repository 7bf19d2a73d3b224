magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -40 -40 40 40
<< metal1 >>
rect -30 -10 30 10
<< end >>
