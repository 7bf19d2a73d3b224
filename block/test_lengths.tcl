# ----------------------------------------------------------------------
# test_lengths.tcl   tests of the pair length report
# ----------------------------------------------------------------------

set test_lengths_names {
    lengths_sum lengths_pairs lengths_either_order lengths_worst_order
    lengths_missing lengths_unrouted
}

# ----------------------------------------------------------------------
# Test runner side
# ----------------------------------------------------------------------

# tests/run.tcl sources this file, which then queues itself as one OpenROAD
# job and records a result for each case that the job prints.
if {[info commands ::tests::job] ne ""} {
    namespace eval tests::block_lengths {
        variable names $::test_lengths_names
    }

    proc tests::block_lengths::cases {} {
        variable names
        foreach name $names {
            tests::declare $name
        }
        if {[catch {tests::scratch block_lengths} folder]} {
            foreach name $names {
                tests::record $name "setup: $folder" 1
            }
            return
        }
        set script [file join $tests::root block test_lengths.tcl]
        set command [list openroad -exit -no_init $script]
        tests::job block_lengths $folder openroad $command \
            [list tests::block_lengths::judge $folder]
    }

    proc tests::block_lengths::judge {folder status} {
        variable names
        set problem [tests::status_problem $status OpenROAD]
        set log [file join $folder openroad.out]
        set seen [dict create]
        if {$problem eq "" && [file readable $log]} {
            foreach line [split [tests::read_file $log] "\n"] {
                if {[regexp {^pass (\S+)$} $line -> name]} {
                    dict set seen $name ""
                } elseif {[regexp {^FAIL (\S+): (.*)$} $line -> name reason]} {
                    dict set seen $name $reason
                }
            }
        }
        foreach name $names {
            if {[dict exists $seen $name]} {
                tests::record $name [dict get $seen $name]
            } elseif {$problem ne ""} {
                tests::record $name $problem 1
            } else {
                tests::record $name "OpenROAD gave no result (exit $status):\
                    [tests::tail [file join $folder openroad.err]]" 1
            }
        }
    }
    return
}

# ----------------------------------------------------------------------
# OpenROAD side
# ----------------------------------------------------------------------

namespace eval lengths {
    variable library 1
}
source [file join [file dirname [file normalize [info script]]] lengths.tcl]

# A block with one routing layer, 1000 units per um
proc test_block {} {
    set database [odb::dbDatabase_create]
    $database setDbuPerMicron 1000
    set tech [odb::dbTech_create $database tech]
    set layer [odb::dbTechLayer_create $tech Metal2 ROUTING]
    $layer setWidth 200
    set chip [odb::dbChip_create $database $tech]
    return [odb::dbBlock_create $chip test]
}

# A straight wire of the given length, or a bent one with a branch
proc test_net {block name {length_um {}} {branch_um {}}} {
    set net [odb::dbNet_create $block $name]
    if {$length_um eq ""} {
        return $net
    }
    set layer [[[$block getDataBase] getTech] findLayer Metal2]
    set encoder [odb::dbWireEncoder]
    $encoder begin [odb::dbWire_create $net]
    $encoder newPath $layer ROUTED
    $encoder addPoint 0 0
    set junction [$encoder addPoint [expr {round($length_um * 1000)}] 0]
    if {$branch_um ne ""} {
        $encoder newPath $junction ROUTED
        $encoder addPoint [expr {round($length_um * 1000)}] [expr {round($branch_um * 1000)}]
    }
    $encoder end
    return $net
}

proc test_row {pair true complement} {
    set longer  [expr {max($true, $complement)}]
    set shorter [expr {min($true, $complement)}]
    return [dict create pair $pair true $true complement $complement \
        difference [expr {$longer - $shorter}] ratio [expr {$longer / $shorter}]]
}

proc test_expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error was raised"
    }
    if {![string match $pattern $message]} {
        return "error '$message' does not match '$pattern'"
    }
    return ""
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

proc case_lengths_sum {} {
    set block [test_block]
    test_net $block A 10 4
    set length [lengths::routed $block A]
    if {abs($length - 14.0) > 1e-9} {
        return "a 10 um path with a 4 um branch measured $length um"
    }
    return ""
}

proc case_lengths_pairs {} {
    set block [test_block]
    foreach name {A A_N B C_N D D_M} {
        test_net $block $name 1
    }
    foreach name {S S_N} {
        [test_net $block $name 1] setSpecial
    }
    set found [lengths::pairs $block]
    if {$found ne "A"} {
        return "pairs found were {$found}, not {A}"
    }
    return ""
}

proc case_lengths_either_order {} {
    set block [test_block]
    test_net $block P 10
    test_net $block P_N 14
    test_net $block Q 14
    test_net $block Q_N 10
    lassign [lengths::measure $block {P Q}] first second
    foreach key {difference ratio} {
        if {abs([dict get $first $key] - [dict get $second $key]) > 1e-9} {
            return "$key is [dict get $first $key] one way and [dict get $second $key] the other"
        }
    }
    if {abs([dict get $first difference] - 4.0) > 1e-9} {
        return "difference is [dict get $first difference], not 4"
    }
    return ""
}

proc case_lengths_worst_order {} {
    set wide  [test_row P 10.0 14.0]
    set swap  [test_row Q 14.0 10.0]
    set close [test_row R 20.0 21.0]
    set picks {}
    foreach rows [list [list $wide $close] [list $close $wide] \
                      [list $wide $swap] [list $swap $wide]] {
        lappend picks [dict get [lengths::worst $rows] pair]
    }
    if {$picks ne "P P P P"} {
        return "worst pairs picked were {$picks}, not {P P P P}"
    }
    return ""
}

proc case_lengths_missing {} {
    set block [test_block]
    test_net $block M 5
    return [test_expect_error {lengths::measure $block M} "*M_N is not in the database*"]
}

proc case_lengths_unrouted {} {
    set block [test_block]
    test_net $block U 5
    test_net $block U_N
    return [test_expect_error {lengths::measure $block U} "*U_N is not routed*"]
}

set failed 0
foreach name $test_lengths_names {
    if {[catch {case_$name} reason]} {
        set reason "error: $reason"
    }
    if {$reason eq ""} {
        puts "pass $name"
    } else {
        puts "FAIL $name: [string map {"\n" " | "} $reason]"
        incr failed
    }
}
exit [expr {$failed > 0}]
