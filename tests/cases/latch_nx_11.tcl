# ----------------------------------------------------------------------
# latch_nx_11.tcl   latch with a clock pair of eleven emitters
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {clock 11} \
    drive     1
