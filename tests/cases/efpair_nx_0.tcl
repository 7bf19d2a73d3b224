# ----------------------------------------------------------------------
# efpair_nx_0.tcl   follower pair with an Nx of zero
# ----------------------------------------------------------------------

dict create \
    topology  efpair \
    itail_ua  2500 \
    swing_mv  250 \
    ef_nx     {0 1} \
    ef_sink   {source source} \
    drive     1
