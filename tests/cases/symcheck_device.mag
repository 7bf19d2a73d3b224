magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< pwell >>
rect -40 -40 40 40
<< metal1 >>
rect -20 -10 20 10
<< end >>
