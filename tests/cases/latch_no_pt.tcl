# ----------------------------------------------------------------------
# latch_no_pt.tcl   latch without its PT ratio
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    drive     1
