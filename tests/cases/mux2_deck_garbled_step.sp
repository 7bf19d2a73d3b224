* mux2_deck_garbled_step.sp   delay deck with a step that is not a number
.param select    = 0
.param rising    = 1
.param max_step  = 0.5ps
.param ramp      = {6p / 0.6}
.end
