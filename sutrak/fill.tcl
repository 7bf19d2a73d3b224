# ----------------------------------------------------------------------
# fill.tcl   fill cells: rails, taps and the VBIAS track
# ----------------------------------------------------------------------

namespace eval sutrak::fill {}

proc sutrak::fill::devices {description library} {
    return [dict create]
}

# One one-site section per site of the drive suffix, because a section
# must be an odd number of sites wide
proc sutrak::fill::draw {name description library figures} {
    set site [sutrak::rules::get site_width]
    set sites [dict get $description drive]
    set width [expr {$sites * $site}]
    for {set index 0} {$index < $sites} {incr index} {
        sutrak::draw::section fill [expr {$index * $site}] $site {}
    }
    sutrak::template::frame $figures $width
    magic::property LEFclass "CORE SPACER"
    return $width
}
