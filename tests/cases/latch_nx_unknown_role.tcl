# ----------------------------------------------------------------------
# latch_nx_unknown_role.tcl   latch with an emitter count for no known role
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {gain 2} \
    drive     1
