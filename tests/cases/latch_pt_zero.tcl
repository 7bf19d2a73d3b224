# ----------------------------------------------------------------------
# latch_pt_zero.tcl   latch with a PT ratio of zero
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        0 \
    drive     1
