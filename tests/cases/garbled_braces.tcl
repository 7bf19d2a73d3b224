# ----------------------------------------------------------------------
# garbled_braces.tcl   latch description with unbalanced braces
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  {2500 \
    swing_mv  250 \
    pt        1 \
    drive     1
