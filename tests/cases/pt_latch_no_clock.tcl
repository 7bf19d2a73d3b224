# pt_latch_no_clock.tcl   latch without a clock pair Nx
dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 3} \
    drive     1
