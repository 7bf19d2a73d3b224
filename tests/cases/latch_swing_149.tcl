# ----------------------------------------------------------------------
# latch_swing_149.tcl   latch swing just below its range
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  149 \
    pt        1 \
    drive     1
