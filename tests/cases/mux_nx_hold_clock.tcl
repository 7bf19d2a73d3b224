# ----------------------------------------------------------------------
# mux_nx_hold_clock.tcl   mux given the latch's hold_clock role
# ----------------------------------------------------------------------

dict create \
    topology  mux \
    itail_ua  2500 \
    swing_mv  250 \
    nx        {hold_clock 3} \
    drive     1
