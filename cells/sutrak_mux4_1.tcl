# ----------------------------------------------------------------------
# sutrak_mux4_1.tcl   CML 4:1 mux tree of three 2:1 sections, unit drive
# ----------------------------------------------------------------------

# Each section is sized as sutrak_mux2_1: every device at one emitter,
# the peak-fT density of the unit tail
dict create \
    topology  mux4 \
    itail_ua  2500 \
    swing_mv  250 \
    drive     1
