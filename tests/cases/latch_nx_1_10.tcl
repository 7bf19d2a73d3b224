# ----------------------------------------------------------------------
# latch_nx_1_10.tcl   latch with one and ten emitters, the range ends
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {track 1 tail 10} \
    drive     1
