# ----------------------------------------------------------------------
# efpair_sink_other.tcl   follower pair with an unknown sink kind
# ----------------------------------------------------------------------

dict create \
    topology  efpair \
    itail_ua  2500 \
    swing_mv  250 \
    ef_nx     {1 1} \
    ef_sink   {source current} \
    drive     1
