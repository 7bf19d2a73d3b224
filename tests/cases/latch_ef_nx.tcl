# ----------------------------------------------------------------------
# latch_ef_nx.tcl   latch with follower entries
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    ef_nx     {1 1} \
    ef_sink   {source source} \
    drive     1
