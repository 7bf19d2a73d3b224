# ----------------------------------------------------------------------
# latch_pt_half.tcl   pretracking latch with built devices
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        0.5 \
    drive     1
