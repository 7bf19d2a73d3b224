# ----------------------------------------------------------------------
# mux_nx_hold.tcl   mux with an emitter count for the latch's hold role
# ----------------------------------------------------------------------

dict create \
    topology  mux \
    itail_ua  2500 \
    swing_mv  250 \
    nx        {hold 3} \
    drive     1
