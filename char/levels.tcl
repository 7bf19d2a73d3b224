# ----------------------------------------------------------------------
# levels.tcl   signoff levels and swing parameters from the descriptions
# ----------------------------------------------------------------------
#
# tclsh char/levels.tcl signoff/levels.toml

set levels_home [file dirname [file normalize [info script]]]
source [file join $levels_home config.tcl]
source [file join [file dirname $levels_home] sutrak validate.tcl]

namespace eval char::levels {
    variable output signoff/levels.toml

    # Level of each pin by topology: an A or B input, the C-level enable,
    # an A-level output, or the follower's B-level output
    variable pins {
        latch   {D a D_N a CLK b CLK_N b Q out Q_N out}
        mux     {A a A_N a B a B_N a S b S_N b Y out Y_N out}
        mux4    {A a A_N a B a B_N a C a C_N a D a D_N a S0 b S0_N b S1 b S1_N b Y out Y_N out}
        efpair  {A a A_N a Y shifted Y_N shifted}
        driver  {A a A_N a EN c Y out Y_N out}
    }

    # Topologies whose outputs leave the chip and so never drive an input
    variable off_chip {driver}

    # Topologies without logic, held to a bench of their own
    variable no_logic {fill bias}
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

proc char::levels::read_library {path} {
    if {![file readable $path]} {
        error "levels: no library file $path"
    }
    set interpreter [interp create -safe]
    set handle [open $path]
    set code [catch {$interpreter eval [read $handle]} library]
    close $handle
    interp delete $interpreter
    if {$code != 0 || [catch {dict size $library}]} {
        error "levels: $path is not a readable Tcl dict: $library"
    }
    foreach key {b_offset_mv ef_shift_mv c_high_mv output_margin} {
        if {![dict exists $library $key] || ![string is double -strict [dict get $library $key]]} {
            error "levels: $path gives no number for $key"
        }
    }
    return $library
}

# Description of a cell, checked as the synthesiser checks it
proc char::levels::read_cell {cell path library} {
    set description [sutrak::validate::read_description $path]
    sutrak::validate::check $cell $description $library
    return $description
}

# ----------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------

proc char::levels::volts {millivolts} {
    return [format %.10g [expr {$millivolts / 1000.0}]]
}

# A level as signoff reads it, a drop below VCC or a fixed voltage
proc char::levels::below {millivolts} {
    if {$millivolts == 0} {
        return vdd
    }
    return "vdd - [volts $millivolts]"
}

proc char::levels::param_name {kind cell} {
    return ${kind}_$cell
}

# Smallest stated swing among the cells whose outputs stay on the chip,
# since any of them may drive an input
proc char::levels::input_swing {cells} {
    variable off_chip
    set least ""
    dict for {cell description} $cells {
        if {[dict get $description topology] in $off_chip} {
            continue
        }
        set swing [dict get $description swing_mv]
        if {$least eq "" || $swing < $least} {
            set least $swing
        }
    }
    if {$least eq ""} {
        error "levels: no logic cell drives an input, so the input swing is unknown"
    }
    return $least
}

# Low and high of one pin in mV below VCC, as {low high}. An output keeps
# the margin of its swing, and a PT latch's highest 0 allows the held
# swing pt x Vsw.
proc char::levels::pin_drops {kind description library input} {
    set offset [dict get $library b_offset_mv]
    set margin [dict get $library output_margin]
    set swing [dict get $description swing_mv]
    set pt [expr {[dict exists $description pt] ? [dict get $description pt] : 1}]
    set one [expr {$margin * $swing}]
    set zero [expr {(1 - $margin) * $pt * $swing}]
    switch -- $kind {
        a       { return [list $input 0] }
        b       { return [list [expr {$offset + $input}] $offset] }
        out     { return [list $zero $one] }
        shifted {
            set shift [dict get $library ef_shift_mv]
            return [list [expr {$shift + $zero}] [expr {$shift + $one}]]
        }
        default { error "levels: no pin kind $kind" }
    }
}

proc char::levels::cell_levels {cell description library input} {
    variable pins
    set topology [dict get $description topology]
    set fields {}
    dict for {pin kind} [dict get $pins $topology] {
        if {$kind eq "c"} {
            set pair [list 0 [volts [dict get $library c_high_mv]]]
        } else {
            lassign [pin_drops $kind $description $library $input] low high
            set pair [list [below $low] [below $high]]
        }
        lappend fields "$pin = \[\"[lindex $pair 0]\", \"[lindex $pair 1]\"\]"
    }
    return "{[join $fields {, }]}"
}

# ----------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------

# cells is an ordered dict of cell and description, ports a dict of cell
# and port list, fixture the [library] fixture and corners their names
proc char::levels::render {cells ports fixture corners library} {
    variable pins
    variable off_chip
    dict for {cell description} $cells {
        set topology [dict get $description topology]
        if {![dict exists $pins $topology]} {
            error "levels: $cell is a $topology, which has no levels here yet"
        }
        foreach pin [dict keys [dict get $pins $topology]] {
            if {$pin ni [dict get $ports $cell]} {
                error "levels: $cell has no port $pin"
            }
        }
    }
    set input [input_swing $cells]

    # Parameters
    set params [list "vsw_input = [volts $input]"]
    dict for {cell description} $cells {
        set swing [dict get $description swing_mv]
        lappend params "[param_name vsw $cell] = [volts $swing]"
        if {[dict exists $description pt]} {
            lappend params "[param_name pt $cell] = [format %.10g [dict get $description pt]]"
        }
        if {[dict get $description topology] in $off_chip} {
            set ohms [expr {$swing / 1000.0 / ([dict get $description itail_ua] * 1e-6)}]
            lappend params "[param_name rterm $cell] = [format %.10g $ohms]"
        }
    }

    set rule [string repeat - 70]
    set lines [list \
        "# Generated by char/levels.tcl from cells/library.tcl and the cell descriptions, not edited by hand" \
        "# $rule" "# levels.toml   logic levels and stated swings of the cells" "# $rule" "" \
        "# $rule" "# Stated swings (V), PT ratios and terminations, as deck parameters" "# $rule" ""]
    foreach corner $corners {
        lappend lines {[[corner]]} "name   = \"$corner\"" "params = {[join $params {, }]}" ""
    }

    lappend lines "# $rule" "# Levels" "# $rule"
    dict for {cell description} $cells {
        lappend lines "" {[[cell]]}
        if {[dict get $description topology] in $off_chip} {
            set term [param_name rterm $cell]
            lappend lines "name    = \"$cell\"" "levels  = [cell_levels $cell $description $library $input]" \
                "fixture = \"\"\"" {*}[split [string trim $fixture "\n"] "\n"] \
                "Rload  VCC   Y      {$term}" "Rloadn VCC   Y_N    {$term}" "\"\"\""
        } else {
            lappend lines "name   = \"$cell\"" "levels = [cell_levels $cell $description $library $input]"
        }
    }
    return "[join $lines \n]\n"
}

# ----------------------------------------------------------------------
# Project
# ----------------------------------------------------------------------

# Text of the levels file for the project under root. The cell list,
# ports and fixture come from signoff/sutrak.toml, the corners from the
# files it includes other than this one.
proc char::levels::generate {root} {
    variable output
    variable no_logic
    set settings [char::config::read_toml [file join $root signoff sutrak.toml]]
    set library [read_library [file join $root cells library.tcl]]

    set corners {}
    set includes [expr {[dict exists $settings include] ? [dict get $settings include] : {}}]
    foreach path $includes {
        if {$path eq $output} {
            continue
        }
        set included [char::config::read_toml [file join $root $path]]
        if {[dict exists $included corner]} {
            foreach corner [dict get $included corner] {
                if {[dict get $corner name] ni $corners} {
                    lappend corners [dict get $corner name]
                }
            }
        }
    }
    if {$corners eq ""} {
        error "levels: no file included by signoff/sutrak.toml names a corner"
    }

    set ports [dict create]
    foreach entry [dict get $settings cell] {
        if {[dict exists $entry ports]} {
            dict set ports [dict get $entry name] [dict get $entry ports]
        }
    }
    set cells [dict create]
    foreach cell [dict get $settings library cells] {
        set description [read_cell $cell [file join $root cells $cell.tcl] $library]
        if {[dict get $description topology] in $no_logic} {
            continue
        }
        if {![dict exists $ports $cell]} {
            error "levels: signoff/sutrak.toml gives no ports for $cell"
        }
        dict set cells $cell $description
    }
    return [render $cells $ports [dict get $settings library fixture] $corners $library]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh char/levels.tcl OUTPUT"
        exit 2
    }
    if {[catch {char::levels::generate $char::config::root} text]} {
        puts stderr $text
        exit 1
    }
    set handle [open [lindex $argv 0] w]
    puts -nonewline $handle $text
    close $handle
}
