# ----------------------------------------------------------------------
# latch_swing_351.tcl   latch swing just above its range
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  351 \
    pt        1 \
    drive     1
