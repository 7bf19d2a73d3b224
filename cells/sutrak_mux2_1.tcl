# ----------------------------------------------------------------------
# sutrak_mux2_1.tcl   CML 2:1 mux, unit drive
# ----------------------------------------------------------------------

# Every device at one emitter, the peak-fT density of the unit tail
dict create \
    topology  mux \
    itail_ua  2500 \
    swing_mv  250 \
    drive     1
