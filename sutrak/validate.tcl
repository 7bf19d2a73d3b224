# ----------------------------------------------------------------------
# validate.tcl   cell description checks before drawing
# ----------------------------------------------------------------------

namespace eval sutrak::validate {}

proc sutrak::validate::fail {name key rule} {
    error "description $name: key '$key': $rule" {} [list SUTRAK DESCRIPTION $key]
}

proc sutrak::validate::number {name description key low high} {
    if {![dict exists $description $key]} {
        fail $name $key "missing"
    }
    set value [dict get $description $key]
    if {![string is double -strict $value]} {
        fail $name $key "'$value' is not a number"
    }
    if {$value < $low || $value > $high} {
        fail $name $key "$value is outside $low to $high"
    }
    return $value
}

proc sutrak::validate::integer {name description key low high} {
    set value [number $name $description $key $low $high]
    if {![string is integer -strict $value]} {
        fail $name $key "$value is not a whole number"
    }
    return $value
}

# Read a description file into a dict
proc sutrak::validate::read_description {path} {
    set name [file rootname [file tail $path]]
    if {![file readable $path]} {
        fail $name file "no description at $path"
    }
    set interpreter [interp create -safe]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set code [catch {$interpreter eval $text} description]
    interp delete $interpreter
    if {$code != 0} {
        fail $name file "not a readable Tcl description: $description"
    }
    if {[catch {dict size $description}] || [dict size $description] == 0} {
        fail $name file "does not return a dict"
    }
    return $description
}

# Check one description against the library's ranges
proc sutrak::validate::check {name description library} {
    set known {topology itail_ua swing_mv pt nx ef_nx ef_sink drive}
    foreach key [dict keys $description] {
        if {$key ni $known} {
            fail $name $key "unknown key"
        }
    }

    if {![dict exists $description topology]} {
        fail $name topology "missing"
    }
    set topology [dict get $description topology]
    if {$topology ni [dict get $library topologies]} {
        fail $name topology "'$topology' is not one of [join [dict get $library topologies] {, }]"
    }

    integer $name $description drive 1 inf
    if {$topology eq "fill"} {
        return $description
    }

    lassign [dict get $library itail_ua] low high
    number $name $description itail_ua $low $high
    lassign [dict get $library swing_mv] low high
    set swing [number $name $description swing_mv $low $high]

    # Pretracking ratio, latches only
    if {$topology in {latch div2 muxlatch}} {
        if {![dict exists $description pt]} {
            fail $name pt "missing"
        }
        set pt [dict get $description pt]
        if {![string is double -strict $pt] || $pt <= 0 || $pt > 1} {
            fail $name pt "'$pt' must lie in 0 < pt <= 1"
        }
        set floor [dict get $library pt_swing_min_mv]
        if {$pt * $swing < $floor} {
            fail $name pt "pt x swing_mv = [expr {$pt * $swing}] is below $floor"
        }
    } elseif {[dict exists $description pt]} {
        fail $name pt "only latches take a PT ratio"
    }

    # Emitters per device role
    if {[dict exists $description nx]} {
        roles $name [dict get $description nx] $topology $library
    }

    # Emitter followers, one entry per device
    set count [dict get $library followers $topology]
    if {$count > 0} {
        foreach key {ef_nx ef_sink} {
            if {![dict exists $description $key]} {
                fail $name $key "missing"
            }
            if {[llength [dict get $description $key]] != $count} {
                fail $name $key "needs $count entries, one per follower"
            }
        }
        lassign [dict get $library ef_nx] low high
        foreach nx [dict get $description ef_nx] {
            if {![string is integer -strict $nx] || $nx < $low || $nx > $high} {
                fail $name ef_nx "'$nx' is outside $low to $high"
            }
        }
        foreach sink [dict get $description ef_sink] {
            if {$sink ni [dict get $library ef_sink]} {
                fail $name ef_sink "'$sink' is not one of [join [dict get $library ef_sink] {, }]"
            }
        }
    } else {
        foreach key {ef_nx ef_sink} {
            if {[dict exists $description $key]} {
                fail $name $key "topology $topology has no emitter followers"
            }
        }
    }
    return $description
}

proc sutrak::validate::roles {name nx topology library} {
    if {[catch {dict size $nx} size]} {
        fail $name nx "'$nx' is not a list of roles and emitter counts"
    }
    if {2 * $size != [llength $nx]} {
        fail $name nx "'$nx' names a role twice"
    }
    set known [dict get $library nx_roles]
    set own [expr {[dict exists $known $topology] ? [dict get $known $topology] : {}}]
    set every [lsort -unique [concat {*}[dict values $known]]]
    lassign [dict get $library nx] low high
    dict for {role count} $nx {
        if {$role ni $every} {
            fail $name nx "'$role' is not a device role; roles are [join $every {, }]"
        }
        if {$role ni $own} {
            fail $name nx "topology $topology has no $role devices"
        }
        if {![string is integer -strict $count] || $count < $low || $count > $high} {
            fail $name nx "$role '$count' is not a whole number from $low to $high"
        }
    }
}
