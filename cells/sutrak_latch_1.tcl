# ----------------------------------------------------------------------
# sutrak_latch_1.tcl   conventional CML latch, unit drive
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    drive     1
