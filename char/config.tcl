# ----------------------------------------------------------------------
# config.tcl   corners, fixture and levels from the signoff files
# ----------------------------------------------------------------------

package require json

namespace eval char::config {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# TOML through Python's reader, since tcllib has none
proc char::config::read_toml {path} {
    if {![file readable $path]} {
        error "config: no file $path"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $script $path} text]} {
        error "config: $path is not readable TOML: $text"
    }
    return [json::json2dict $text]
}

# The project's file and every file it includes, as one configuration.
# Entries of the same name merge, as signoff merges them, and a key set
# twice is refused.
proc char::config::load {} {
    variable root
    variable settings
    set settings [read_toml [file join $root signoff sutrak.toml]]
    set includes [expr {[dict exists $settings include] ? [dict get $settings include] : {}}]
    dict unset settings include
    foreach path $includes {
        set settings [merge $settings [read_toml [file join $root $path]] $path]
    }
    foreach key {corner cell} {
        if {![dict exists $settings $key]} {
            error "config: the signoff files have no $key"
        }
    }
}

proc char::config::merge {settings added path} {
    set listed {corner cell bench spec fault rebuilt goal}
    dict for {key value} $added {
        if {$key eq "include"} {
            error "config: $path includes another file, which is not read here"
        }
        if {$key ni $listed} {
            if {[dict exists $settings $key]} {
                error "config: $path sets $key again"
            }
            dict set settings $key $value
            continue
        }
        set entries [expr {[dict exists $settings $key] ? [dict get $settings $key] : {}}]
        foreach entry $value {
            set name [dict get $entry name]
            set index [lsearch -exact [lmap old $entries {dict get $old name}] $name]
            if {$index < 0} {
                lappend entries $entry
                continue
            }
            set old [lindex $entries $index]
            dict for {field content} $entry {
                if {$field eq "name"} {
                    continue
                }
                if {$field eq "params" && [dict exists $old params]} {
                    dict for {param number} $content {
                        if {[dict exists $old params $param]} {
                            error "config: $path sets param $param of $key $name again"
                        }
                        dict set old params $param $number
                    }
                } elseif {[dict exists $old $field]} {
                    error "config: $path sets $field of $key $name again"
                } else {
                    dict set old $field $content
                }
            }
            lset entries $index $old
        }
        dict set settings $key $entries
    }
    return $settings
}

# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

proc char::config::corners {} {
    variable settings
    set names {}
    foreach corner [dict get $settings corner] {
        lappend names [dict get $corner name]
    }
    return $names
}

proc char::config::corner {name} {
    variable settings
    foreach corner [dict get $settings corner] {
        if {[dict get $corner name] ne $name} {
            continue
        }
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "config: corner $name has no $key"
            }
        }
        foreach key {hbt res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key typ
            }
        }
        if {![dict exists $corner params]} {
            dict set corner params {}
        }
        return $corner
    }
    error "config: no corner $name"
}

# Model library sections of a corner, as signoff names them
proc char::config::model_lines {name} {
    set corner [corner $name]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    set lines {}
    foreach {file section} [list \
        cornerMOSlv.lib mos_$process  cornerMOShv.lib mos_$process \
        cornerRES.lib res_[dict get $corner res]  cornerCAP.lib cap_[dict get $corner cap] \
        cornerHBT.lib hbt_[dict get $corner hbt]  cornerDIO.lib dio_$process] {
        set path [file join $models $file]
        if {![file readable $path]} {
            error "config: no model file $path"
        }
        lappend lines ".lib $path $section"
    }
    return $lines
}

# ----------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------

proc char::config::library {key} {
    variable settings
    if {![dict exists $settings library $key]} {
        error "config: \[library\] has no $key"
    }
    return [dict get $settings library $key]
}

proc char::config::cell {name key} {
    variable settings
    foreach entry [dict get $settings cell] {
        if {[dict get $entry name] eq $name && [dict exists $entry $key]} {
            return [dict get $entry $key]
        }
    }
    return [library $key]
}

# A level such as "vdd - 0.25" at a corner's supply
# Every number is taken as a double, so a fraction such as 1/4 is not
# an integer division
proc char::config::level {text vdd} {
    set expression [string map [list vdd $vdd] $text]
    if {![regexp {^[0-9.\s+*/()-]+$} $expression]} {
        error "config: level '$text' is not a number or a sum with vdd"
    }
    regsub -all {[0-9]+\.?[0-9]*|\.[0-9]+} $expression {double(&)} expression
    if {[catch {expr $expression} value]} {
        error "config: level '$text' is not a number or a sum with vdd"
    }
    return $value
}

# Low and high of a pin, as [low high] at a supply
proc char::config::levels {cell pin vdd} {
    set table [cell $cell levels]
    if {![dict exists $table $pin]} {
        error "config: $cell has no levels for $pin"
    }
    lassign [dict get $table $pin] low high
    return [list [level $low $vdd] [level $high $vdd]]
}
