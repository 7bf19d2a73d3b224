# ----------------------------------------------------------------------
# sutrak.tcl   synthesiser entry, run inside Magic
# ----------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc sutrak/sutrak.tcl
# with SUTRAK_STEP set to devices, mags or cell, and SUTRAK_CELLS to the
# descriptions it works on.

set sutrak_home [file dirname [file normalize [info script]]]
foreach part {rules validate draw devices template latch} {
    source [file join $sutrak_home $part.tcl]
}

namespace eval sutrak {
    variable library [dict create]
    variable build build
}

proc sutrak::read_library {} {
    variable library
    set path [file join [file dirname $::sutrak_home] cells library.tcl]
    set handle [open $path]
    set library [eval [read $handle]]
    close $handle
    return $library
}

proc sutrak::topology_of {description} {
    variable library
    set topology [dict get $description topology]
    if {$topology ni [dict get $library built]} {
        error "topology $topology is not built yet"
    }
    return $topology
}

# Validate a description; a bad one stops before anything is drawn
proc sutrak::load_description {path} {
    variable library
    variable build
    set name [file rootname [file tail $path]]
    file delete -force [file join $build mag $name.mag] [file join $build lef $name.lef]
    set description [sutrak::validate::read_description $path]
    sutrak::validate::check $name $description $library
    return $description
}

# ----------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------

proc sutrak::step_devices {paths} {
    variable library
    sutrak::template::unit $library
    foreach path $paths {
        set description [load_description $path]
        set topology [topology_of $description]
        sutrak::${topology}::devices $description $library
    }
    sutrak::devices::write_wanted
}

proc sutrak::step_mags {paths} {
    variable library
    variable build
    sutrak::template::unit $library
    foreach path $paths {
        set description [load_description $path]
        sutrak::[topology_of $description]::devices $description $library
    }
    file mkdir [file join $build mag]
    sutrak::devices::write_mags [file join $build mag]
}

proc sutrak::step_cell {path} {
    variable library
    variable build
    set name [file rootname [file tail $path]]
    set description [load_description $path]
    set topology [topology_of $description]

    magic::addpath [file join $build mag]
    set figures [sutrak::template::figures $library]
    magic::load $name
    magic::box values 0 0 0 0
    sutrak::${topology}::draw $name $description $library $figures
    sutrak::draw::write_properties
    magic::property sutrak_description $description

    file mkdir [file join $build mag] [file join $build lef]
    magic::select top cell
    set here [pwd]
    cd [file join $build mag]
    magic::save $name
    cd $here
    # Bases and rppd bodies are no gate oxide, so no pin carries antenna
    # areas. Magic would otherwise give every pin the same false gate area.
    magic::lef nocheck {*}[sutrak::draw::port_names]
    magic::lef write [file join $build lef $name.lef]
    sutrak::template::write_site [file join $build lef [dict get $library site].lef] $figures
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc sutrak::main {} {
    variable library
    read_library
    sutrak::rules::load [dict get $library kit]
    set step [expr {[info exists ::env(SUTRAK_STEP)] ? $::env(SUTRAK_STEP) : ""}]
    set paths [expr {[info exists ::env(SUTRAK_CELLS)] ? $::env(SUTRAK_CELLS) : ""}]
    switch -- $step {
        devices { step_devices $paths }
        mags    { step_mags $paths }
        cell    {
            foreach path $paths {
                step_cell $path
            }
        }
        default { error "SUTRAK_STEP must be devices, mags or cell, not '$step'" }
    }
}

if {[catch {sutrak::main} message]} {
    puts stderr "sutrak: $message"
    if {![string match "description *" $message]} {
        puts stderr $::errorInfo
    }
    exit 1
}
quit -noprompt
