# pt_latch_sizes.tcl   latch sizes read by the PT-ratio study
dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 3 clock 4} \
    drive     1
