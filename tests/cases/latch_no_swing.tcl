# ----------------------------------------------------------------------
# latch_no_swing.tcl   latch without its swing
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    pt        1 \
    drive     1
