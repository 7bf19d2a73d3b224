# ----------------------------------------------------------------------
# latch_nx_odd.tcl   latch whose nx list lacks a count
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 2 clock} \
    drive     1
