# pt_latch_unequal_clocks.tcl   latch whose clock devices differ
dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 2 clock 1 hold_clock 3} \
    drive     1
