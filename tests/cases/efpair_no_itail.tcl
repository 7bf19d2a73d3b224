# ----------------------------------------------------------------------
# efpair_no_itail.tcl   follower pair without a unit current
# ----------------------------------------------------------------------

dict create \
    topology  efpair \
    swing_mv  250 \
    ef_nx     {1 1} \
    ef_sink   {source source} \
    drive     1
