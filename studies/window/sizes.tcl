# ----------------------------------------------------------------------
# sizes.tcl   rppd width and length from the synthesiser's sizing
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root sutrak rules.tcl]
source [file join $root sutrak devices.tcl]
set library [source [file join $root cells library.tcl]]
sutrak::rules::load [dict get $library kit]

# One line per resistance asked: ohms, width and length in um, drawn ohms
foreach ohms $argv {
    if {![string is double -strict $ohms] || $ohms <= 0} {
        error "sizes.tcl: '$ohms' is not a resistance"
    }
    lassign [sutrak::devices::rppd_size $ohms] width length
    puts [format "%s %.3f %.3f %.3f" $ohms $width $length [sutrak::devices::rppd_ohms $width $length]]
}
