# ----------------------------------------------------------------------
# fill.tcl   fill cells: rails, taps and the VBIAS track
# ----------------------------------------------------------------------

namespace eval sutrak::fill {}

proc sutrak::fill::devices {description library} {
    return [dict create]
}

# One section, as many sites wide as the drive suffix
proc sutrak::fill::draw {name description library figures} {
    set width [expr {[dict get $description drive] * [sutrak::rules::get site_width]}]
    sutrak::draw::section fill 0 $width {}
    sutrak::template::frame $figures $width
    magic::property LEFclass "CORE SPACER"
    return $width
}
