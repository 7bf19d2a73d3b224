# ----------------------------------------------------------------------
# python.tcl   cases of the Python test scripts
# ----------------------------------------------------------------------

namespace eval tests::python {}

# A script lists its cases with --list [GROUP] and prints "pass NAME" or
# "FAIL NAME: reason" for each. Every group runs as one job.
proc tests::python::cases {label script {groups {""}}} {
    foreach group $groups {
        set job [expr {$group eq "" ? $label : "${label}_$group"}]
        set selection [expr {$group eq "" ? {} : [list $group]}]
        if {[catch {exec python3 $script --list {*}$selection} names]} {
            tests::declare $job
            tests::record $job "[file tail $script] could not list its cases: $names" 1
            continue
        }
        foreach name $names {
            tests::declare $name
        }
        set folder [tests::scratch $job]
        tests::job $job $folder $label [list python3 $script {*}$selection] \
            [list tests::python::judge $folder $label $script $names]
    }
}

proc tests::python::judge {folder label script names status} {
    set seen [dict create]
    set log [file join $folder $label.out]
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
            tests::record $name "[file tail $script] gave no result (exit $status): [tests::tail [file join $folder $label.err]]" 1
        }
    }
}
