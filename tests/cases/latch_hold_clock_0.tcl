# ----------------------------------------------------------------------
# latch_hold_clock_0.tcl   latch whose latching-side clock device has no emitter
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 2 clock 1 hold_clock 0} \
    drive     1
