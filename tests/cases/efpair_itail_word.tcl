# ----------------------------------------------------------------------
# efpair_itail_word.tcl   follower pair with a unit current in words
# ----------------------------------------------------------------------

dict create \
    topology  efpair \
    itail_ua  unit \
    swing_mv  250 \
    ef_nx     {1 1} \
    ef_sink   {source source} \
    drive     1
