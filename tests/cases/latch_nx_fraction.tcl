# ----------------------------------------------------------------------
# latch_nx_fraction.tcl   latch with a fractional emitter count
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 2.5} \
    drive     1
