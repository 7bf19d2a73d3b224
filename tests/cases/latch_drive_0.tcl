# ----------------------------------------------------------------------
# latch_drive_0.tcl   latch with drive zero
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    drive     0
