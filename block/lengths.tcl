# ----------------------------------------------------------------------
# lengths.tcl   routed length match of differential pairs
# ----------------------------------------------------------------------

namespace eval lengths {}

# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

# Centre-line length of a net's routed wire in um, summed over its paths.
# The decoder repeats a branch's junction as its first point. Vias and
# patches add no length.
proc lengths::routed {block name} {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        error "net $name is not in the database"
    }
    set wire [$net getWire]
    if {$wire eq "NULL"} {
        error "net $name is not routed"
    }

    set starts [list $odb::dbWireDecoder_PATH $odb::dbWireDecoder_JUNCTION \
                    $odb::dbWireDecoder_SHORT $odb::dbWireDecoder_VWIRE]
    set points [list $odb::dbWireDecoder_POINT $odb::dbWireDecoder_POINT_EXT]
    set decoder [odb::dbWireDecoder]
    $decoder begin $wire
    set total 0
    set last {}
    while {[set opcode [$decoder next]] != $odb::dbWireDecoder_END_DECODE} {
        if {$opcode in $starts} {
            set last {}
        } elseif {$opcode in $points} {
            lassign [$decoder getPoint] x y
            if {$last ne ""} {
                lassign $last last_x last_y
                incr total [expr {abs($x - $last_x) + abs($y - $last_y)}]
            }
            set last [list $x $y]
        }
    }
    if {$total == 0} {
        error "net $name has no routed segment"
    }
    return [expr {double($total) / [$block getDbUnitsPerMicron]}]
}

# Every signal net X whose complement X_N is also in the block
proc lengths::pairs {block} {
    set names {}
    foreach net [$block getNets] {
        if {![$net isSpecial]} {
            lappend names [$net getName]
        }
    }
    set found {}
    foreach name [lsort $names] {
        if {"${name}_N" in $names} {
            lappend found $name
        }
    }
    return $found
}

# One row per pair: names, both lengths, difference and ratio
proc lengths::measure {block names} {
    set rows {}
    foreach name $names {
        set true_um       [routed $block $name]
        set complement_um [routed $block ${name}_N]
        set longer  [expr {max($true_um, $complement_um)}]
        set shorter [expr {min($true_um, $complement_um)}]
        lappend rows [dict create \
            pair       $name \
            true       $true_um \
            complement $complement_um \
            difference [expr {$longer - $shorter}] \
            ratio      [expr {$longer / $shorter}]]
    }
    return $rows
}

# The pair with the largest difference, then the largest ratio, then the
# first name, so that the answer never depends on the order of the rows
proc lengths::worst {rows} {
    if {[llength $rows] == 0} {
        error "no pair was measured"
    }
    set ranked [lsort -command lengths::rank $rows]
    return [lindex $ranked 0]
}

proc lengths::rank {first second} {
    foreach key {difference ratio} {
        set order [expr {[dict get $second $key] - [dict get $first $key]}]
        if {$order != 0} {
            return [expr {$order > 0 ? 1 : -1}]
        }
    }
    return [string compare [dict get $first pair] [dict get $second pair]]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc lengths::table {rows} {
    set lines [list [format "%-12s %12s %12s %12s %8s" \
        pair "X (um)" "X_N (um)" "diff (um)" ratio]]
    foreach row $rows {
        lappend lines [format "%-12s %12.2f %12.2f %12.2f %8.3f" \
            [dict get $row pair] [dict get $row true] \
            [dict get $row complement] [dict get $row difference] \
            [dict get $row ratio]]
    }
    set worst [worst $rows]
    lappend lines [format "worst pair %s, %.2f um apart, ratio %.3f" \
        [dict get $worst pair] [dict get $worst difference] [dict get $worst ratio]]
    return [join $lines "\n"]
}

proc lengths::main {} {
    if {![info exists ::env(BLOCK_ODB)] || ![file readable $::env(BLOCK_ODB)]} {
        error "BLOCK_ODB names no readable database"
    }
    read_db $::env(BLOCK_ODB)
    set block [ord::get_db_block]
    set names [pairs $block]
    if {[llength $names] == 0} {
        error "the block has no pair of nets X and X_N"
    }
    set text [table [measure $block $names]]
    puts $text
    if {[info exists ::env(BLOCK_REPORT)]} {
        set handle [open $::env(BLOCK_REPORT) w]
        puts $handle $text
        close $handle
    }
}

if {![info exists lengths::library]} {
    lengths::main
}
