# ----------------------------------------------------------------------
# sutrak_ptlatch_1.tcl   pretracking CML latch, unit drive
# ----------------------------------------------------------------------

# PT ratio held at 0.5 until the PT-ratio study chooses it
dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        0.5 \
    drive     1
