# ----------------------------------------------------------------------
# swing.tcl   swing study cases
# ----------------------------------------------------------------------

namespace eval tests::swing {
    variable script [file join $tests::root tests test_swing.py]
}

proc tests::swing::cases {} {
    variable script
    if {[catch {exec python3 $script --list} names]} {
        tests::declare swing_study
        tests::record swing_study "test_swing.py could not list its cases: $names" 1
        return
    }
    foreach name $names {
        tests::declare $name
    }
    set folder [tests::scratch swing_study]
    tests::job swing_study $folder swing [list python3 $script] \
        [list tests::swing::judge $folder $names]
}

proc tests::swing::judge {folder names status} {
    set seen [dict create]
    set log [file join $folder swing.out]
    if {[file readable $log]} {
        foreach line [split [tests::read_file $log] "\n"] {
            if {[regexp {^pass (\S+)$} $line -> name]} {
                dict set seen $name ""
            } elseif {[regexp {^FAIL (\S+): (.*)$} $line -> name reason]} {
                dict set seen $name $reason
            }
        }
    }
    set problem [tests::status_problem $status python3]
    foreach name $names {
        if {[dict exists $seen $name]} {
            tests::record $name [dict get $seen $name]
        } elseif {$problem ne ""} {
            tests::record $name $problem 1
        } else {
            tests::record $name "test_swing.py gave no result (exit $status): [tests::tail [file join $folder swing.err]]" 1
        }
    }
}
