# ----------------------------------------------------------------------
# sutrak_latch_1.tcl   conventional CML latch, unit drive
# ----------------------------------------------------------------------

# Latching pair from the hold and toggle window study. The clock device
# under the latching pair has two emitters, with which the divider pair
# divides at slow from every start phase of a clock at the stated levels
# (cells datasheet, Section 4).
dict create \
    topology  latch \
    itail_ua  2500 \
    swing_mv  250 \
    pt        1 \
    nx        {hold 2 clock 1 hold_clock 2} \
    drive     1
