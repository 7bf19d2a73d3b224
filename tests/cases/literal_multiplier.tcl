# ----------------------------------------------------------------------
# literal_multiplier.tcl   a bare multiplier of three
# ----------------------------------------------------------------------

set pitch [sutrak::rules::get site_width]
set width [expr {$pitch * 3}]
