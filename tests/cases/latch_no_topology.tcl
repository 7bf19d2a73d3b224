# ----------------------------------------------------------------------
# latch_no_topology.tcl   latch without its topology
# ----------------------------------------------------------------------

dict create \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    drive     1
