# ----------------------------------------------------------------------
# latch_nx_twice.tcl   latch whose nx names the latching pair twice
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 2 clock 3 hold 4} \
    drive     1
