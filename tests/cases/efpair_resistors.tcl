# ----------------------------------------------------------------------
# efpair_resistors.tcl   follower pair with pull-down resistors, drawn
# ----------------------------------------------------------------------

dict create \
    topology  efpair \
    itail_ua  2500 \
    swing_mv  250 \
    ef_nx     {1 1} \
    ef_sink   {resistor resistor} \
    drive     1
