# ----------------------------------------------------------------------
# latch_swing_150.tcl   latch swing at its lower limit
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  150 \
    pt        1 \
    drive     1
