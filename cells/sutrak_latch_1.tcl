# ----------------------------------------------------------------------
# sutrak_latch_1.tcl   conventional CML latch, unit drive
# ----------------------------------------------------------------------

# Latching and clock pairs from the hold and toggle window study
dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 3 clock 4} \
    drive     1
