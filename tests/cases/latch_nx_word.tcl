# ----------------------------------------------------------------------
# latch_nx_word.tcl   latch with an emitter count given as a word
# ----------------------------------------------------------------------

dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold two} \
    drive     1
