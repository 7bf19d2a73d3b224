# ----------------------------------------------------------------------
# rules.tcl   rule reader cases in plain tclsh
# ----------------------------------------------------------------------

namespace eval tests::rules {
    variable deck      {libs.tech klayout tech drc rule_decks sg13g2_tech_default.json}
    variable kit_rules {M1_b Mn_a V1_b grid Cnt_a Act_b}
}

# A fresh interpreter holding only sutrak/rules.tcl
proc tests::rules::reader {} {
    set reader [interp create]
    $reader eval [list source [file join $tests::root sutrak rules.tcl]]
    return $reader
}

# Run a script in a fresh reader, with PDK_ROOT pointed at pdk_root
proc tests::rules::run {pdk_root script} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $pdk_root
    set reader [reader]
    try {
        set code [catch {$reader eval $script} result]
    } finally {
        interp delete $reader
        set ::env(PDK_ROOT) $saved
    }
    return [list $code $result]
}

# A kit folder under build/tests with an optional rule file
proc tests::rules::fake_kit {name json} {
    variable deck
    set pdk_root [file join [tests::scratch $name] pdk]
    set path [file join $pdk_root ihp-sg13g2 {*}$deck]
    file mkdir [file dirname $path]
    if {$json ne ""} {
        file copy $json $path
    }
    return $pdk_root
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

proc tests::rules::cases {} {
    tests::check rules_nokit {
        tests::refused [tests::rules::run $env(PDK_ROOT) {sutrak::rules::load nokit}] nokit
    }

    tests::check rules_no_file {
        set pdk_root [tests::rules::fake_kit rules_no_file ""]
        tests::refused [tests::rules::run $pdk_root {sutrak::rules::load ihp-sg13g2}] \
            "rule file" sg13g2_tech_default.json
    }

    tests::check rules_garbled {
        set pdk_root [tests::rules::fake_kit rules_garbled [file join $tests::root tests cases rules_garbled.json]]
        tests::refused [tests::rules::run $pdk_root {sutrak::rules::load ihp-sg13g2}] \
            sg13g2_tech_default.json "not readable JSON"
    }

    tests::check rules_values {tests::rules::values}
    tests::check rules_rppd_sheet {tests::rules::rppd_sheet}

    tests::check rules_unknown {
        tests::refused [tests::rules::run $env(PDK_ROOT) {
            sutrak::rules::load ihp-sg13g2
            sutrak::rules::get no_such_rule
        }] no_such_rule
    }

    tests::check rules_snap {tests::rules::snap}
}

# Rule values against the kit's JSON, read here with a plain pattern
proc tests::rules::values {} {
    variable deck
    variable kit_rules
    lassign [run $::env(PDK_ROOT) [list apply {{names} {
        sutrak::rules::load ihp-sg13g2
        lmap name $names {sutrak::rules::get $name}
    }} $kit_rules]] code loaded
    if {$code != 0} {
        return "load failed: $loaded"
    }

    set text [tests::read_file [file join $tests::kit {*}$deck]]
    set problems {}
    foreach name $kit_rules value $loaded {
        if {![regexp "\"$name\"\\s*:\\s*(\[-0-9.eE+\]+)" $text -> expected]} {
            lappend problems "the kit's JSON has no $name"
        } elseif {![string is double -strict $value] || $value != $expected} {
            lappend problems "$name is '$value', the kit gives $expected"
        }
    }
    return [join $problems {; }]
}

# rppd sheet resistance against the typical section of cornerRES.lib
proc tests::rules::rppd_sheet {} {
    lassign [run $::env(PDK_ROOT) {
        sutrak::rules::load ihp-sg13g2
        sutrak::rules::get rppd_sheet
    }] code loaded
    if {$code != 0} {
        return "load failed: $loaded"
    }
    set text [tests::read_file [file join $tests::kit libs.tech ngspice models cornerRES.lib]]
    if {![regexp {\n\.LIB res_typ\n(.*?)\n\.ENDL res_typ\n} $text -> section]
            || ![regexp {rsh_rppd\s*=\s*([0-9.eE+-]+)} $section -> expected]} {
        return "cornerRES.lib has no typical rsh_rppd"
    }
    if {![string is double -strict $loaded] || $loaded != $expected} {
        return "rppd_sheet is '$loaded', cornerRES.lib gives $expected"
    }
    return ""
}

# Snap just either side of half a grid step, by rounding, up and down
proc tests::rules::snap {} {
    lassign [run $::env(PDK_ROOT) {
        sutrak::rules::load ihp-sg13g2
        set grid [sutrak::rules::grid]
        set near [expr {$grid / 50.0}]
        set results {}
        foreach {value direction steps} [list \
                [expr {2.5 * $grid - $near}] round  2 \
                [expr {2.5 * $grid + $near}] round  3 \
                [expr {-2.5 * $grid + $near}] round -2 \
                [expr {-2.5 * $grid - $near}] round -3 \
                [expr {2.5 * $grid - $near}] up     3 \
                [expr {2.5 * $grid + $near}] up     3 \
                [expr {2.0 * $grid + $near}] up     3 \
                [expr {2.0 * $grid}]         up     2 \
                [expr {2.5 * $grid - $near}] down   2 \
                [expr {2.5 * $grid + $near}] down   2 \
                [expr {3.0 * $grid - $near}] down   2 \
                [expr {3.0 * $grid}]         down   3] {
            lappend results $value $direction [expr {$steps * $grid}] [sutrak::rules::snap $value $direction]
        }
        return $results
    }] code results
    if {$code != 0} {
        return "snap failed: $results"
    }
    set problems {}
    foreach {value direction expected snapped} $results {
        if {![string is double -strict $snapped] || abs($snapped - $expected) > 1e-9} {
            lappend problems "snap $value $direction gave $snapped, not $expected"
        }
    }
    return [join $problems {; }]
}
