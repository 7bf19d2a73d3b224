# ----------------------------------------------------------------------
# divide.tcl   divide rule and bench cross-checks
# ----------------------------------------------------------------------

namespace eval tests::divide {
    variable script [file join $tests::root tests test_divide.py]
}

# The cross group runs signoff sim on the latch benches, so it needs
# the built cells and one bench run at a time
proc tests::divide::cases {} {
    variable script
    foreach group {rule cross} {
        if {[catch {exec python3 $script --list $group} names]} {
            tests::declare divide_$group
            tests::record divide_$group "test_divide.py could not list its cases: $names" 1
            continue
        }
        foreach name $names {
            tests::declare $name
        }
        set folder [tests::scratch divide_$group]
        tests::job divide_$group $folder divide [list python3 $script $group] \
            [list tests::divide::judge $folder $names]
    }
}

proc tests::divide::judge {folder names status} {
    set seen [dict create]
    set log [file join $folder divide.out]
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
            tests::record $name "test_divide.py gave no result (exit $status): [tests::tail [file join $folder divide.err]]" 1
        }
    }
}
