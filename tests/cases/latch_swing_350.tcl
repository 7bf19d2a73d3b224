# ----------------------------------------------------------------------
# latch_swing_350.tcl   latch swing at its upper limit
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  350 \
    pt        1 \
    drive     1
