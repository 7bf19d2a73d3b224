# ----------------------------------------------------------------------
# latch_nx_0.tcl   latch with a latching pair of zero emitters
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 0} \
    drive     1
