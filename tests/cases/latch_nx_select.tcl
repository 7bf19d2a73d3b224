# ----------------------------------------------------------------------
# latch_nx_select.tcl   latch with an emitter count for the mux's select role
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {select 2} \
    drive     1
