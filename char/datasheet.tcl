# ----------------------------------------------------------------------
# datasheet.tcl   measured tables of the cells for doc/
# ----------------------------------------------------------------------
#
# tclsh char/datasheet.tcl   after make check, writes doc/cells_tables.rst

set char_home [file dirname [file normalize [info script]]]
source [file join $char_home char.tcl]
source [file join [file dirname $char_home] sutrak validate.tcl]

namespace eval char::datasheet {
    variable root $char::config::root
    variable run [file join $root build signoff sutrak]
    variable char_run [file join $root build char]
    variable library [file join $root lib]
    variable kit_library sg13g2_stdcell_typ_1p20V_25C.lib
}

proc char::datasheet::read_file {path} {
    if {![file readable $path]} {
        error "datasheet: no $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# Row figures of the signoff run, by row and corner
proc char::datasheet::rows {} {
    variable run
    set rows [dict create]
    foreach line [lrange [split [string trim [read_file [file join $run spec values.csv]]] "\n"] 1 end] {
        lassign [split $line ","] row where value
        if {![string is double -strict $value]} {
            error "datasheet: row $row at $where has no value"
        }
        dict set rows $row $where $value
    }
    return $rows
}

# A figure a bench printed at one corner
proc char::datasheet::printed {bench corner name} {
    variable run
    foreach log [list run.log post.log] {
        set path [file join $run spec $bench $corner $log]
        if {[file readable $path] && [regexp -line "^$name = (\\S+)$" [read_file $path] -> value]} {
            return $value
        }
    }
    error "datasheet: $bench printed no $name at $corner"
}

# A cell's body in a Liberty file, or "" where the cell is absent
proc char::datasheet::cell {path name} {
    set found [char::verilog::group [read_file $path] "cell\\s*\\(\\s*\"?$name\"?\\s*\\)"]
    return [lindex $found 0]
}

# Entry (row, column) of a table of an arc. A given condition picks the
# arc with that when, and an empty one the arc without a when. A given
# type picks the arc of that timing_type.
proc char::datasheet::entry {body pin related table row column {when *} {type *}} {
    set pin_body [lindex [char::verilog::group $body "pin\\s*\\(\\s*\"?$pin\"?\\s*\\)"] 0]
    foreach timing [char::verilog::groups $pin_body "timing\\s*\\(\\s*\\)"] {
        if {[char::verilog::attribute $timing related_pin] ne $related} {
            continue
        }
        if {$when ne "*" && [char::verilog::attribute $timing when] ne $when} {
            continue
        }
        if {$type ne "*" && [char::verilog::attribute $timing timing_type] ne $type} {
            continue
        }
        set group [char::verilog::group $timing "(?:^|\\s)$table\\s*\\("]
        if {![regexp {values\s*\((.*)\)\s*;} [lindex $group 0] -> text]} {
            error "datasheet: no $table from $related to $pin"
        }
        set rows [regexp -all -inline {"([^"]*)"} $text]
        set values [split [string map {" " ""} [lindex $rows [expr {2 * $row + 1}]]] ","]
        return [lindex $values $column]
    }
    error "datasheet: no [expr {$type eq "*" ? "arc" : "$type arc"}] from $related to $pin"
}

proc char::datasheet::attribute {body name} {
    set value [char::verilog::attribute $body $name]
    if {![string is double -strict $value]} {
        error "datasheet: $name is '$value'"
    }
    return $value
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

proc char::datasheet::table {caption rows} {
    set lines [list $caption "" ".. list-table::" "   :header-rows: 1" ""]
    foreach row $rows {
        set first 1
        foreach field $row {
            lappend lines [expr {$first ? "   * - $field" : "     - $field"}]
            set first 0
        }
    }
    return [concat $lines [list ""]]
}

# Stated swing of a cell in mV, from its description
proc char::datasheet::stated_swing {cell} {
    variable root
    set description [sutrak::validate::read_description [file join $root cells $cell.tcl]]
    if {![dict exists $description swing_mv]} {
        error "datasheet: no swing_mv in cells/$cell.tcl"
    }
    return [dict get $description swing_mv]
}

proc char::datasheet::latch {cell prefix} {
    variable root
    set corners [char::config::corners]
    set values [rows]
    set rows [list [concat Figure $corners]]

    # Rows that signoff simulates
    set swing {"Swing, transparent (mV)"}
    set current {"Tail current (mA)"}
    set toggle {"Highest divided clock, demo block's load (GHz)"}
    foreach corner $corners {
        lappend swing [format %.0f [expr {[dict get $values swing_$prefix $corner] * [stated_swing $cell]}]]
        lappend current [format %.2f [printed ${prefix}_dc $corner itail_ma]]
        lappend toggle [format %.0f [dict get $values ${prefix}_fmax $corner]]
    }
    lappend rows $swing $current $toggle
    if {[dict exists $values hold_$prefix]} {
        set hold {"Held swing over pt x Vsw"}
        foreach corner $corners {
            lappend hold [format %.3f [dict get $values hold_$prefix $corner]]
        }
        lappend rows $hold
    }

    # Rows from the Liberty, at the middle slew and load
    set liberty [dict create]
    foreach corner $corners {
        set body [cell [file join $root lib sutrak_$corner.lib] $cell]
        if {$body ne ""} {
            dict set liberty $corner $body
        }
    }
    if {[dict size $liberty] > 0} {
        foreach {label pin related rise fall} {
            "D to Q, rise and fall (ps)" Q D cell_rise cell_fall
            "CLK to Q, rise and fall (ps)" Q CLK cell_rise cell_fall
            "Setup and hold, D rising (ps)" D CLK rise_constraint rise_constraint
        } {
            set row [list $label]
            foreach corner $corners {
                set body [dict get $liberty $corner]
                if {$label eq "Setup and hold, D rising (ps)"} {
                    lappend row "[constraint $body setup_falling] and [constraint $body hold_falling]"
                } else {
                    lappend row "[format %.2f [entry $body $pin $related $rise 1 1]] and [format %.2f [entry $body $pin $related $fall 1 1]]"
                }
            }
            lappend rows $row
        }
        set row {"D against D_N edge (ps)"}
        foreach corner $corners {
            set body [dict get $liberty $corner]
            lappend row [format %.2f [expr {abs([entry $body Q D cell_rise 1 1] - [entry $body Q D cell_fall 1 1])}]]
        }
        lappend rows $row
        set row {"Static power (mW)"}
        foreach corner $corners {
            lappend row [format %.2f [expr {[attribute [dict get $liberty $corner] cell_leakage_power] / 1e3}]]
        }
        lappend rows $row
    }
    lappend rows [list "Area (µm²)" {*}[lrepeat [llength $corners] [format %.2f [char::liberty::area $cell]]]]
    return $rows
}

# data and selects are the pins whose arcs to Y are given, and mismatch
# labels the delay bench's spread over the data inputs
proc char::datasheet::mux {cell prefix data selects mismatch} {
    variable library
    set corners [char::config::corners]
    set values [rows]
    set rows [list [concat Figure $corners]]

    # Rows that signoff simulates
    set swing {"Swing (mV)"}
    set current {"Tail current (mA)"}
    set spread [list $mismatch]
    foreach corner $corners {
        lappend swing [format %.0f [expr {[dict get $values swing_$prefix $corner] * [stated_swing $cell]}]]
        lappend current [format %.2f [printed ${prefix}_dc $corner itail_ma]]
        lappend spread [format %.4f [dict get $values ${prefix}_mismatch $corner]]
    }
    lappend rows $swing $current

    # Rows from the Liberty, at the middle slew and load. A select's arc is
    # the one without a when, which holds the slowest of its states.
    set bodies [dict create]
    foreach corner $corners {
        set body [cell [file join $library sutrak_$corner.lib] $cell]
        if {$body eq ""} {
            error "datasheet: [file tail $library]/sutrak_$corner.lib has no $cell"
        }
        dict set bodies $corner $body
    }
    foreach related [concat $data $selects] {
        set when [expr {$related in $selects ? "" : "*"}]
        set row [list "$related to Y, rise and fall (ps)"]
        foreach corner $corners {
            set body [dict get $bodies $corner]
            lappend row "[format %.2f [entry $body Y $related cell_rise 1 1 $when]] and [format %.2f [entry $body Y $related cell_fall 1 1 $when]]"
        }
        lappend rows $row
    }
    lappend rows $spread
    set row {"Static power (mW)"}
    foreach corner $corners {
        lappend row [format %.2f [expr {[attribute [dict get $bodies $corner] cell_leakage_power] / 1e3}]]
    }
    lappend rows $row
    lappend rows [list "Area (µm²)" {*}[lrepeat [llength $corners] [format %.2f [char::liberty::area $cell]]]]
    return $rows
}

# Levels come from efpair_dc and the drive into a latch's clock pair
# from the characteriser's own drive decks, which the Liberty leaves out
proc char::datasheet::efpair {cell prefix} {
    variable root
    variable char_run
    set corners [char::config::corners]
    set values [rows]
    set rows [list [concat Figure $corners]]

    # Rows that signoff simulates
    set levels {"Y high and low, below VCC (V)"}
    set swing {"Swing (mV)"}
    set current {"Follower current (mA)"}
    foreach corner $corners {
        set vdd [dict get [char::config::corner $corner] vdd]
        lassign [output_levels ${prefix}_dc $corner $vdd] high low
        lappend levels "[format %.3f [expr {$vdd - $high}]] and [format %.3f [expr {$vdd - $low}]]"
        lappend swing [format %.0f [expr {[dict get $values swing_$prefix $corner] * [stated_swing $cell]}]]
        lappend current [format %.2f [number ${prefix}_dc $corner itail_ma]]
    }
    lappend rows $levels $swing $current

    # Rows from the Liberty, at the middle slew and load
    set delay {"A to Y, rise and fall (ps)"}
    set power {"Static power (mW)"}
    foreach corner $corners {
        set body [cell [file join $root lib sutrak_$corner.lib] $cell]
        if {$body eq ""} {
            error "datasheet: lib/sutrak_$corner.lib has no $cell"
        }
        lappend delay "[format %.2f [entry $body Y A cell_rise 1 1]] and [format %.2f [entry $body Y A cell_fall 1 1]]"
        lappend power [format %.2f [expr {[attribute $body cell_leakage_power] / 1e3}]]
    }
    lappend rows $delay

    # Rows of the drive decks
    set load $char::decks::drive_load_ff
    set drive [list "A to Y into $load fF, rise and fall (ps)"]
    set slew [list "Y slew into $load fF, rise and fall (ps)"]
    foreach corner $corners {
        set result [char::results::efpair [file join $char_run $corner $cell]]
        lassign [dict get $result drive {A Y rise}] rise_delay rise_slew
        lassign [dict get $result drive {A Y fall}] fall_delay fall_slew
        lappend drive "[format %.2f $rise_delay] and [format %.2f $fall_delay]"
        lappend slew "[format %.2f $rise_slew] and [format %.2f $fall_slew]"
    }
    lappend rows $drive $slew $power
    lappend rows [list "Area (µm²)" {*}[lrepeat [llength $corners] [format %.2f [char::liberty::area $cell]]]]
    return $rows
}

# Drive of a cell into its lumped load and into the extracted latch that
# it is made to drive, from the characteriser's drive decks, with the
# change against the lumped figure
proc char::datasheet::drive {cell lumped receiver} {
    variable char_run
    set corners [char::config::corners]
    lassign [char::decks::drive_pins $cell] pin - driven
    lassign [char::decks::outputs $cell] true complement
    set header [list Figure]
    foreach corner $corners {
        lappend header "$corner, $lumped" "$corner, $driven of $receiver"
    }
    set results [dict create]
    foreach corner $corners {
        dict set results $corner [char::results::drive [file join $char_run $corner $cell]]
    }
    set rows [list $header]
    foreach {label edge tag} [list \
        "$pin rise to $true rise (ps)" rise y \
        "$pin fall to $true fall (ps)" fall y \
        "$pin rise to $true and $complement crossing (ps)" rise x \
        "$pin fall to $true and $complement crossing (ps)" fall x] {
        set row [list $label]
        foreach corner $corners {
            set lumped_ps [lindex [dict get $results $corner drive $edge $tag] 0]
            set into_ps [lindex [dict get $results $corner into $edge $tag] 0]
            lappend row [format %.2f $lumped_ps] \
                [format "%.2f (%+.1f %%)" $into_ps [expr {100 * ($into_ps / $lumped_ps - 1)}]]
        }
        lappend rows $row
    }
    return $rows
}

# The driver's arcs come from the Liberty at its middle point, where EN
# slews 60 ps. Enable and disable are timed where the output that moves
# crosses its middle, and Y's capacitance is taken with the driver off.
# Static power is given on only, since off it is the fixture's bias
# branch.
proc char::datasheet::driver {cell prefix} {
    variable library
    set corners [char::config::corners]
    set values [rows]
    set rows [list [concat Figure $corners]]

    # Rows that signoff simulates
    set swing {"Swing (mV)"}
    foreach corner $corners {
        if {![dict exists $values swing_$prefix $corner]} {
            error "datasheet: the run gives no swing_$prefix at $corner"
        }
        lappend swing [format %.0f [expr {[dict get $values swing_$prefix $corner] * [stated_swing $cell]}]]
    }
    lappend rows $swing

    # Rows from the Liberty, at the middle slew and load
    set labels {
        delay   "A to Y, rise and fall (ps)"
        enable  "EN rise to Y, Z to 0 (ps)"
        disable "EN fall to Y, 0 to Z (ps)"
        slews   "Y slew on enable and disable (ps)"
        en_cap  "EN capacitance (fF)"
        y_cap   "Y capacitance, driver off (fF)"
        power   "Static power, on (mW)"
    }
    set table [dict create]
    dict for {key label} $labels {
        dict set table $key [list $label]
    }
    foreach corner $corners {
        set body [cell [file join $library sutrak_$corner.lib] $cell]
        if {$body eq ""} {
            error "datasheet: [file tail $library]/sutrak_$corner.lib has no $cell"
        }
        dict lappend table delay "[format %.2f [entry $body Y A cell_rise 1 1]] and [format %.2f [entry $body Y A cell_fall 1 1]]"
        dict lappend table enable [format %.1f [entry $body Y EN cell_fall 1 1 * three_state_enable]]
        dict lappend table disable [format %.1f [entry $body Y EN cell_rise 1 1 * three_state_disable]]
        dict lappend table slews "[format %.1f [entry $body Y EN fall_transition 1 1 * three_state_enable]] and [format %.1f [entry $body Y EN rise_transition 1 1 * three_state_disable]]"
        dict lappend table en_cap [format %.1f [pin_capacitance $body EN]]
        dict lappend table y_cap [format %.2f [pin_capacitance $body Y]]
        dict lappend table power [format %.2f [expr {[state_power $body {A & EN}] / 1e3}]]
    }
    lappend rows {*}[dict values $table]
    lappend rows [list "Area (µm²)" {*}[lrepeat [llength $corners] [format %.2f [char::liberty::area $cell]]]]
    return $rows
}

# Capacitance of a pin in a cell's Liberty body
proc char::datasheet::pin_capacitance {body pin} {
    set found [char::verilog::group $body "pin\\s*\\(\\s*\"?$pin\"?\\s*\\)"]
    if {$found eq ""} {
        error "datasheet: no pin $pin"
    }
    return [attribute [lindex $found 0] capacitance]
}

# Static power of one state, by its when
proc char::datasheet::state_power {body when} {
    foreach group [char::verilog::groups $body "leakage_power\\s*\\(\\s*\\)"] {
        if {[char::verilog::attribute $group when] eq $when} {
            return [attribute $group value]
        }
    }
    error "datasheet: no static power when $when"
}

# A figure a bench printed, which must be a number
proc char::datasheet::number {bench corner name} {
    set value [printed $bench $corner $name]
    if {![string is double -strict $value] || [string tolower $value] in {nan inf -inf +inf}} {
        error "datasheet: $bench printed $name = '$value' at $corner, not a number"
    }
    return $value
}

# High and low node voltages of Y, which must lie in order below VCC
proc char::datasheet::output_levels {bench corner vdd} {
    set high [number $bench $corner y_high_v]
    set low [number $bench $corner y_low_v]
    if {!(0 < $low && $low < $high && $high < $vdd)} {
        error "datasheet: $bench gives Y high $high V and low $low V at $corner, not two levels in order below VCC ($vdd V)"
    }
    return [list $high $low]
}

proc char::datasheet::constraint {body kind} {
    set data [lindex [char::verilog::group $body "pin\\s*\\(\\s*D\\s*\\)"] 0]
    foreach timing [char::verilog::groups $data "timing\\s*\\(\\s*\\)"] {
        if {[char::verilog::attribute $timing timing_type] eq $kind} {
            set group [char::verilog::group $timing "(?:^|\\s)rise_constraint\\s*\\("]
            regexp {values\s*\((.*)\)\s*;} [lindex $group 0] -> text
            set rows [regexp -all -inline {"([^"]*)"} $text]
            return [format %.2f [lindex [split [string map {" " ""} [lindex $rows 3]] ","] 1]]
        }
    }
    error "datasheet: no $kind on D"
}

# A kit CMOS cell against a sutrak cell, each at its first grid point.
# arcs holds a label, the sutrak output and input, the kit's output and
# input, the when ("" for the arc without one, * for any) and the timing
# type (* for any) for each delay row.
proc char::datasheet::kit {own_cell kit_cell arcs} {
    variable library
    variable kit_library
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $kit_library]
    set kit [cell $path $kit_cell]
    if {$kit eq ""} {
        error "datasheet: $path has no $kit_cell"
    }
    set own [cell [file join $library sutrak_tt.lib] $own_cell]
    if {$own eq ""} {
        error "datasheet: [file tail $library]/sutrak_tt.lib has no $own_cell"
    }
    set rows [list [list Figure "$own_cell (tt, 3.3 V, 27 °C)" "$kit_cell (typical, 1.20 V, 25 °C)"]]
    lappend rows [list "Grid point" "slew 3 ps, load 2 fF" "slew 18.6 ps, load 1 fF"]
    foreach {label pin related kit_pin kit_related when type} $arcs {
        set mine "[format %.2f [entry $own $pin $related cell_rise 0 0 $when $type]] and [format %.2f [entry $own $pin $related cell_fall 0 0 $when $type]]"
        set theirs "[format %.1f [expr {1e3 * [entry $kit $kit_pin $kit_related cell_rise 0 0 $when $type]}]] and [format %.1f [expr {1e3 * [entry $kit $kit_pin $kit_related cell_fall 0 0 $when $type]}]]"
        lappend rows [list $label $mine $theirs]
    }
    lappend rows [list "Static power" "[format %.2f [expr {[attribute $own cell_leakage_power] / 1e3}]] mW" \
        "[format %.1f [attribute $kit cell_leakage_power]] pW"]
    lappend rows [list "Area (µm²)" [format %.2f [attribute $own area]] [format %.2f [attribute $kit area]]]
    return $rows
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

proc char::datasheet::write {} {
    variable root
    variable run
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set lines [list ".. generated by char/datasheet.tcl from lib/*.lib and the run of" \
        "   'make check' at commit $commit (build/signoff/sutrak/spec/values.csv," \
        "   its bench logs and build/char)" ""]
    set load [lindex $char::decks::loads_ff 1]
    set clock_load $char::decks::drive_load_ff
    set receiver $char::decks::clock_receiver
    lappend lines {*}[table "The measured figures of sutrak_latch_1 are given below." [latch sutrak_latch_1 latch]]
    lappend lines {*}[table "The table below gives the D to Q of sutrak_latch_1 into the D pair of a transparent sutrak_latch_1, beside the Liberty's middle point ($load fF), with the change in parentheses." \
        [drive sutrak_latch_1 "$load fF" sutrak_latch_1]]
    lappend lines {*}[table "The measured figures of sutrak_ptlatch_1 are given below." [latch sutrak_ptlatch_1 ptlatch]]
    lappend lines {*}[table "The table below gives the D to Q of sutrak_ptlatch_1 into the D pair of a transparent sutrak_ptlatch_1, beside the Liberty's middle point ($load fF), with the change in parentheses." \
        [drive sutrak_ptlatch_1 "$load fF" sutrak_ptlatch_1]]
    lappend lines {*}[table "The measured figures of sutrak_mux2_1 are given below." \
        [mux sutrak_mux2_1 mux2 {A B} {S} "A to Y against B to Y (ps)"]]
    if {"sutrak_mux4_1" in [char::config::library cells]} {
        lappend lines {*}[table "The measured figures of sutrak_mux4_1 are given below." \
            [mux sutrak_mux4_1 mux4 {A B C D} {S0 S1} "Spread of A, B, C and D to Y (ps)"]]
    }
    lappend lines {*}[table "The measured figures of sutrak_efpair_1 are given below." [efpair sutrak_efpair_1 efpair]]
    lappend lines {*}[table "The table below gives the drive of sutrak_efpair_1 into the clock pair of $receiver, beside its drive into $clock_load fF on each output, with the change in parentheses." \
        [drive sutrak_efpair_1 "$clock_load fF" $receiver]]
    if {"sutrak_ocdrv_1" in [char::config::library cells]} {
        lappend lines {*}[table "The measured figures of sutrak_ocdrv_1 are given below." [driver sutrak_ocdrv_1 ocdrv]]
    }
    lappend lines {*}[table "The table below sets sutrak_latch_1 beside the kit's CMOS latch." \
        [kit sutrak_latch_1 sg13g2_dlhq_1 {"D to Q, rise and fall (ps)" Q D Q D * * "Enable to Q, rise and fall (ps)" Q CLK Q GATE * *}]]
    lappend lines {*}[table "The table below sets sutrak_mux2_1 beside the kit's CMOS mux." \
        [kit sutrak_mux2_1 sg13g2_mux2_1 {"A to Y, rise and fall (ps)" Y A X A0 * * "B to Y, rise and fall (ps)" Y B X A1 * *}]]
    if {"sutrak_mux4_1" in [char::config::library cells]} {
        lappend lines {*}[table "The table below sets sutrak_mux4_1 beside the kit's CMOS 4:1 mux. The select rows take the arc without a when, which holds the slowest state in both libraries." \
            [kit sutrak_mux4_1 sg13g2_mux4_1 {"A to Y, rise and fall (ps)" Y A X A0 * * \
                "S0 to Y, rise and fall (ps)" Y S0 X S0 {} * "S1 to Y, rise and fall (ps)" Y S1 X S1 {} *}]]
    }
    if {"sutrak_ocdrv_1" in [char::config::library cells]} {
        lappend lines {*}[table "The table below sets sutrak_ocdrv_1 beside the kit's three-state buffer." \
            [kit sutrak_ocdrv_1 sg13g2_ebufn_2 {"A to Y, rise and fall (ps)" Y A Z A * combinational \
                "Enable to Y, rise and fall (ps)" Y EN Z TE_B * three_state_enable}]]
    }
    set path [file join $root doc cells_tables.rst]
    set handle [open $path w]
    puts -nonewline $handle [join $lines "\n"]
    close $handle
    puts "datasheet: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {[catch {char::config::load; char::datasheet::write} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
