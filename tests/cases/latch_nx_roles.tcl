# ----------------------------------------------------------------------
# latch_nx_roles.tcl   latch with every role given, drawn
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {track 1 hold 2 clock 1 hold_clock 3 tail 1} \
    drive     1
