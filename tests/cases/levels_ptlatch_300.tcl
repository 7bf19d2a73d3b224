# ----------------------------------------------------------------------
# levels_ptlatch_300.tcl   PT latch re-chosen at a 300 mV swing
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  300 \
    pt        0.7 \
    nx        {hold 3 clock 4} \
    drive     1
