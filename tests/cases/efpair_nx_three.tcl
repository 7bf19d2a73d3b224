# ----------------------------------------------------------------------
# efpair_nx_three.tcl   follower pair with three Nx entries
# ----------------------------------------------------------------------

dict create \
    topology  efpair \
    itail_ua  2500 \
    swing_mv  250 \
    ef_nx     {1 1 1} \
    ef_sink   {source source} \
    drive     1
