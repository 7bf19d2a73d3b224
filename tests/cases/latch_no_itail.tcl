# ----------------------------------------------------------------------
# latch_no_itail.tcl   latch without its tail current
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    swing_mv  250 \
    pt        1 \
    drive     1
