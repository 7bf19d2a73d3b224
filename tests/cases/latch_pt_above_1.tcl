# ----------------------------------------------------------------------
# latch_pt_above_1.tcl   latch with a PT ratio above one
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1.01 \
    drive     1
