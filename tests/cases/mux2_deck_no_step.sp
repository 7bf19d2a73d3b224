* mux2_deck_no_step.sp   delay deck without its step parameter
.param select    = 0
.param rising    = 1
.param ramp      = {6p / 0.6}
.end
