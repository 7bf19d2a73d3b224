# ----------------------------------------------------------------------
# sutrak_ptlatch_1.tcl   pretracking CML latch, unit drive
# ----------------------------------------------------------------------

# Swing, PT ratio and the latching and clock pairs from the hold and
# toggle window study, until the PT-ratio study chooses them
dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  350 \
    pt        0.7 \
    nx        {hold 2 clock 1 hold_clock 3} \
    drive     1
