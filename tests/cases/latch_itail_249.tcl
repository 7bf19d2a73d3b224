# ----------------------------------------------------------------------
# latch_itail_249.tcl   latch tail current just below range
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  249 \
    swing_mv  250 \
    pt        1 \
    drive     1
