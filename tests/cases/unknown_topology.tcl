# ----------------------------------------------------------------------
# unknown_topology.tcl   description of a topology not listed
# ----------------------------------------------------------------------

dict create \
    topology  flipflop \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    drive     1
