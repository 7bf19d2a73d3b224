# ----------------------------------------------------------------------
# magic_npn.tcl   Magic's npn13g2 against the kit's DRC deck
# ----------------------------------------------------------------------

namespace eval tests::magic_npn {
    variable cell npn13g2_two
}

proc tests::magic_npn::cases {} {
    variable cell
    tests::declare magic_npn
    set folder [tests::scratch magic_npn]
    set command [list timeout 300 magic -dnull -noconsole -rcfile $tests::magicrc \
        [file join $tests::root tests cases $cell.tcl]]
    tests::job magic_npn $folder magic $command [list tests::magic_npn::drc $folder] 1
}

# ----------------------------------------------------------------------
# Kit deck on the generated GDS
# ----------------------------------------------------------------------

# Density rules are left out because they judge a whole chip's fill, and
# every lone cell fails them.
proc tests::magic_npn::drc {folder status} {
    variable cell
    set problem [tests::status_problem $status Magic]
    set gds [file join $folder $cell.gds]
    if {$problem eq "" && ($status != 0 || ![file exists $gds] || [file size $gds] == 0)} {
        set problem "Magic wrote no $cell.gds (exit $status): [tests::tail [file join $folder magic.err]]"
    }
    if {$problem ne ""} {
        tests::record magic_npn $problem
        return
    }

    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set deck [file join $tests::kit libs.tech klayout tech drc run_drc.py]
    set command [list timeout 900 $python $deck --path=$gds --topcell=$cell \
        --run_dir=[file join $folder drc] --no_density]
    tests::job magic_npn $folder drc $command [list tests::magic_npn::judge $folder] 1
}

proc tests::magic_npn::judge {folder status} {
    tests::record magic_npn [count $folder $status]
}

# Violations in the merged report, by rule
proc tests::magic_npn::count {folder status} {
    set problem [tests::status_problem $status "the DRC run"]
    if {$problem ne ""} {
        return $problem
    }
    set reports [glob -nocomplain -directory [file join $folder drc] *_full.lyrdb]
    if {[llength $reports] != 1} {
        return "the deck wrote [llength $reports] merged reports (exit $status): [tests::tail [file join $folder drc.out]]"
    }
    set text [tests::read_file [lindex $reports 0]]
    if {![regexp {<report-database>} $text]
            || !([regexp {<items>(.*)</items>} $text -> items] || [regexp {<items\s*/>} $text])} {
        return "unparsed report [file tail [lindex $reports 0]]"
    }
    if {![info exists items]} {
        set items ""
    }

    set rules [dict create]
    foreach item [regexp -all -inline {<item>.*?</item>} $items] {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> rule]} {
            return "an item of the report names no rule"
        }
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
