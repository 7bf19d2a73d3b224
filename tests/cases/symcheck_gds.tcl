# ----------------------------------------------------------------------
# symcheck_gds.tcl   Magic's GDS of two symcheck cases
# ----------------------------------------------------------------------

if {[catch {
    magic::addpath [file dirname [file normalize [info script]]]
    foreach cell {symcheck_clean symcheck_device} {
        magic::load $cell
        magic::select top cell
        magic::gds write $cell.gds
    }
} message]} {
    puts stderr "symcheck_gds: $message"
    exit 1
}
quit -noprompt
