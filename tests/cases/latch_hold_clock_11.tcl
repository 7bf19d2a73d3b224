# ----------------------------------------------------------------------
# latch_hold_clock_11.tcl   latch whose latching-side clock device has eleven emitters
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 2 clock 1 hold_clock 11} \
    drive     1
