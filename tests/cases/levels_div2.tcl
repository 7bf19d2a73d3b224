# ----------------------------------------------------------------------
# levels_div2.tcl   divider, a topology without levels yet
# ----------------------------------------------------------------------

dict create \
    topology  div2 \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    drive     1
