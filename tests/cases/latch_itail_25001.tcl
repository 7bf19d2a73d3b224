# ----------------------------------------------------------------------
# latch_itail_25001.tcl   latch tail current just above range
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  25001 \
    swing_mv  250 \
    pt        1 \
    drive     1
