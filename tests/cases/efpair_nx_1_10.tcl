# ----------------------------------------------------------------------
# efpair_nx_1_10.tcl   follower pair at both Nx limits and both sinks, drawn
# ----------------------------------------------------------------------

dict create \
    topology  efpair \
    itail_ua  2500 \
    swing_mv  250 \
    ef_nx     {1 10} \
    ef_sink   {source resistor} \
    drive     1
