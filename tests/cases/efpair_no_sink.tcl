# ----------------------------------------------------------------------
# efpair_no_sink.tcl   follower pair without its sink kinds
# ----------------------------------------------------------------------

dict create \
    topology  efpair \
    itail_ua  2500 \
    swing_mv  250 \
    ef_nx     {1 1} \
    drive     1
