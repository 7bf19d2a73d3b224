# ----------------------------------------------------------------------
# sutrak_efpair_1.tcl   emitter-follower pair, unit drive
# ----------------------------------------------------------------------

# Each follower carries the unit tail current from its own current sink
dict create \
    topology  efpair \
    itail_ua  2500 \
    swing_mv  250 \
    ef_nx     {1 1} \
    ef_sink   {source source} \
    drive     1
