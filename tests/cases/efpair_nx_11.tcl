# ----------------------------------------------------------------------
# efpair_nx_11.tcl   follower pair with an Nx of eleven
# ----------------------------------------------------------------------

dict create \
    topology  efpair \
    itail_ua  2500 \
    swing_mv  250 \
    ef_nx     {1 11} \
    ef_sink   {source source} \
    drive     1
