# ----------------------------------------------------------------------
# latch_unknown_key.tcl   latch with a key the validator lacks
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    colour    blue \
    drive     1
