# ----------------------------------------------------------------------
# latch_no_drive.tcl   latch without its drive
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1
