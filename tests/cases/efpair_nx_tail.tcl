# ----------------------------------------------------------------------
# efpair_nx_tail.tcl   follower pair with an emitter count for a tail role
# ----------------------------------------------------------------------

dict create \
    topology  efpair \
    itail_ua  2500 \
    swing_mv  250 \
    nx        {tail 2} \
    ef_nx     {1 1} \
    ef_sink   {source source} \
    drive     1
