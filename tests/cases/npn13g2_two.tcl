# ----------------------------------------------------------------------
# npn13g2_two.tcl   Magic's own npn13g2 with two emitters
# ----------------------------------------------------------------------

if {[catch {
    magic::load npn13g2_two
    magic::box values 0 0 0 0
    magic::gencell sg13g2::npn13g2 device nx 2
    magic::select top cell
    magic::gds write npn13g2_two.gds
} message]} {
    puts stderr "npn13g2_two: $message"
    exit 1
}
quit -noprompt
