# ----------------------------------------------------------------------
# latch_ptswing_99.tcl   PT ratio times swing of 99 mV
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  150 \
    pt        0.66 \
    drive     1
