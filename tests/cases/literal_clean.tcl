# ----------------------------------------------------------------------
# literal_clean.tcl   allowed literals and names with digits
# ----------------------------------------------------------------------

# Magic 8.3 and tcllib json 1.3.6
set layers {metal1 metal2 via1 npn13G2 sg13g2 M1_b Mn_a Nx1 pin_C}
set half [expr {$width / 2.0 + $offset * 1.0 - 0.0}]
set microns [expr {$metres * 1e6 + $millimetres * 1e3}]
set metres [expr {$microns * 1e-6 + $millimetres * 1e-3}]
set first [lindex $list 0]
set next [expr {$index + 1 - 2 * $step}]
set name [format "npn13G2_nx%d %.4f %5.2f" $nx $half $next]
regexp {PITCH\s+([0-9.]+)} $text -> pitch
set done 1 ;# leaves 0.18 in a trailing comment
