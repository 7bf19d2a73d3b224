# ----------------------------------------------------------------------
# window.tcl   hold and toggle window study cases
# ----------------------------------------------------------------------

namespace eval tests::window {
    variable script [file join $tests::root tests test_window.py]
}

proc tests::window::cases {} {
    variable script
    if {[catch {exec python3 $script --list} names]} {
        tests::declare window_study
        tests::record window_study "test_window.py could not list its cases: $names" 1
        return
    }
    foreach name $names {
        tests::declare $name
    }
    set folder [tests::scratch window_study]
    tests::job window_study $folder window [list python3 $script] \
        [list tests::window::judge $folder $names]
}

proc tests::window::judge {folder names status} {
    set seen [dict create]
    set log [file join $folder window.out]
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
            tests::record $name "test_window.py gave no result (exit $status): [tests::tail [file join $folder window.err]]" 1
        }
    }
}
