# ----------------------------------------------------------------------
# magic_npn.tcl   Magic's npn13g2 against the kit's DRC deck
# ----------------------------------------------------------------------

namespace eval tests::magic_npn {
    variable cell npn13g2_two
}

proc tests::magic_npn::cases {} {
    variable cell
    tests::declare magic_npn
    if {[catch {tests::scratch magic_npn} folder]} {
        tests::record magic_npn "setup: $folder" 1
        return
    }
    set command [list timeout 300 magic -dnull -noconsole -rcfile $tests::magicrc \
        [file join $tests::root tests cases $cell.tcl]]
    tests::job magic_npn $folder magic $command [list tests::magic_npn::drc $folder] 1
}

# ----------------------------------------------------------------------
# Kit deck on the generated GDS
# ----------------------------------------------------------------------

proc tests::magic_npn::drc {folder status} {
    variable cell
    set problem [tests::status_problem $status Magic]
    set gds [file join $folder $cell.gds]
    if {$problem eq "" && ($status != 0 || ![file exists $gds] || [file size $gds] == 0)} {
        set problem "Magic wrote no $cell.gds (exit $status): [tests::tail [file join $folder magic.err]]"
    }
    if {$problem ne ""} {
        tests::record magic_npn $problem 1
        return
    }

    # Density rules are left out because they judge a whole chip's fill,
    # which every lone cell fails.
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set deck [file join $tests::kit libs.tech klayout tech drc run_drc.py]
    file mkdir [file join $folder tmp]
    set command [list env TMPDIR=[file join $folder tmp] timeout 900 $python $deck --path=$gds --topcell=$cell \
        --run_dir=[file join $folder drc] --no_density]
    tests::job magic_npn $folder drc $command [list tests::magic_npn::judge $folder $python] 1
}

proc tests::magic_npn::judge {folder python status} {
    set problem [tests::status_problem $status $python]
    if {$problem eq ""} {
        set problem [report $folder $status]
    }
    if {$problem ne ""} {
        tests::record magic_npn $problem 1
        return
    }
    tests::record magic_npn [violations [tests::read_file [lindex [reports $folder] 0]]]
}

proc tests::magic_npn::reports {folder} {
    return [glob -nocomplain -directory [file join $folder drc] *_full.lyrdb]
}

# Why the merged report cannot be read, or ""
proc tests::magic_npn::report {folder status} {
    set reports [reports $folder]
    if {[llength $reports] != 1} {
        return "the deck wrote [llength $reports] merged reports (exit $status): [tests::tail [file join $folder drc.out]]"
    }
    set text [tests::read_file [lindex $reports 0]]
    if {![regexp {<report-database>} $text] || ![regexp {<items>.*</items>|<items\s*/>} $text]} {
        return "unparsed report [file tail [lindex $reports 0]]"
    }
    foreach item [regexp -all -inline {<item>.*?</item>} $text] {
        if {![regexp {<category>[^<]+</category>} $item]} {
            return "an item of [file tail [lindex $reports 0]] names no rule"
        }
    }
    return ""
}

# Violations by rule, or "" when there are none
proc tests::magic_npn::violations {text} {
    set rules [dict create]
    foreach item [regexp -all -inline {<item>.*?</item>} $text] {
        regexp {<category>'?([^<']+)'?</category>} $item -> rule
        dict incr rules $rule
    }
    if {[dict size $rules] == 0} {
        return ""
    }
    set total [tcl::mathop::+ {*}[dict values $rules]]
    set found [lmap rule [lsort -dictionary [dict keys $rules]] {
        string cat $rule " (" [dict get $rules $rule] ")"
    }]
    return "$total violations: [join $found {, }]"
}
