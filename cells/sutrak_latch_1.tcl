# ----------------------------------------------------------------------
# sutrak_latch_1.tcl   conventional CML latch, unit drive
# ----------------------------------------------------------------------

# Latching and clock pairs from the hold and toggle window study
dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 2 clock 1 hold_clock 3} \
    drive     1
