# ----------------------------------------------------------------------
# levels.tcl   generated levels and swing parameters
# ----------------------------------------------------------------------

namespace eval tests::levels {
    variable generated  signoff/levels.toml
    variable copied     {signoff/sutrak.toml signoff/sutrak.limits.toml}
}

# A fresh interpreter with the generator loaded, for each case
proc tests::levels::tool {} {
    set tool [interp create]
    $tool eval [list source [file join $tests::root char levels.tcl]]
    return $tool
}

proc tests::levels::attempt {args} {
    set tool [tool]
    set code [catch {$tool eval $args} result]
    interp delete $tool
    return [list $code $result]
}

# A copy of the signoff files and descriptions, with changes: CELL PATH
# puts tests/cases/PATH in place of a description, CELL "" removes it
proc tests::levels::project {name changes} {
    variable copied
    set folder [tests::scratch levels_$name]
    file mkdir [file join $folder signoff] [file join $folder cells]
    foreach path $copied {
        file copy [file join $tests::root $path] [file join $folder $path]
    }
    foreach path [glob -directory [file join $tests::root cells] *.tcl] {
        file copy $path [file join $folder cells]
    }
    dict for {cell source} $changes {
        set target [file join $folder cells $cell.tcl]
        file delete $target
        if {$source ne ""} {
            file copy [file join $tests::root tests cases $source] $target
        }
    }
    return $folder
}

proc tests::levels::generate {name changes} {
    return [attempt char::levels::generate [project $name $changes]]
}

# A line of the generated text, or "" when no line starts with the prefix
proc tests::levels::line {text prefix} {
    foreach line [split $text "\n"] {
        if {[string match "$prefix*" $line]} {
            return $line
        }
    }
    return ""
}

# Every cell's levels line and the corner's params line of a text
proc tests::levels::summary {text} {
    set found [dict create]
    set cell ""
    foreach line [split $text "\n"] {
        if {[regexp {^name\s+=\s+"(\S+)"} $line -> cell]} {
            continue
        }
        if {[regexp {^(levels|params)\s+=\s+(.*)$} $line -> key value]} {
            dict set found $key,$cell $value
        }
    }
    return $found
}

# Differences of the named entries between two texts, in words
proc tests::levels::compare {got expected keys} {
    set got [summary $got]
    set expected [summary $expected]
    set problems {}
    foreach key $keys {
        set have [expr {[dict exists $got $key] ? [dict get $got $key] : "nothing"}]
        set want [expr {[dict exists $expected $key] ? [dict get $expected $key] : "nothing"}]
        if {$have ne $want} {
            lappend problems "$key reads $have, not $want"
        }
    }
    return [join $problems "; "]
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

proc tests::levels::cases {} {

    # Committed file against the generator. make rewrites the working
    # copy, so the copy in the last commit is the one compared.
    tests::check levels_committed {
        lassign [tests::levels::attempt char::levels::generate $tests::root] code text
        set path [file join $tests::root $tests::levels::generated]
        if {$code != 0} {
            string cat "the generator failed: $text"
        } elseif {[catch {exec git -C $tests::root show HEAD:$tests::levels::generated} head]} {
            string cat "git has no committed $tests::levels::generated: $head"
        } else {
            set committed [split "$head\n" "\n"]
            set fresh [split $text "\n"]
            set number [lsearch [lmap old $committed new $fresh {expr {$old ne $new}}] 1]
            if {$number >= 0} {
                string cat "line [expr {$number + 1}] of the committed $path reads '[lindex $committed $number]', " \
                    "where the generator writes '[lindex $fresh $number]' (run make and commit it)"
            }
        }
    }

    # Refused descriptions
    tests::check levels_no_swing {
        tests::refused [tests::levels::generate no_swing {sutrak_ptlatch_1 latch_no_swing.tcl}] \
            sutrak_ptlatch_1 swing_mv missing
    }
    tests::check levels_garbled {
        tests::refused [tests::levels::generate garbled {sutrak_mux2_1 garbled_braces.tcl}] \
            sutrak_mux2_1 "not a readable Tcl description"
    }
    tests::check levels_missing_cell {
        tests::refused [tests::levels::generate missing {sutrak_efpair_1 ""}] \
            sutrak_efpair_1 "no description at"
    }
    tests::check levels_swing_149 {
        tests::refused [tests::levels::generate swing_149 {sutrak_latch_1 latch_swing_149.tcl}] \
            sutrak_latch_1 "149 is outside 150 to 350"
    }
    tests::check levels_topology_unknown {
        tests::refused [tests::levels::generate div2 {sutrak_latch_1 levels_div2.tcl}] \
            sutrak_latch_1 "div2, which has no levels"
    }
    tests::check levels_library_garbled {
        set path [file join $tests::root tests cases garbled_braces.tcl]
        tests::refused [tests::levels::attempt char::levels::read_library $path] "not a readable Tcl dict"
    }
    tests::check levels_library_no_offset {
        set path [file join $tests::root tests cases latch_no_swing.tcl]
        tests::refused [tests::levels::attempt char::levels::read_library $path] "no number for b_offset_mv"
    }

    # A re-chosen PT latch moves only its own levels and parameters:
    # Q at 0.15 x 300 mV and 0.85 x 0.7 x 300 mV below VCC
    tests::check levels_ptlatch_300 {
        lassign [tests::levels::generate ptlatch_300 {sutrak_ptlatch_1 levels_ptlatch_300.tcl}] code text
        if {$code != 0} {
            string cat "the generator failed: $text"
        } else {
            set expected [tests::read_file [file join $tests::root $tests::levels::generated]]
            set wanted {Q = ["vdd - 0.1785", "vdd - 0.045"]}
            set problems {}
            set summary [tests::levels::summary $text]
            if {[string first $wanted [dict get $summary levels,sutrak_ptlatch_1]] < 0} {
                lappend problems "the PT latch's levels lack '$wanted'"
            }
            set params [tests::levels::line $text params]
            foreach part {"vsw_input = 0.25" "vsw_sutrak_ptlatch_1 = 0.3," "pt_sutrak_ptlatch_1 = 0.7"} {
                if {[string first $part $params] < 0} {
                    lappend problems "the params lack '$part'"
                }
            }
            set others [tests::levels::compare $text $expected \
                {levels,sutrak_latch_1 levels,sutrak_mux2_1 levels,sutrak_efpair_1 levels,sutrak_ocdrv_1}]
            if {$others ne ""} {
                lappend problems $others
            }
            join $problems "; "
        }
    }

    # A 150 mV latch lowers every input to 150 mV, and its own outputs
    tests::check levels_swing_150 {
        lassign [tests::levels::generate swing_150 {sutrak_latch_1 latch_swing_150.tcl}] code text
        if {$code != 0} {
            string cat "the generator failed: $text"
        } else {
            set summary [tests::levels::summary $text]
            set problems {}
            foreach {key part} {
                levels,sutrak_latch_1   {Q = ["vdd - 0.1275", "vdd - 0.0225"]}
                levels,sutrak_latch_1   {D = ["vdd - 0.15", "vdd"]}
                levels,sutrak_mux2_1    {S = ["vdd - 1.02", "vdd - 0.87"]}
                levels,sutrak_mux2_1    {Y = ["vdd - 0.2125", "vdd - 0.0375"]}
                levels,sutrak_ocdrv_1   {A = ["vdd - 0.15", "vdd"]}
                params,tt               {vsw_input = 0.15,}
            } {
                if {![dict exists $summary $key] || [string first $part [dict get $summary $key]] < 0} {
                    lappend problems "$key lacks '$part'"
                }
            }
            join $problems "; "
        }
    }

    # Termination Vsw/I: 250 mV at 2.5 mA is 100 ohms
    tests::check levels_termination {
        lassign [tests::levels::generate termination {sutrak_ocdrv_1 driver_half_current.tcl}] code text
        if {$code != 0} {
            string cat "the generator failed: $text"
        } elseif {[string first "rterm_sutrak_ocdrv_1 = 100\}" [tests::levels::line $text params]] < 0} {
            string cat "the params read [tests::levels::line $text params]"
        } elseif {[tests::levels::line $text "Rload  VCC   Y      \{rterm_sutrak_ocdrv_1\}"] eq ""} {
            string cat "the driver's fixture has no Rload on rterm_sutrak_ocdrv_1"
        }
    }

    # Input swing: the least of the on-chip cells in either order, never
    # the driver's
    tests::check levels_input_least {
        set problems {}
        foreach {cells wanted} {
            {one {topology latch swing_mv 300} two {topology mux swing_mv 250}}       250
            {one {topology mux swing_mv 250} two {topology latch swing_mv 300}}       250
            {one {topology latch swing_mv 300} two {topology driver swing_mv 200}}    300
            {one {topology driver swing_mv 200} two {topology efpair swing_mv 350}}   350
        } {
            lassign [tests::levels::attempt char::levels::input_swing $cells] code value
            if {$code != 0 || $value != $wanted} {
                lappend problems "[dict keys $cells] gave '$value', not $wanted"
            }
        }
        join $problems "; "
    }
    # Entries of the same name merge across the included files
    tests::check levels_config_merge {
        set first {corner {{name tt vdd 3.3 params {itail_scale 1.0}} {name slow vdd 3.135}} kind cells}
        set second {corner {{name tt params {vsw_input 0.25}}} cell {{name one levels {}}}}
        lassign [tests::levels::attempt char::config::merge $first $second second.toml] code merged
        if {$code != 0} {
            string cat "the merge failed: $merged"
        } else {
            set wanted {corner {{name tt vdd 3.3 params {itail_scale 1.0 vsw_input 0.25}} {name slow vdd 3.135}}
                        kind cells cell {{name one levels {}}}}
            set problems {}
            foreach key {corner kind cell} {
                if {[dict get $merged $key] ne [dict get $wanted $key]} {
                    lappend problems "$key reads [dict get $merged $key]"
                }
            }
            join $problems "; "
        }
    }
    tests::check levels_config_param_twice {
        tests::refused [tests::levels::attempt char::config::merge \
            {corner {{name tt params {vsw_input 0.25}}}} {corner {{name tt params {vsw_input 0.3}}}} second.toml] \
            "second.toml sets param vsw_input of corner tt again"
    }
    tests::check levels_config_field_twice {
        tests::refused [tests::levels::attempt char::config::merge \
            {cell {{name one levels {D {0 1}}}}} {cell {{name one levels {D {0 2}}}}} second.toml] \
            "second.toml sets levels of cell one again"
    }
    tests::check levels_config_table_twice {
        tests::refused [tests::levels::attempt char::config::merge {kind cells} {kind models} second.toml] \
            "second.toml sets kind again"
    }
    tests::check levels_config_nested {
        tests::refused [tests::levels::attempt char::config::merge {kind cells} {include other.toml} second.toml] \
            "second.toml includes another file"
    }

    tests::check levels_input_none {
        tests::refused [tests::levels::attempt char::levels::input_swing {one {topology driver swing_mv 250}}] \
            "no logic cell drives an input"
    }
}
