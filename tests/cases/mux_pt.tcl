# ----------------------------------------------------------------------
# mux_pt.tcl   mux with a PT ratio, which only latches take
# ----------------------------------------------------------------------

dict create \
    topology  mux \
    itail_ua  2500 \
    swing_mv  250 \
    pt        0.7 \
    drive     1
