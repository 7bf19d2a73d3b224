# ----------------------------------------------------------------------
# mux_nx_roles.tcl   mux with every role given and unequal, drawn
# ----------------------------------------------------------------------

dict create \
    topology  mux \
    itail_ua  2500 \
    swing_mv  250 \
    nx        {data 2 select 3 tail 1} \
    drive     1
