# ----------------------------------------------------------------------
# latch_ptswing_100.tcl   PT ratio times swing of 100 mV
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        0.4 \
    drive     1
