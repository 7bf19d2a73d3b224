# ----------------------------------------------------------------------
# literal_planted.tcl   one rule value written into the code
# ----------------------------------------------------------------------

set pitch [sutrak::rules::get site_width]
set space 0.18
set width [expr {$pitch - 2.0 * $space}]
