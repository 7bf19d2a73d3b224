# ----------------------------------------------------------------------
# char.tcl   latch, mux, mux4 and efpair characteriser cases
# ----------------------------------------------------------------------

namespace eval tests::char {
    variable cell       sutrak_latch_1
    variable mux        sutrak_mux2_1
    variable mux4       sutrak_mux4_1
    variable tail_ma    2.5
    variable leakage_tolerance 0.10

    # Small-signal cases: name prefix, pins compared, and each pair driven
    # with the other pairs' states as in char's capacitance decks
    variable ac_cells {
        sutrak_latch_1   {prefix ""    pins {D CLK CLK_N}}
        sutrak_ptlatch_1 {prefix pt_   pins {D CLK CLK_N}}
        sutrak_mux2_1    {prefix mux_  pins {A A_N B B_N S S_N}}
        sutrak_mux4_1    {prefix mux4_ pins {A A_N B B_N C C_N D D_N S0 S0_N S1 S1_N}}
        sutrak_efpair_1  {prefix ef_   pins {A A_N}}
    }
    variable ac_pairs {
        sutrak_latch_1   {D {{CLK 0} {CLK 1}} CLK {{D 0} {D 1}}}
        sutrak_ptlatch_1 {D {{CLK 0} {CLK 1}} CLK {{D 0} {D 1}}}
        sutrak_mux2_1    {A {{S 0 B 0} {S 1 B 0}} B {{S 1 A 0} {S 0 A 0}} S {{A 0 B 1} {A 1 B 0}}}
        sutrak_mux4_1    {
            A  {{S0 0 S1 0 B 0 C 0 D 0} {S0 1 S1 0 B 0 C 0 D 0}}
            B  {{S0 1 S1 0 A 0 C 0 D 0} {S0 0 S1 0 A 0 C 0 D 0}}
            C  {{S0 0 S1 1 A 0 B 0 D 0} {S0 1 S1 1 A 0 B 0 D 0}}
            D  {{S0 1 S1 1 A 0 B 0 C 0} {S0 0 S1 1 A 0 B 0 C 0}}
            S0 {{A 0 B 1 C 0 D 1 S1 0} {A 1 B 0 C 1 D 0 S1 0}}
            S1 {{A 0 C 1 B 0 D 0 S0 0} {A 1 C 0 B 0 D 0 S0 0}}
        }
        sutrak_efpair_1  {A {{}}}
    }
    variable corners    {tt slow}
    variable frequency  1e9
    variable amplitude  1.0
    variable shares     {0 0.25 0.5 0.75 1}
    variable weights    {1 4 2 4 1}
    variable tolerance  0.15
    variable tool       ""
    variable scratch    ""

    # Second simulation of the efpair's drive into a latch's clock pair:
    # its own sources, loads and time step, measured from the waveforms.
    # Delays must agree within drive_delay_ps, slews within drive_slew_ps.
    variable efpair         sutrak_efpair_1
    variable drive_step_ps  0.05
    variable drive_delay_ps 0.03
    variable drive_slew_ps  0.03
}

# ----------------------------------------------------------------------
# Characteriser and helpers
# ----------------------------------------------------------------------

# char/ in an interpreter of its own, with the signoff files read once
proc tests::char::load {} {
    variable tool
    set tool [interp create]
    $tool eval [list source [file join $tests::root char char.tcl]]
    $tool eval char::config::load
}

proc tests::char::call {args} {
    variable tool
    return [$tool eval $args]
}

proc tests::char::attempt {args} {
    variable tool
    set code [catch {$tool eval $args} result]
    return [list $code $result]
}

proc tests::char::input {name} {
    set path [file join $tests::root tests cases $name]
    if {![file readable $path]} {
        error "no case file $path"
    }
    return $path
}

proc tests::char::near {value expected {tolerance 1e-9}} {
    return [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
}

# Capacitance of a pin of the latch in char's own Liberty, in fF
proc tests::char::listed {corner pin {cell ""}} {
    if {$cell eq ""} {
        set cell $tests::char::cell
    }
    set path [file join $tests::root build lib sutrak_$corner.lib]
    if {![file readable $path]} {
        error "no $path, which make char writes"
    }
    set text [tests::read_file $path]
    set body [lindex [call char::verilog::group $text "cell\\s*\\(\\s*$cell\\s*\\)"] 0]
    set pin_body [lindex [call char::verilog::group $body "pin\\s*\\(\\s*$pin\\s*\\)"] 0]
    if {![regexp {capacitance\s*:\s*([^;\s]+)\s*;} $pin_body -> value] || ![string is double -strict $value]} {
        error "$path gives no capacitance for $cell pin $pin"
    }
    return $value
}

# ----------------------------------------------------------------------
# Synthetic characterisation folders
# ----------------------------------------------------------------------

# A copy of the typical corner's folder of the latch, or of another cell
proc tests::char::copy {name {cell ""}} {
    variable scratch
    if {$cell eq ""} {
        set cell $tests::char::cell
    }
    set source [file join $tests::root build char tt $cell]
    if {![file isdirectory $source]} {
        error "no $source, which make char writes"
    }
    set folder [file join $scratch $name]
    file copy $source $folder
    return $folder
}

# Printed values of one log changed, or dropped where the new value is empty
proc tests::char::damage {folder job changes} {
    set path [file join $folder $job deck.log]
    set lines {}
    set found {}
    foreach line [split [tests::read_file $path] "\n"] {
        if {[regexp {^(\w+) = } $line -> name] && [dict exists $changes $name]} {
            lappend found $name
            set value [dict get $changes $name]
            if {$value eq ""} {
                continue
            }
            set line "$name = $value"
        }
        lappend lines $line
    }
    foreach name [dict keys $changes] {
        if {$name ni $found} {
            error "$path prints no $name"
        }
    }
    tests::write_file $path [join $lines "\n"]
}

proc tests::char::latch {folder} {
    return [attempt char::results::latch $folder]
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

proc tests::char::cases {} {
    variable scratch
    variable corners
    if {[catch {
        set scratch [tests::scratch char]
        load
    } reason]} {
        foreach name [names] {
            tests::declare $name
            tests::record $name "setup: $reason" 1
        }
        return
    }

    # Small-signal runs
    foreach corner $corners {
        foreach ac_cell [dict keys $tests::char::ac_cells] {
            set own [ac_names $corner $ac_cell]
            foreach name $own {
                tests::declare $name
            }
            if {[catch {ac_queue $corner $ac_cell} reason]} {
                foreach name $own {
                    tests::record $name "setup: $reason" 1
                }
            }
        }
    }

    # Second simulation of the efpair's drive
    foreach corner $corners {
        set name char_ef_drive_$corner
        tests::declare $name
        if {[catch {drive_queue $corner} reason]} {
            tests::record $name "setup: $reason" 1
        }
    }

    log_cases
    latch_cases
    verilog_cases
    config_cases
    mux_cases
    mux_view_cases
    mux4_cases
    mux4_view_cases
    efpair_cases
    efpair_view_cases
    datasheet_cases
}

# The conventional latch's cases keep their names, the PT latch's carry pt_
proc tests::char::ac_names {corner {ac_cell sutrak_latch_1}} {
    variable ac_cells
    set prefix char_ac_[dict get $ac_cells $ac_cell prefix]$corner
    set names {}
    foreach pin [dict get $ac_cells $ac_cell pins] {
        lappend names ${prefix}_$pin
    }
    if {$corner eq "tt" && $ac_cell eq "sutrak_latch_1"} {
        lappend names char_ac_doubled
    }
    return $names
}

# Every case name, for a setup that fails before the cases are declared
proc tests::char::names {} {
    variable corners
    set names {
        char_log_missing char_log_error char_log_garbled char_log_not_finite char_log_good
        char_latch_copy char_latch_no_value char_latch_no_log char_latch_zero_delay
        char_latch_tiny_delay char_latch_zero_slew char_latch_no_window
        char_latch_swing_first char_latch_swing_last char_latch_range_first char_latch_range_last
        char_verilog_middle char_verilog_garbled_middle char_verilog_garbled_corner
        char_verilog_limit_rise char_verilog_limit_fall char_verilog_limit_negative
        char_verilog_no_window char_verilog_no_hold char_verilog_no_cell char_verilog_no_liberty
        char_level_sum char_level_letter char_level_command char_level_fraction
        char_corner_unknown char_level_no_pin char_config_no_file char_frame_no_netlist
        char_mux_copy char_mux_no_value char_mux_no_log char_mux_garbled char_mux_zero_delay
        char_mux_tiny_slew char_mux_side_first char_mux_side_last char_mux_select_first
        char_mux_select_last char_mux_swing_first char_mux_swing_last char_mux_range_first
        char_mux_range_last char_mux_slower_sizes char_mux_select_same char_mux_balanced
        char_mux_liberty_select char_mux_liberty_data char_mux_liberty_missing char_mux_leakage_hand
        char_mux_verilog_arcs char_mux_verilog_no_plain char_mux_verilog_two_plain
        char_mux_verilog_garbled_when char_mux_verilog_not_combinational char_mux_verilog_no_pin
        char_mux_condition_name char_mux_condition_symbol
        char_mux4_copy char_mux4_no_value char_mux4_no_log char_mux4_garbled char_mux4_not_finite
        char_mux4_no_state char_mux4_side_first char_mux4_side_last char_mux4_free_first
        char_mux4_free_last char_mux4_when_first char_mux4_when_last char_mux4_swing_first
        char_mux4_swing_last char_mux4_range_first char_mux4_range_last char_mux4_still
        char_mux4_no_held char_mux4_balanced char_mux4_liberty_whens char_mux4_liberty_select
        char_mux4_liberty_leakage char_mux4_leakage_hand char_mux4_verilog_arcs
        char_datasheet_mux4_kit
        char_ef_copy char_ef_no_value char_ef_no_log char_ef_garbled char_ef_zero_delay
        char_ef_tiny_delay char_ef_swing_first char_ef_swing_last char_ef_range_first
        char_ef_range_last char_ef_balanced char_ef_drive_load char_ef_edges char_ef_drive_edges
        char_ef_liberty_missing char_ef_leakage_hand char_ef_verilog_arcs char_ef_verilog_no_arc
        char_ef_verilog_other_pin char_datasheet_ef_table char_datasheet_ef_levels_swapped char_datasheet_ef_high_above
        char_datasheet_ef_low_below char_datasheet_ef_missing char_datasheet_ef_garbled char_datasheet_ef_no_drive
        char_ef_drive_tt char_ef_drive_slow
    }
    foreach corner $corners {
        foreach ac_cell [dict keys $tests::char::ac_cells] {
            lappend names {*}[ac_names $corner $ac_cell]
        }
    }
    return $names
}

# ----------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------

proc tests::char::log_cases {} {
    tests::check char_log_missing {
        set path [file join $tests::char::scratch absent deck.log]
        tests::refused [tests::char::attempt char::results::read_log $path] "no log" $path
    }

    tests::check char_log_error {
        tests::refused [tests::char::attempt char::results::read_log \
            [tests::char::input char_log_error.txt]] char_log_error.txt "Error: measure"
    }

    tests::check char_log_garbled {
        tests::refused [tests::char::attempt char::results::read_log \
            [tests::char::input char_log_garbled.txt]] q0_d 'abc' "not a number"
    }

    # Tcl counts nan and inf as doubles, and an infinite delay passes the
    # delay check into the Liberty
    tests::check char_log_not_finite {
        set problems {}
        foreach name {char_log_nan.txt char_log_inf.txt} {
            set problem [tests::refused [tests::char::attempt char::results::read_log \
                [tests::char::input $name]] q0_d "not a number"]
            if {$problem ne ""} {
                lappend problems "$name: $problem"
            }
        }
        join $problems {; }
    }

    tests::check char_log_good {
        set values [tests::char::call char::results::read_log [tests::char::input char_log_good.txt]]
        set expected {q0_d 2.585794e-12 q0_s 3.945919e-12 q0_w 2.416690e-01}
        if {[lsort -stride 2 $values] ne [lsort -stride 2 $expected]} {
            string cat "read $values, expected $expected"
        }
    }
}

# ----------------------------------------------------------------------
# One latch at one corner
# ----------------------------------------------------------------------

proc tests::char::latch_cases {} {
    tests::check char_latch_copy {tests::char::untouched}

    tests::check char_latch_no_value {
        set folder [tests::char::copy latch_no_value]
        tests::char::damage $folder data_rise {q4_d ""}
        tests::refused [tests::char::latch $folder] data_rise/deck.log "gives no q4_d"
    }

    tests::check char_latch_no_log {
        set folder [tests::char::copy latch_no_log]
        file delete [file join $folder leakage deck.log]
        tests::refused [tests::char::latch $folder] "no log" leakage/deck.log
    }

    tests::check char_latch_zero_delay {
        set folder [tests::char::copy latch_zero_delay]
        tests::char::damage $folder data_rise {q4_d 0.000000e+00}
        tests::refused [tests::char::latch $folder] data_rise/deck.log "q4 gives a delay of 0"
    }

    tests::check char_latch_tiny_delay {tests::char::tiny_delay}

    tests::check char_latch_zero_slew {
        set folder [tests::char::copy latch_zero_slew]
        tests::char::damage $folder clock_fall {n2_s 0.000000e+00}
        tests::refused [tests::char::latch $folder] clock_fall/deck.log "n2 gives" "slew of 0"
    }

    tests::check char_latch_no_window {
        set folder [tests::char::copy latch_no_window]
        tests::char::damage $folder setup_rise_6_6 {window 0.000000e+00}
        tests::refused [tests::char::latch $folder] setup_rise_6_6/deck.log "window"
    }

    # Both orders of two values below every real one, in the first and
    # the last log read
    tests::check char_latch_swing_first {tests::char::swing latch_swing_first 0.20 0.21}
    tests::check char_latch_swing_last {tests::char::swing latch_swing_last 0.21 0.20}

    # Both orders of two values outside every real capacitance sample
    tests::check char_latch_range_first {tests::char::range latch_range_first 0.2e-15 20e-15}
    tests::check char_latch_range_last {tests::char::range latch_range_last 20e-15 0.2e-15}
}

# An untouched copy gives the Liberty's own pin capacitances
proc tests::char::untouched {} {
    set folder [copy latch_copy]
    lassign [latch $folder] code result
    if {$code != 0} {
        return "the untouched copy failed: $result"
    }
    set problems {}
    foreach pin {D CLK} {
        set read [format %.4f [dict get $result capacitance $pin]]
        set expected [listed tt $pin]
        if {$read != $expected} {
            lappend problems "$pin reads $read fF, the Liberty gives $expected fF"
        }
    }
    return [join $problems {; }]
}

proc tests::char::tiny_delay {} {
    set folder [copy latch_tiny_delay]
    damage $folder data_rise {q4_d 1.000000e-18}
    lassign [latch $folder] code result
    if {$code != 0} {
        return "a delay of 1e-18 s was refused: $result"
    }
    set delay [lindex [dict get $result delay {D Q rise}] 4]
    if {![near $delay 1e-6 1e-12]} {
        return "delay 4 of D to Q rise reads $delay ps, expected 1e-6 ps"
    }
    return ""
}

# Smallest output swing, between the first log read and the last
proc tests::char::swing {name first last} {
    set folder [copy $name]
    damage $folder data_rise [list q0_w $first]
    damage $folder clock_fall [list n8_w $last]
    lassign [latch $folder] code result
    if {$code != 0} {
        return "latch failed: $result"
    }
    set expected [expr {min($first, $last)}]
    set swing [dict get $result swing]
    if {![near $swing $expected]} {
        return "swing reads $swing V, expected $expected V"
    }
    return ""
}

# Range of D's capacitance samples, between the first sample and the last
proc tests::char::range {name first last} {
    set folder [copy $name]
    damage $folder capacitance [list c_d_0_rise $first c_d_1_fall $last]
    lassign [latch $folder] code result
    if {$code != 0} {
        return "latch failed: $result"
    }
    lassign [dict get $result capacitance_range D] low high
    set expected_low [expr {min($first, $last) * 1e15}]
    set expected_high [expr {max($first, $last) * 1e15}]
    if {![near $low $expected_low] || ![near $high $expected_high]} {
        return "D ranges from $low to $high fF, expected $expected_low to $expected_high fF"
    }
    return ""
}

# ----------------------------------------------------------------------
# Verilog models from Liberty
# ----------------------------------------------------------------------

proc tests::char::verilog_cases {} {
    tests::check char_verilog_middle {
        set value [tests::char::call char::verilog::middle \
            [tests::read_file [tests::char::input char_tables.lib]] cell_rise]
        if {![tests::char::near $value 5.0]} {
            string cat "the middle of cell_rise reads $value, expected 5.0000"
        }
    }

    tests::check char_verilog_garbled_middle {
        tests::refused [tests::char::attempt char::verilog::middle \
            [tests::read_file [tests::char::input char_tables.lib]] cell_fall] cell_fall 'abc'
    }

    tests::check char_verilog_garbled_corner {
        tests::refused [tests::char::attempt char::verilog::middle \
            [tests::read_file [tests::char::input char_tables.lib]] rise_transition] rise_transition 'abc'
    }

    tests::check char_verilog_limit_rise {tests::char::limits char_limits_rise.lib 0.8125 0.5625}
    tests::check char_verilog_limit_fall {tests::char::limits char_limits_fall.lib 0.8125 0.5625}
    tests::check char_verilog_limit_negative {tests::char::limits char_limits_negative.lib 0.8125 -0.5}

    tests::check char_verilog_no_window {
        set path [file join $tests::char::scratch verilog_no_window sutrak_latch_1.v]
        tests::refused [tests::char::attempt char::verilog::write $path sutrak_latch_1 \
            [tests::char::input char_limits_empty.lib]] "leave no window"
    }

    tests::check char_verilog_no_hold {
        set path [file join $tests::char::scratch verilog_no_hold sutrak_latch_1.v]
        tests::refused [tests::char::attempt char::verilog::write $path sutrak_latch_1 \
            [tests::char::input char_limits_no_hold.lib]] "no hold check on D"
    }

    tests::check char_verilog_no_cell {
        set path [file join $tests::char::scratch verilog_no_cell sutrak_ptlatch_1.v]
        tests::refused [tests::char::attempt char::verilog::write $path sutrak_ptlatch_1 \
            [tests::char::input char_limits_rise.lib]] "has no cell sutrak_ptlatch_1"
    }

    tests::check char_verilog_no_liberty {
        set library [file join $tests::char::scratch absent.lib]
        set path [file join $tests::char::scratch verilog_no_liberty sutrak_latch_1.v]
        tests::refused [tests::char::attempt char::verilog::write $path sutrak_latch_1 $library] \
            "no Liberty" absent.lib
    }
}

# Setup and hold limits written from a snippet as one window check, each
# the larger of its two middle entries
proc tests::char::limits {snippet setup hold} {
    variable scratch
    variable cell
    set path [file join $scratch verilog_[file rootname $snippet] $cell.v]
    call char::verilog::write $path $cell [input $snippet]
    set text [tests::read_file $path]
    if {![regexp {\$setuphold\(negedge CLK, D, ([^,]+), ([^)]+)\);} $text -> first second]} {
        return "no \$setuphold line"
    }
    set problems {}
    if {![near $first $setup]} {
        lappend problems "setup limit is $first ps, expected $setup ps"
    }
    if {![near $second $hold]} {
        lappend problems "hold limit is $second ps, expected $hold ps"
    }
    return [join $problems {; }]
}

# ----------------------------------------------------------------------
# Corners and levels
# ----------------------------------------------------------------------

proc tests::char::config_cases {} {
    tests::check char_level_sum {
        set value [tests::char::call char::config::level "vdd - 0.25" 3.3]
        if {![tests::char::near $value 3.05]} {
            string cat "vdd - 0.25 at 3.3 V reads $value V"
        }
    }

    tests::check char_level_letter {
        tests::refused [tests::char::attempt char::config::level "vdd - x" 3.3] "'vdd - x'"
    }

    tests::check char_level_command {
        tests::refused [tests::char::attempt char::config::level "rm -rf" 3.3] "'rm -rf'"
    }

    # Two integers in a quotient must not be divided as integers
    tests::check char_level_fraction {
        set value [tests::char::call char::config::level "vdd - 1/4" 3.3]
        if {![tests::char::near $value 3.05]} {
            string cat "vdd - 1/4 at 3.3 V reads $value V"
        }
    }

    tests::check char_corner_unknown {
        tests::refused [tests::char::attempt char::config::corner nocorner] "no corner nocorner"
    }

    tests::check char_level_no_pin {
        tests::refused [tests::char::attempt char::config::levels sutrak_latch_1 VBIAS 3.3] \
            "no levels for VBIAS"
    }

    tests::check char_config_no_file {
        set path [file join $tests::char::scratch absent.toml]
        tests::refused [tests::char::attempt char::config::read_toml $path] "no file" $path
    }

    tests::check char_frame_no_netlist {
        tests::refused [tests::char::attempt char::decks::frame sutrak_nocell_1 tt "frame" {}] \
            "no extracted netlist" sutrak_nocell_1.spice
    }
}

# ----------------------------------------------------------------------
# Input capacitance, small signal
# ----------------------------------------------------------------------

# Each pair is driven differentially at points across its swing, in
# each held state of the other pairs
proc tests::char::ac_deck {corner cell} {
    variable frequency
    variable amplitude
    variable shares
    variable ac_pairs
    set vdd [dict get [call char::config::corner $corner] vdd]
    set pairs [dict get $ac_pairs $cell]
    set levels [dict create]
    set sources {}
    foreach pin [all_pairs $cell] {
        dict set levels $pin [call char::config::levels $cell $pin $vdd]
        lassign [dict get $levels $pin] low high
        set source v[string tolower $pin]
        lappend sources "$source $pin 0 DC $low AC 0" "${source}_n ${pin}_N 0 DC $high AC 0 180"
    }
    set lines [call char::decks::frame $cell $corner "input capacitance, small signal" $sources]

    # Some operating points of the sized latch at slow failed without a
    # 1 TOhm shunt from every node to ground, and one of the latch with two
    # emitters in its CLK_N device failed at slow with the shunt until gmin
    # was lowered from the default 1e-12 S to 1e-15 S
    lappend lines ".option rshunt=1e12 gmin=1e-15"
    lappend lines ".control" "alter cload = 2e-15" "alter cload_n = 2e-15"

    set half [expr {$amplitude / 2}]
    dict for {pin states} $pairs {
        set source v[string tolower $pin]
        lassign [dict get $levels $pin] low high
        foreach other [all_pairs $cell] {
            set magnitude [expr {$other eq $pin ? $half : 0}]
            set held v[string tolower $other]
            lappend lines "alter @$held\[acmag\] = $magnitude" "alter @${held}_n\[acmag\] = $magnitude"
        }
        set index 0
        foreach state $states {
            dict for {other level} $state {
                lassign [dict get $levels $other] held_low held_high
                set held v[string tolower $other]
                lappend lines "alter @$held\[dc\] = [expr {$level ? $held_high : $held_low}]" \
                    "alter @${held}_n\[dc\] = [expr {$level ? $held_low : $held_high}]"
            }
            set point 0
            foreach share $shares {
                set true [expr {$low + $share * ($high - $low)}]
                set complement [expr {$high - $share * ($high - $low)}]
                set tag c_[string tolower $pin]_${index}_$point
                set complement_tag c_[string tolower $pin]_n_${index}_$point
                lappend lines "alter @$source\[dc\] = $true" "alter @${source}_n\[dc\] = $complement" \
                    "ac lin 1 $frequency $frequency" \
                    "let $tag = 2 * abs(imag(i($source))) / (2 * pi * $frequency * $amplitude)" \
                    "let $complement_tag = 2 * abs(imag(i(${source}_n))) / (2 * pi * $frequency * $amplitude)" \
                    "print $tag $complement_tag"
                incr point
            }
            incr index
        }
    }
    lappend lines ".endc" ".end"
    return $lines
}

# Every pair of a cell, driven or held
proc tests::char::all_pairs {cell} {
    variable ac_pairs
    set found [dict keys [dict get $ac_pairs $cell]]
    foreach states [dict values [dict get $ac_pairs $cell]] {
        foreach state $states {
            lappend found {*}[dict keys $state]
        }
    }
    return [lsort -unique $found]
}

proc tests::char::ac_queue {corner cell} {
    variable scratch
    variable ac_cells
    set folder [file join $scratch ac_[dict get $ac_cells $cell prefix]$corner]
    file mkdir $folder
    tests::write_file [file join $folder deck.sp] "[join [ac_deck $corner $cell] "\n"]\n"
    set init [file join $tests::kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "no $init"
    }
    file copy $init $folder
    set command [list env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b deck.sp]
    tests::job [lindex [ac_names $corner $cell] 0] $folder ngspice $command \
        [list tests::char::ac_judge $corner $folder $cell]
}

# Capacitance of each compared pin in fF, Simpson's mean over the swing
# and then the mean over the held states
proc tests::char::ac_figures {folder cell} {
    variable weights
    variable ac_cells
    variable ac_pairs
    set values [call char::results::read_log [file join $folder ngspice.out]]
    call char::results::read_log [file join $folder ngspice.err]
    set figures [dict create]
    foreach pin [dict get $ac_cells $cell pins] {
        set count [llength [dict get $ac_pairs $cell [string map {_N {}} $pin]]]
        set states {}
        for {set index 0} {$index < $count} {incr index} {
            set sum 0.0
            set point 0
            foreach weight $weights {
                set tag c_[string tolower $pin]_${index}_$point
                set sum [expr {$sum + $weight * [call char::results::value $values $tag $folder/ngspice.out]}]
                incr point
            }
            lappend states [expr {$sum / [tcl::mathop::+ {*}$weights] * 1e15}]
        }
        dict set figures $pin [expr {[tcl::mathop::+ {*}$states] / $count}]
    }
    return $figures
}

# Why char's figure is not within the tolerance of the AC one, or ""
proc tests::char::agree {pin listed measured} {
    variable tolerance
    if {![string is double -strict $measured] || $measured <= 0} {
        error "the AC capacitance of $pin is '$measured'"
    }
    set apart [expr {abs($listed - $measured) / $measured}]
    if {$apart > $tolerance} {
        return [format "char gives %.3f fF for %s, the AC run %.3f fF (%.0f %% apart)" \
            $listed $pin $measured [expr {100 * $apart}]]
    }
    return ""
}

proc tests::char::ac_judge {corner folder cell status} {
    set names [ac_names $corner $cell]
    set problem [tests::status_problem $status ngspice]
    if {$problem eq "" && $status != 0} {
        set problem "ngspice exit $status: [tests::tail [file join $folder ngspice.err]]"
    }
    set outcome {}
    if {$problem eq "" && [catch {ac_compare $corner $folder $cell} outcome]} {
        set problem $outcome
    }
    tests::record_each $names $problem $outcome
}

# Reasons of the corner's cases in the order of their names, with the
# figures kept in figures.txt
proc tests::char::ac_compare {corner folder cell} {
    set doubled [expr {"char_ac_doubled" in [ac_names $corner $cell]}]
    variable ac_cells
    set figures [ac_figures $folder $cell]
    set reasons {}
    set rows {}
    set missed {}
    foreach pin [dict get $ac_cells $cell pins] {
        set measured [dict get $figures $pin]
        set listed [listed $corner $pin $cell]
        lappend reasons [agree $pin $listed $measured]
        lappend rows [format "%-4s %8.3f %8.3f" $pin $measured $listed]

        # A doubled figure must be caught
        if {$doubled && [agree $pin [expr {2 * $listed}] $measured] eq ""} {
            lappend missed $pin
        }
    }
    tests::write_file [file join $folder figures.txt] "pin     ac_fF  char_fF\n[join $rows "\n"]\n"
    if {$doubled} {
        if {[llength $missed] > 0} {
            lappend reasons "twice char's figure passed at [join $missed { and }]"
        } else {
            lappend reasons ""
        }
    }
    return $reasons
}

# ----------------------------------------------------------------------
# One mux at one corner
# ----------------------------------------------------------------------

proc tests::char::mux {folder} {
    return [attempt char::results::mux $folder]
}

proc tests::char::mux_copy {name} {
    return [copy $name $tests::char::mux]
}

proc tests::char::mux_cases {} {
    tests::check char_mux_copy {tests::char::mux_untouched}

    tests::check char_mux_no_value {
        set folder [tests::char::mux_copy mux_no_value]
        tests::char::damage $folder select_rise_01 {y4_d ""}
        tests::refused [tests::char::mux $folder] select_rise_01/deck.log "gives no y4_d"
    }

    tests::check char_mux_no_log {
        set folder [tests::char::mux_copy mux_no_log]
        file delete [file join $folder b_fall_1 deck.log]
        tests::refused [tests::char::mux $folder] "no log" b_fall_1/deck.log
    }

    tests::check char_mux_garbled {
        set folder [tests::char::mux_copy mux_garbled]
        tests::char::damage $folder leakage {p_1_0_1 abc}
        tests::refused [tests::char::mux $folder] leakage/deck.log "p_1_0_1 is 'abc'"
    }

    tests::check char_mux_zero_delay {
        set folder [tests::char::mux_copy mux_zero_delay]
        tests::char::damage $folder a_fall_1 {n7_d 0.000000e+00}
        tests::refused [tests::char::mux $folder] a_fall_1/deck.log "n7 gives a delay of 0"
    }

    tests::check char_mux_tiny_slew {tests::char::mux_tiny_slew}

    # Both orders of the unselected input's two states, and of S's two
    # states of A and B
    tests::check char_mux_side_first {tests::char::mux_side mux_side_first 9e-12 8e-12}
    tests::check char_mux_side_last {tests::char::mux_side mux_side_last 8e-12 9e-12}
    tests::check char_mux_select_first {tests::char::mux_select mux_select_first 9e-12 8e-12}
    tests::check char_mux_select_last {tests::char::mux_select mux_select_last 8e-12 9e-12}

    tests::check char_mux_swing_first {tests::char::mux_swing mux_swing_first 0.20 0.21}
    tests::check char_mux_swing_last {tests::char::mux_swing mux_swing_last 0.21 0.20}
    tests::check char_mux_range_first {tests::char::mux_range mux_range_first 0.2e-15 30e-15}
    tests::check char_mux_range_last {tests::char::mux_range mux_range_last 30e-15 0.2e-15}

    tests::check char_mux_slower_sizes {
        tests::refused [tests::char::attempt char::results::slower {{1 2} {1 2}} {{1 2 3} {1 2 3}}] \
            "unequal sizes"
    }

    tests::check char_mux_select_same {
        tests::refused [tests::char::attempt char::decks::mux_select $tests::char::mux tt rise 1 1] \
            "A and B opposite"
    }

    tests::check char_mux_balanced {tests::char::mux_balanced}
}

# An untouched copy gives the Liberty's own pin capacitances
proc tests::char::mux_untouched {} {
    variable mux
    set folder [mux_copy mux_copy]
    lassign [mux $folder] code result
    if {$code != 0} {
        return "the untouched copy failed: $result"
    }
    set problems {}
    foreach pin {A A_N B B_N S S_N} {
        set read [format %.4f [dict get $result capacitance $pin]]
        set expected [listed tt $pin $mux]
        if {$read != $expected} {
            lappend problems "$pin reads $read fF, the Liberty gives $expected fF"
        }
    }
    return [join $problems {; }]
}

# A slew of 1e-18 s is kept, in the state whose delay is the larger
proc tests::char::mux_tiny_slew {} {
    set folder [mux_copy mux_tiny_slew]
    damage $folder a_fall_1 {n7_d 5.000000e-11 n7_s 1.000000e-18}
    lassign [mux $folder] code result
    if {$code != 0} {
        return "a slew of 1e-18 s was refused: $result"
    }
    set slew [lindex [dict get $result slew {A Y_N rise}] 7]
    if {![near $slew 1e-6 1e-12]} {
        return "slew 7 of A to Y_N rise reads $slew ps, expected 1e-6 ps"
    }
    return ""
}

# A to Y rise takes the slower state of B, with that state's slew
proc tests::char::mux_side {name low high} {
    set folder [mux_copy $name]
    damage $folder a_rise_0 [list y4_d $low y4_s 5.000000e-12]
    damage $folder a_rise_1 [list y4_d $high y4_s 7.000000e-12]
    lassign [mux $folder] code result
    if {$code != 0} {
        return "mux failed: $result"
    }
    set delay [lindex [dict get $result delay {A Y rise}] 4]
    set slew [lindex [dict get $result slew {A Y rise}] 4]
    set expected [expr {max($low, $high) * 1e12}]
    set expected_slew [expr {$high > $low ? 7.0 : 5.0}]
    if {![near $delay $expected 1e-9] || ![near $slew $expected_slew 1e-9]} {
        return "A to Y rise reads $delay ps with a slew of $slew ps, expected $expected ps and $expected_slew ps"
    }
    return ""
}

# Y falls on S falling with A low and B high, and on S rising with A
# high and B low; the arc without a when takes the slower
proc tests::char::mux_select {name first second} {
    set folder [mux_copy $name]
    damage $folder select_fall_01 [list y4_d $first y4_s 5.000000e-12]
    damage $folder select_rise_10 [list y4_d $second y4_s 7.000000e-12]
    lassign [mux $folder] code result
    if {$code != 0} {
        return "mux failed: $result"
    }
    set problems {}
    foreach key {{S Y fall 01} {S Y fall 10} {S Y fall}} \
        expected [list $first $second [expr {max($first, $second)}]] \
        expected_slew [list 5.0 7.0 [expr {$second > $first ? 7.0 : 5.0}]] {
        set delay [lindex [dict get $result delay $key] 4]
        set slew [lindex [dict get $result slew $key] 4]
        if {![near $delay [expr {$expected * 1e12}] 1e-9] || ![near $slew $expected_slew 1e-9]} {
            lappend problems "$key reads $delay ps and $slew ps, expected [expr {$expected * 1e12}] ps and $expected_slew ps"
        }
    }
    return [join $problems {; }]
}

# Smallest output swing, between the first log read and the last
proc tests::char::mux_swing {name first last} {
    set folder [mux_copy $name]
    damage $folder a_rise_0 [list y0_w $first]
    damage $folder select_fall_10 [list n8_w $last]
    lassign [mux $folder] code result
    if {$code != 0} {
        return "mux failed: $result"
    }
    set expected [expr {min($first, $last)}]
    if {![near [dict get $result swing] $expected]} {
        return "swing reads [dict get $result swing] V, expected $expected V"
    }
    return ""
}

# Range of S's capacitance samples, between the first sample and the last
proc tests::char::mux_range {name first last} {
    set folder [mux_copy $name]
    damage $folder capacitance [list c_s_0_rise $first c_s_1_fall $last]
    lassign [mux $folder] code result
    if {$code != 0} {
        return "mux failed: $result"
    }
    lassign [dict get $result capacitance_range S] low high
    set expected_low [expr {min($first, $last) * 1e15}]
    set expected_high [expr {max($first, $last) * 1e15}]
    if {![near $low $expected_low] || ![near $high $expected_high]} {
        return "S ranges from $low to $high fF, expected $expected_low to $expected_high fF"
    }
    return ""
}

# Every delay deck of the mux starts with each pair at its middle, so
# that the operating point's self-heating is that of a toggling cell
proc tests::char::mux_balanced {} {
    return [balanced $tests::char::mux {va vb vs} 12]
}

# Delay decks of a cell whose pairs (sources) all start at their middle
proc tests::char::balanced {cell pairs count} {
    set jobs [call char::jobs $cell tt]
    set problems {}
    set seen 0
    dict for {job deck} $jobs {
        if {$job in {capacitance leakage}} {
            continue
        }
        set starts [dict create]
        foreach line [dict get $deck lines] {
            if {[regexp {^([Vv](?:[abcd]|s[01]?)(?:_n)?) \S+ 0 PWL\((\S+) ([^\s)]+)} $line -> source time value]
                || [regexp {^alter @(v(?:[abcd]|s[01]?)(?:_n)?)\[pwl\] = \[ (\S+) (\S+)} $line -> source time value]} {
                if {$time != 0} {
                    lappend problems "$job: $source starts at $time s"
                }
                dict lappend starts [string tolower $source] $value
            }
        }
        foreach pair $pairs {
            if {![dict exists $starts $pair] || ![dict exists $starts ${pair}_n]} {
                lappend problems "$job: no source $pair and ${pair}_n"
                continue
            }
            foreach true [dict get $starts $pair] complement [dict get $starts ${pair}_n] {
                if {$true eq "" || $complement eq "" || abs($true - $complement) > 1e-9} {
                    lappend problems "$job: $pair starts at $true V and ${pair}_n at $complement V"
                }
            }
        }
        incr seen
    }
    if {$seen != $count} {
        lappend problems "$seen delay decks, expected $count"
    }
    return [join [lrange $problems 0 4] {; }]
}

# ----------------------------------------------------------------------
# Mux views
# ----------------------------------------------------------------------

proc tests::char::mux_view_cases {} {
    tests::check char_mux_liberty_select {tests::char::liberty_select}
    tests::check char_mux_liberty_data {tests::char::liberty_data}

    tests::check char_mux_liberty_missing {
        set folder [tests::char::mux_copy mux_liberty_missing]
        set result [tests::char::call char::results::mux $folder]
        dict unset result capacitance S
        tests::refused [tests::char::attempt char::liberty::mux $tests::char::mux $result] S
    }

    tests::check char_mux_leakage_hand {tests::char::leakage_hand}

    tests::check char_mux_verilog_arcs {tests::char::verilog_arcs}

    # Variants of the snippet, each with one arc or pin spoiled
    tests::check char_mux_verilog_no_plain {
        tests::char::verilog_variant $tests::char::mux char_mux_arcs.lib no_plain {timing_sense : non_unate;} \
            "when : \"A & B\";\n        timing_sense : non_unate;" "no arc without a when from S to Y"
    }
    tests::check char_mux_verilog_two_plain {
        tests::char::verilog_variant $tests::char::mux char_mux_arcs.lib two_plain {when : "!A & B";} "" "two arcs without a when from S to Y"
    }
    tests::check char_mux_verilog_garbled_when {
        tests::char::verilog_variant $tests::char::mux char_mux_arcs.lib garbled_when {when : "!A & B";} {when : "!A & B)";} "'!A & B)'"
    }
    tests::check char_mux_verilog_not_combinational {
        tests::char::verilog_variant $tests::char::mux char_mux_arcs.lib not_combinational {timing_type : combinational;} \
            {timing_type : rising_edge;} "from A to Y is not combinational"
    }
    tests::check char_mux_verilog_no_pin {
        tests::char::verilog_variant $tests::char::mux char_mux_arcs.lib no_pin {pin (Y_N)} {pin (Z)} "no pin Y_N"
    }

    # A single name is the least condition, a symbol outside the set fails
    tests::check char_mux_condition_name {
        set outcome [tests::char::attempt char::verilog::condition A]
        if {$outcome ne {0 A}} {
            string cat "the when 'A' gave $outcome"
        }
    }
    tests::check char_mux_condition_symbol {
        tests::refused [tests::char::attempt char::verilog::condition "A ^ B"] "'A ^ B'" "not a plain condition"
    }
}

# Middle entry of a table of the arc from related to pin with a when
# ("" for none), in Liberty lines
proc tests::char::arc_middle {lines pin related when table} {
    set text [join $lines "\n"]
    set pin_body [lindex [call char::verilog::group $text "pin\\s*\\(\\s*$pin\\s*\\)"] 0]
    set found {}
    foreach timing [call char::verilog::groups $pin_body "timing\\s*\\(\\s*\\)"] {
        if {[call char::verilog::attribute $timing related_pin] eq $related
            && [call char::verilog::attribute $timing when] eq $when} {
            lappend found [call char::verilog::middle $timing $table]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] arcs from $related to $pin with the when '$when'"
    }
    return [lindex $found 0]
}

# S rising with A low and B high makes Y rise and Y_N fall. Its tables
# go under that when and into the arc without one, never under the other.
proc tests::char::liberty_select {} {
    variable mux
    set folder [mux_copy mux_liberty_select]
    damage $folder select_rise_01 {y4_d 2.000000e-11 n4_d 2.100000e-11}
    set lines [call char::liberty::mux $mux [call char::results::mux $folder]]
    set problems {}
    foreach {pin table when expected} {
        Y   cell_rise {!A & B} 20.0000   Y   cell_rise {} 20.0000
        Y_N cell_fall {!A & B} 21.0000   Y_N cell_fall {} 21.0000
    } {
        set value [arc_middle $lines $pin S $when $table]
        if {$value != $expected} {
            lappend problems "$table of S to $pin with the when '$when' reads $value, expected $expected"
        }
    }
    foreach {pin table} {Y cell_rise Y_N cell_fall} {
        set value [arc_middle $lines $pin S {A & !B} $table]
        if {$value >= 20} {
            lappend problems "$table of S to $pin with the when 'A & !B' reads $value, which belongs to '!A & B'"
        }
    }
    return [join $problems {; }]
}

# A falling makes Y fall and Y_N rise
proc tests::char::liberty_data {} {
    variable mux
    set folder [mux_copy mux_liberty_data]
    damage $folder a_fall_0 {y4_d 3.000000e-11 n4_d 3.100000e-11}
    set lines [call char::liberty::mux $mux [call char::results::mux $folder]]
    set problems {}
    foreach {pin table expected} {Y cell_fall 30.0000 Y_N cell_rise 31.0000} {
        set value [arc_middle $lines $pin A {} $table]
        if {$value != $expected} {
            lappend problems "$table of A to $pin reads $value, expected $expected"
        }
    }
    foreach {pin table} {Y cell_rise Y_N cell_fall} {
        set value [arc_middle $lines $pin A {} $table]
        if {$value >= 30} {
            lappend problems "$table of A to $pin reads $value, which belongs to A falling"
        }
    }
    return [join $problems {; }]
}

# Static power by hand: the supply times the tail currents, whose base
# currents and the input drivers' share add about 2 %
proc tests::char::leakage_hand {{cell ""} {tails 1} {states 8}} {
    variable corners
    variable tail_ma
    variable leakage_tolerance
    if {$cell eq ""} {
        set cell $tests::char::mux
    }
    set problems {}
    foreach corner $corners {
        set settings [call char::config::corner $corner]
        set scale [dict get $settings params itail_scale]
        set expected [expr {[dict get $settings vdd] * $tails * $tail_ma * $scale * 1e3}]
        set path [file join $tests::root build lib sutrak_$corner.lib]
        if {![file readable $path]} {
            error "no $path, which make char writes"
        }
        set body [lindex [call char::verilog::group [tests::read_file $path] "cell\\s*\\(\\s*$cell\\s*\\)"] 0]
        set values [regexp -all -inline {leakage_power \(\) \{\s*when : "[^"]*";\s*value : ([^;]+);} $body]
        if {[llength $values] != 2 * $states} {
            error "$path gives [expr {[llength $values] / 2}] leakage states of $cell, expected $states"
        }
        foreach {- value} $values {
            if {![string is double -strict $value] || abs($value - $expected) > $leakage_tolerance * $expected} {
                lappend problems [format "%s gives %s uW at %s, the hand figure is %.0f uW" $path $value $corner $expected]
            }
        }
    }
    return [join [lrange $problems 0 4] {; }]
}

proc tests::char::verilog_arcs {} {
    variable scratch
    variable mux
    set path [file join $scratch verilog_mux_arcs $mux.v]
    call char::verilog::write $path $mux [input char_mux_arcs.lib]
    set text [tests::read_file $path]
    set missing {}
    foreach line {
        "(A => Y) = (2.1000, 2.2000);"
        "(B => Y) = (2.3000, 2.4000);"
        "if (!A & B) (S => Y) = (3.1000, 3.2000);"
        "if (A & !B) (S => Y) = (3.3000, 3.4000);"
        "ifnone (S => Y) = (3.5000, 3.6000);"
        "(A => Y_N) = (2.5000, 2.6000);"
        "(B => Y_N) = (2.7000, 2.8000);"
        "if (!A & B) (S => Y_N) = (4.1000, 4.2000);"
        "if (A & !B) (S => Y_N) = (4.3000, 4.4000);"
        "ifnone (S => Y_N) = (4.5000, 4.6000);"
        "assign Y = S ? B : A;"
        "assign Y_N = ~Y;"
    } {
        if {[string first "    $line\n" $text] < 0 && [string first "  $line\n" $text] < 0} {
            lappend missing $line
        }
    }
    set count [regexp -all {=>} $text]
    if {$count != 10} {
        lappend missing "ten paths, not $count"
    }
    return [join $missing {; }]
}

# A Liberty snippet with its first match of from replaced, written by the
# Verilog writer, which must refuse it
proc tests::char::verilog_variant {cell snippet name from to expected} {
    variable scratch
    set text [tests::read_file [input $snippet]]
    set at [string first $from $text]
    if {$at < 0} {
        error "$snippet has no '$from'"
    }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    set folder [file join $scratch verilog_${cell}_$name]
    file mkdir $folder
    set library [file join $folder sutrak_tt.lib]
    tests::write_file $library $text
    tests::refused [attempt char::verilog::write [file join $folder $cell.v] $cell $library] $expected
}

# ----------------------------------------------------------------------
# One mux4 at one corner
# ----------------------------------------------------------------------

proc tests::char::mux4 {folder} {
    return [attempt char::results::mux4 $folder]
}

proc tests::char::mux4_copy {name} {
    return [copy $name $tests::char::mux4]
}

proc tests::char::mux4_cases {} {
    tests::check char_mux4_copy {tests::char::mux4_untouched}

    tests::check char_mux4_no_value {
        set folder [tests::char::mux4_copy mux4_no_value]
        tests::char::damage $folder s0_rise_010_01 {y4_d ""}
        tests::refused [tests::char::mux4 $folder] s0_rise_010_01/deck.log "gives no y4_d"
    }

    tests::check char_mux4_no_log {
        set folder [tests::char::mux4_copy mux4_no_log]
        file delete [file join $folder d_fall_11 deck.log]
        tests::refused [tests::char::mux4 $folder] "no log" d_fall_11/deck.log
    }

    tests::check char_mux4_garbled {
        set folder [tests::char::mux4_copy mux4_garbled]
        tests::char::damage $folder c_fall_10 {n2_s abc}
        tests::refused [tests::char::mux4 $folder] c_fall_10/deck.log "n2_s is 'abc'"
    }

    tests::check char_mux4_not_finite {
        set problems {}
        foreach value {nan -inf} {
            set folder [tests::char::mux4_copy mux4_not_finite_[string map {- minus_} $value]]
            tests::char::damage $folder s1_fall_100_00 [list y3_d $value]
            set problem [tests::refused [tests::char::mux4 $folder] s1_fall_100_00/deck.log "y3_d is '$value'"]
            if {$problem ne ""} {
                lappend problems "$value: $problem"
            }
        }
        join $problems {; }
    }

    tests::check char_mux4_no_state {
        set folder [tests::char::mux4_copy mux4_no_state]
        tests::char::damage $folder leakage {p_1_0_1_1_0_1 ""}
        tests::refused [tests::char::mux4 $folder] leakage/deck.log "gives no p_1_0_1_1_0_1"
    }

    # Both orders of two of A's four side states, the first and the last
    # read, of two free states of an S0 arc, and of two of S0's whens
    tests::check char_mux4_side_first {tests::char::mux4_slowest mux4_side_first a_rise_00 a_rise_11 {A Y rise} 9e-12 8e-12}
    tests::check char_mux4_side_last {tests::char::mux4_slowest mux4_side_last a_rise_00 a_rise_11 {A Y rise} 8e-12 9e-12}
    tests::check char_mux4_free_first {
        tests::char::mux4_slowest mux4_free_first s0_fall_010_00 s0_fall_010_11 {S0 Y fall {A 0 B 1 S1 0}} 9e-12 8e-12
    }
    tests::check char_mux4_free_last {
        tests::char::mux4_slowest mux4_free_last s0_fall_010_00 s0_fall_010_11 {S0 Y fall {A 0 B 1 S1 0}} 8e-12 9e-12
    }
    tests::check char_mux4_when_first {tests::char::mux4_when mux4_when_first 9e-12 8e-12}
    tests::check char_mux4_when_last {tests::char::mux4_when mux4_when_last 8e-12 9e-12}

    tests::check char_mux4_swing_first {tests::char::mux4_swing mux4_swing_first 0.20 0.21}
    tests::check char_mux4_swing_last {tests::char::mux4_swing mux4_swing_last 0.21 0.20}
    tests::check char_mux4_range_first {tests::char::mux4_range mux4_range_first 0.2e-15 40e-15}
    tests::check char_mux4_range_last {tests::char::mux4_range mux4_range_last 40e-15 0.2e-15}

    # A moving while S0 passes B, and S1 with Y0 and Y1 equal, leave Y alone
    tests::check char_mux4_still {
        set problems {}
        foreach {pin held} {A {S0 1 S1 0 B 0 C 0 D 0} S1 {A 1 B 0 C 1 D 0 S0 0}} {
            set problem [tests::refused [tests::char::attempt char::decks::mux4_arc $tests::char::mux4 tt $pin rise $held] \
                "$pin does not move Y"]
            if {$problem ne ""} {
                lappend problems "$pin: $problem"
            }
        }
        join $problems {; }
    }

    tests::check char_mux4_no_held {
        tests::refused [tests::char::attempt char::decks::mux4_arc $tests::char::mux4 tt A rise {S0 0 S1 0 B 0 C 0}] D
    }

    tests::check char_mux4_balanced {tests::char::balanced $tests::char::mux4 {va vb vc vd vs0 vs1} 72}
}

# An untouched copy gives the Liberty's own pin capacitances
proc tests::char::mux4_untouched {} {
    variable mux4
    set folder [mux4_copy mux4_copy]
    lassign [mux4 $folder] code result
    if {$code != 0} {
        return "the untouched copy failed: $result"
    }
    set problems {}
    foreach pin {A A_N B B_N C C_N D D_N S0 S0_N S1 S1_N} {
        set read [format %.4f [dict get $result capacitance $pin]]
        set expected [listed tt $pin $mux4]
        if {$read != $expected} {
            lappend problems "$pin reads $read fF, the Liberty gives $expected fF"
        }
    }
    set states [dict size [dict get $result leakage]]
    if {$states != 64} {
        lappend problems "$states static power states, expected 64"
    }
    return [join $problems {; }]
}

# Entry 4 of an arc takes the slower of two jobs' Y delays, with that
# job's slew
proc tests::char::mux4_slowest {name first_job last_job key first last} {
    set folder [mux4_copy $name]
    damage $folder $first_job [list y4_d $first y4_s 5.000000e-12]
    damage $folder $last_job [list y4_d $last y4_s 7.000000e-12]
    lassign [mux4 $folder] code result
    if {$code != 0} {
        return "mux4 failed: $result"
    }
    set delay [lindex [dict get $result delay $key] 4]
    set slew [lindex [dict get $result slew $key] 4]
    set expected [expr {max($first, $last) * 1e12}]
    set expected_slew [expr {$last > $first ? 7.0 : 5.0}]
    if {![near $delay $expected 1e-9] || ![near $slew $expected_slew 1e-9]} {
        return "$key reads $delay ps with a slew of $slew ps, expected $expected ps and $expected_slew ps"
    }
    return ""
}

# Y rises on S0 rising with A low and B high, and on S0 falling with A
# high and B low; each when keeps its own, the arc without one the slower
proc tests::char::mux4_when {name first second} {
    set folder [mux4_copy $name]
    damage $folder s0_rise_010_00 [list y4_d $first y4_s 5.000000e-12]
    damage $folder s0_fall_100_00 [list y4_d $second y4_s 7.000000e-12]
    lassign [mux4 $folder] code result
    if {$code != 0} {
        return "mux4 failed: $result"
    }
    set problems {}
    foreach key {{S0 Y rise {A 0 B 1 S1 0}} {S0 Y rise {A 1 B 0 S1 0}} {S0 Y rise}} \
        expected [list $first $second [expr {max($first, $second)}]] \
        expected_slew [list 5.0 7.0 [expr {$second > $first ? 7.0 : 5.0}]] {
        set delay [lindex [dict get $result delay $key] 4]
        set slew [lindex [dict get $result slew $key] 4]
        if {![near $delay [expr {$expected * 1e12}] 1e-9] || ![near $slew $expected_slew 1e-9]} {
            lappend problems "$key reads $delay ps and $slew ps, expected [expr {$expected * 1e12}] ps and $expected_slew ps"
        }
    }
    return [join $problems {; }]
}

# Smallest output swing, between the first log read and the last
proc tests::char::mux4_swing {name first last} {
    set folder [mux4_copy $name]
    damage $folder a_rise_00 [list y0_w $first]
    damage $folder s1_fall_101_00 [list n8_w $last]
    lassign [mux4 $folder] code result
    if {$code != 0} {
        return "mux4 failed: $result"
    }
    set expected [expr {min($first, $last)}]
    if {![near [dict get $result swing] $expected]} {
        return "swing reads [dict get $result swing] V, expected $expected V"
    }
    return ""
}

# Range of S0's capacitance samples, between the first sample and the last
proc tests::char::mux4_range {name first last} {
    set folder [mux4_copy $name]
    damage $folder capacitance [list c_s0_0_rise $first c_s0_1_fall $last]
    lassign [mux4 $folder] code result
    if {$code != 0} {
        return "mux4 failed: $result"
    }
    lassign [dict get $result capacitance_range S0] low high
    set expected_low [expr {min($first, $last) * 1e15}]
    set expected_high [expr {max($first, $last) * 1e15}]
    if {![near $low $expected_low] || ![near $high $expected_high]} {
        return "S0 ranges from $low to $high fF, expected $expected_low to $expected_high fF"
    }
    return ""
}

# ----------------------------------------------------------------------
# Mux4 views
# ----------------------------------------------------------------------

proc tests::char::mux4_view_cases {} {
    tests::check char_mux4_liberty_whens {tests::char::mux4_whens}
    tests::check char_mux4_liberty_select {tests::char::mux4_liberty_select}
    tests::check char_mux4_liberty_leakage {tests::char::mux4_liberty_leakage}
    tests::check char_mux4_leakage_hand {tests::char::leakage_hand $tests::char::mux4 3 64}
    tests::check char_mux4_verilog_arcs {tests::char::mux4_verilog_arcs}
}

# Every select arc of both outputs in order, as related pin, when,
# sdf_cond and sense
proc tests::char::mux4_whens {} {
    variable mux4
    set folder [mux4_copy mux4_whens]
    set text [join [call char::liberty::mux4 $mux4 [call char::results::mux4 $folder]] "\n"]
    set expected {
        S0 "!A & B & !S1" "A == 1'b0 && B == 1'b1 && S1 == 1'b0" positive_unate
        S0 "!C & D & S1"  "C == 1'b0 && D == 1'b1 && S1 == 1'b1" positive_unate
        S0 ""             ""                                     non_unate
        S0 "A & !B & !S1" "A == 1'b1 && B == 1'b0 && S1 == 1'b0" negative_unate
        S0 "C & !D & S1"  "C == 1'b1 && D == 1'b0 && S1 == 1'b1" negative_unate
        S1 "!A & C & !S0" "A == 1'b0 && C == 1'b1 && S0 == 1'b0" positive_unate
        S1 "!B & D & S0"  "B == 1'b0 && D == 1'b1 && S0 == 1'b1" positive_unate
        S1 ""             ""                                     non_unate
        S1 "A & !C & !S0" "A == 1'b1 && C == 1'b0 && S0 == 1'b0" negative_unate
        S1 "B & !D & S0"  "B == 1'b1 && D == 1'b0 && S0 == 1'b1" negative_unate
    }
    set problems {}
    foreach pin {Y Y_N} {
        set pin_body [lindex [call char::verilog::group $text "pin\\s*\\(\\s*$pin\\s*\\)"] 0]
        set found {}
        foreach timing [call char::verilog::groups $pin_body "timing\\s*\\(\\s*\\)"] {
            set related [call char::verilog::attribute $timing related_pin]
            set sense [call char::verilog::attribute $timing timing_sense]
            if {$related in {A B C D}} {
                set data [expr {$pin eq "Y" ? "positive_unate" : "negative_unate"}]
                if {$sense ne $data || [call char::verilog::attribute $timing when] ne ""} {
                    lappend problems "$related to $pin is $sense with the when '[call char::verilog::attribute $timing when]'"
                }
                continue
            }
            lappend found $related [call char::verilog::attribute $timing when] \
                [call char::verilog::attribute $timing sdf_cond] $sense
        }
        set wanted $expected
        if {$pin eq "Y_N"} {
            set wanted [string map {positive_unate negative_unate negative_unate positive_unate} $expected]
        }
        foreach {related when sdf sense} $wanted {got_related got_when got_sdf got_sense} $found {
            if {[list $related $when $sdf $sense] ne [list $got_related $got_when $got_sdf $got_sense]} {
                lappend problems "$pin has {$got_related '$got_when' '$got_sdf' $got_sense}, expected {$related '$when' '$sdf' $sense}"
            }
        }
    }
    return [join [lrange $problems 0 5] {; }]
}

# S1 rising with A low and C high makes Y rise and Y_N fall. Its tables
# go under that when and into the arc without one, never under another.
proc tests::char::mux4_liberty_select {} {
    variable mux4
    set folder [mux4_copy mux4_liberty_select]
    damage $folder s1_rise_010_00 {y4_d 2.000000e-11 n4_d 2.100000e-11}
    set lines [call char::liberty::mux4 $mux4 [call char::results::mux4 $folder]]
    set problems {}
    foreach {pin table when expected} {
        Y   cell_rise {!A & C & !S0} 20.0000   Y   cell_rise {} 20.0000
        Y_N cell_fall {!A & C & !S0} 21.0000   Y_N cell_fall {} 21.0000
    } {
        set value [arc_middle $lines $pin S1 $when $table]
        if {$value != $expected} {
            lappend problems "$table of S1 to $pin with the when '$when' reads $value, expected $expected"
        }
    }
    foreach when {{!B & D & S0} {A & !C & !S0} {B & !D & S0}} {
        foreach {pin table} {Y cell_rise Y_N cell_fall Y cell_fall Y_N cell_rise} {
            set value [arc_middle $lines $pin S1 $when $table]
            if {$value >= 20} {
                lappend problems "$table of S1 to $pin with the when '$when' reads $value, which belongs to '!A & C & !S0'"
            }
        }
    }
    return [join $problems {; }]
}

# One state's static power, made unlike the others, is written under its
# own when only, and every state has one group
proc tests::char::mux4_liberty_leakage {} {
    variable mux4
    set folder [mux4_copy mux4_liberty_leakage]
    damage $folder leakage {p_1_1_0_0_1_0 5.000000e-02}
    set text [join [call char::liberty::mux4 $mux4 [call char::results::mux4 $folder]] "\n"]
    set values [regexp -all -inline {leakage_power \(\) \{\s*when : "([^"]*)";\s*value : ([^;]+);} $text]
    set problems {}
    set whens {}
    foreach {- when value} $values {
        lappend whens $when
        if {$when eq "A & B & !C & !D & S0 & !S1"} {
            if {$value != 50000} {
                lappend problems "the when '$when' reads $value uW, expected 50000 uW"
            }
        } elseif {$value >= 50000} {
            lappend problems "the when '$when' reads $value uW, which belongs to 'A & B & !C & !D & S0 & !S1'"
        }
    }
    if {[llength [lsort -unique $whens]] != 64} {
        lappend problems "[llength [lsort -unique $whens]] distinct whens, expected 64"
    }
    return [join [lrange $problems 0 4] {; }]
}

# Paths of the Verilog written from char's own Liberty lines: plain data
# paths, four conditioned paths and ifnone for each select
proc tests::char::mux4_verilog_arcs {} {
    variable scratch
    variable mux4
    set folder [file join $scratch verilog_mux4_arcs]
    file mkdir $folder
    set lines [call char::liberty::mux4 $mux4 [call char::results::mux4 [mux4_copy mux4_verilog_arcs_char]]]
    set library [file join $folder sutrak_tt.lib]
    tests::write_file $library "library (sutrak_tt) {\n[join $lines "\n"]\n}\n"
    set path [file join $folder $mux4.v]
    call char::verilog::write $path $mux4 $library
    set text [tests::read_file $path]
    set missing {}
    foreach pattern {
        {^    \(A => Y\) = \([0-9.]+, [0-9.]+\);$}
        {^    \(D => Y_N\) = \([0-9.]+, [0-9.]+\);$}
        {^    if \(!C & D & S1\) \(S0 => Y\) = \([0-9.]+, [0-9.]+\);$}
        {^    if \(B & !D & S0\) \(S1 => Y_N\) = \([0-9.]+, [0-9.]+\);$}
        {^    ifnone \(S0 => Y\) = \([0-9.]+, [0-9.]+\);$}
        {^    ifnone \(S1 => Y_N\) = \([0-9.]+, [0-9.]+\);$}
        {^  assign Y = S1 \? \(S0 \? D : C\) : \(S0 \? B : A\);$}
    } {
        if {![regexp -line $pattern $text]} {
            lappend missing $pattern
        }
    }
    set count [regexp -all {=>} $text]
    if {$count != 28} {
        lappend missing "28 paths, not $count"
    }
    return [join $missing {; }]
}

# ----------------------------------------------------------------------
# One emitter-follower pair at one corner
# ----------------------------------------------------------------------

proc tests::char::efpair {folder} {
    return [attempt char::results::efpair $folder]
}

proc tests::char::efpair_copy {name} {
    return [copy $name $tests::char::efpair]
}

proc tests::char::efpair_cases {} {
    tests::check char_ef_copy {tests::char::efpair_untouched}

    tests::check char_ef_no_value {
        set folder [tests::char::efpair_copy ef_no_value]
        tests::char::damage $folder a_fall {n4_d ""}
        tests::refused [tests::char::efpair $folder] a_fall/deck.log "gives no n4_d"
    }

    tests::check char_ef_no_log {
        set folder [tests::char::efpair_copy ef_no_log]
        file delete [file join $folder drive_fall deck.log]
        tests::refused [tests::char::efpair $folder] "no log" drive_fall/deck.log
    }

    tests::check char_ef_garbled {
        set folder [tests::char::efpair_copy ef_garbled]
        tests::char::damage $folder leakage {p_1 abc}
        tests::refused [tests::char::efpair $folder] leakage/deck.log "p_1 is 'abc'"
    }

    tests::check char_ef_zero_delay {
        set folder [tests::char::efpair_copy ef_zero_delay]
        tests::char::damage $folder drive_rise {y0_d 0.000000e+00}
        tests::refused [tests::char::efpair $folder] drive_rise/deck.log "y0 gives a delay of 0"
    }

    tests::check char_ef_tiny_delay {tests::char::efpair_tiny_delay}

    # Both orders of two values below every real one, in the first log
    # read and the last
    tests::check char_ef_swing_first {tests::char::efpair_swing ef_swing_first 0.20 0.21}
    tests::check char_ef_swing_last {tests::char::efpair_swing ef_swing_last 0.21 0.20}
    tests::check char_ef_range_first {tests::char::efpair_range ef_range_first 0.2e-15 20e-15}
    tests::check char_ef_range_last {tests::char::efpair_range ef_range_last 20e-15 0.2e-15}

    tests::check char_ef_balanced {tests::char::balanced $tests::char::efpair va 6}
    tests::check char_ef_drive_load {tests::char::drive_load}
}

# An untouched copy gives the Liberty's own pin capacitances
proc tests::char::efpair_untouched {} {
    variable efpair
    set folder [efpair_copy ef_copy]
    lassign [efpair $folder] code result
    if {$code != 0} {
        return "the untouched copy failed: $result"
    }
    set problems {}
    foreach pin {A A_N} {
        set read [format %.4f [dict get $result capacitance $pin]]
        set expected [listed tt $pin $efpair]
        if {$read != $expected} {
            lappend problems "$pin reads $read fF, the Liberty gives $expected fF"
        }
    }
    return [join $problems {; }]
}

proc tests::char::efpair_tiny_delay {} {
    set folder [efpair_copy ef_tiny_delay]
    damage $folder a_rise {y4_d 1.000000e-18}
    lassign [efpair $folder] code result
    if {$code != 0} {
        return "a delay of 1e-18 s was refused: $result"
    }
    set delay [lindex [dict get $result delay {A Y rise}] 4]
    if {![near $delay 1e-6 1e-12]} {
        return "delay 4 of A to Y rise reads $delay ps, expected 1e-6 ps"
    }
    return ""
}

proc tests::char::efpair_swing {name first last} {
    set folder [efpair_copy $name]
    damage $folder a_rise [list y0_w $first]
    damage $folder drive_fall [list n0_w $last]
    lassign [efpair $folder] code result
    if {$code != 0} {
        return "efpair failed: $result"
    }
    set expected [expr {min($first, $last)}]
    if {![near [dict get $result swing] $expected]} {
        return "swing reads [dict get $result swing] V, expected $expected V"
    }
    return ""
}

proc tests::char::efpair_range {name first last} {
    set folder [efpair_copy $name]
    damage $folder capacitance [list c_a_0_rise $first c_a_0_fall $last]
    lassign [efpair $folder] code result
    if {$code != 0} {
        return "efpair failed: $result"
    }
    lassign [dict get $result capacitance_range A] low high
    set expected_low [expr {min($first, $last) * 1e15}]
    set expected_high [expr {max($first, $last) * 1e15}]
    if {![near $low $expected_low] || ![near $high $expected_high]} {
        return "A ranges from $low to $high fF, expected $expected_low to $expected_high fF"
    }
    return ""
}

# The drive decks load both outputs with the clock pair's 30 fF and move
# A with the middle slew
proc tests::char::drive_load {} {
    variable efpair
    set problems {}
    foreach edge {rise fall} {
        set lines [dict get [call char::decks::efpair_drive $efpair tt $edge] lines]
        foreach load {cload cload_n} {
            if {"alter $load = 30e-15" ni $lines} {
                lappend problems "drive_$edge sets no 30 fF on $load"
            }
        }
        set ramps [regexp -all -inline {150e-12 \S+ 160e-12} [join $lines "\n"]]
        if {[llength $ramps] != 2} {
            lappend problems "drive_$edge has [llength $ramps] A ramps of 10 ps from 150 ps, expected 2"
        }
    }
    return [join $problems {; }]
}

# ----------------------------------------------------------------------
# Emitter-follower pair views
# ----------------------------------------------------------------------

proc tests::char::efpair_view_cases {} {
    tests::check char_ef_edges {tests::char::efpair_edges}
    tests::check char_ef_drive_edges {tests::char::drive_edges}

    tests::check char_ef_liberty_missing {
        set folder [tests::char::efpair_copy ef_liberty_missing]
        set result [tests::char::call char::results::efpair $folder]
        dict unset result capacitance A_N
        tests::refused [tests::char::attempt char::liberty::efpair $tests::char::efpair $result] A_N
    }

    tests::check char_ef_leakage_hand {tests::char::efpair_leakage_hand}
    tests::check char_ef_verilog_arcs {tests::char::efpair_verilog_arcs}

    tests::check char_ef_verilog_no_arc {
        tests::char::verilog_variant $tests::char::efpair char_ef_arcs.lib no_arc {related_pin : "A";
        timing_sense : negative_unate;} {related_pin : "A";
        when : "A";
        timing_sense : negative_unate;} "no arc without a when from A to Y_N"
    }
    tests::check char_ef_verilog_other_pin {
        tests::char::verilog_variant $tests::char::efpair char_ef_arcs.lib other_pin {related_pin : "A";} {related_pin : "A_N";} \
            "unknown arc from 'A_N' to Y"
    }
}

# A rising makes Y rise and Y_N fall, under the senses of a follower
# and its complement
proc tests::char::efpair_edges {} {
    variable efpair
    set folder [efpair_copy ef_edges]
    damage $folder a_rise {y4_d 2.000000e-11 n4_d 2.100000e-11}
    set lines [call char::liberty::efpair $efpair [call char::results::efpair $folder]]
    set problems {}
    foreach {pin table expected} {Y cell_rise 20.0000 Y_N cell_fall 21.0000} {
        set value [arc_middle $lines $pin A {} $table]
        if {$value != $expected} {
            lappend problems "$table of A to $pin reads $value, expected $expected"
        }
    }
    foreach {pin table} {Y cell_fall Y_N cell_rise} {
        set value [arc_middle $lines $pin A {} $table]
        if {$value >= 20} {
            lappend problems "$table of A to $pin reads $value, which belongs to A rising"
        }
    }
    set text [join $lines "\n"]
    foreach {pin function sense} {Y A positive_unate Y_N !A negative_unate} {
        set body [lindex [call char::verilog::group $text "pin\\s*\\(\\s*$pin\\s*\\)"] 0]
        if {[call char::verilog::attribute $body function] ne $function
            || [call char::verilog::attribute $body timing_sense] ne $sense} {
            lappend problems "$pin is not $function with $sense"
        }
    }
    return [join $problems {; }]
}

# A falling into the clock pair is Y's fall and Y_N's rise
proc tests::char::drive_edges {} {
    set folder [efpair_copy ef_drive_edges]
    damage $folder drive_fall {y0_d 4.000000e-11 y0_s 5.000000e-11 n0_d 4.100000e-11 n0_s 5.100000e-11}
    lassign [efpair $folder] code result
    if {$code != 0} {
        return "efpair failed: $result"
    }
    set problems {}
    foreach key {{A Y fall} {A Y_N rise}} expected {{40.0 50.0} {41.0 51.0}} {
        lassign [dict get $result drive $key] delay slew
        if {![near $delay [lindex $expected 0] 1e-9] || ![near $slew [lindex $expected 1] 1e-9]} {
            lappend problems "$key reads $delay ps and $slew ps, expected [join $expected { ps and }] ps"
        }
    }
    foreach key {{A Y rise} {A Y_N fall}} {
        if {[lindex [dict get $result drive $key] 0] >= 40} {
            lappend problems "$key took A falling's delay"
        }
    }
    return [join $problems {; }]
}

# Static power by hand: the supply times two followers' currents, whose
# base currents add well under 1 %. One follower's power alone is half
# of it and fails.
proc tests::char::efpair_leakage_hand {} {
    variable efpair
    variable corners
    variable tail_ma
    variable leakage_tolerance
    set problems {}
    foreach corner $corners {
        set settings [call char::config::corner $corner]
        set scale [dict get $settings params itail_scale]
        set expected [expr {2 * [dict get $settings vdd] * $tail_ma * $scale * 1e3}]
        set path [file join $tests::root build lib sutrak_$corner.lib]
        if {![file readable $path]} {
            error "no $path, which make char writes"
        }
        set body [lindex [call char::verilog::group [tests::read_file $path] "cell\\s*\\(\\s*$efpair\\s*\\)"] 0]
        set values [regexp -all -inline {leakage_power \(\) \{\s*when : "[^"]*";\s*value : ([^;]+);} $body]
        if {[llength $values] != 4} {
            error "$path gives [expr {[llength $values] / 2}] leakage states of $efpair, expected 2"
        }
        foreach {- value} $values {
            if {![string is double -strict $value] || abs($value - $expected) > $leakage_tolerance * $expected} {
                lappend problems [format "%s gives %s uW at %s, the hand figure is %.0f uW" $path $value $corner $expected]
            }
        }
    }
    return [join $problems {; }]
}

proc tests::char::efpair_verilog_arcs {} {
    variable scratch
    variable efpair
    set path [file join $scratch verilog_ef_arcs $efpair.v]
    call char::verilog::write $path $efpair [input char_ef_arcs.lib]
    set text [tests::read_file $path]
    set missing {}
    foreach line {
        "(A => Y) = (0.5100, 0.5200);"
        "(A => Y_N) = (0.5300, 0.5400);"
        "assign Y = A;"
        "assign Y_N = ~Y;"
        "input A, A_N;"
    } {
        if {[string first "    $line\n" $text] < 0 && [string first "  $line\n" $text] < 0} {
            lappend missing $line
        }
    }
    set count [regexp -all {=>} $text]
    if {$count != 2} {
        lappend missing "two paths, not $count"
    }
    return [join $missing {; }]
}

# ----------------------------------------------------------------------
# Efpair drive, second simulation
# ----------------------------------------------------------------------

# Both edges of A with a 10 ps ramp (6 ps from 20 to 80 %) into 30 fF on
# each output, each from a balanced operating point as in char's decks
proc tests::char::drive_deck {corner} {
    variable efpair
    variable drive_step_ps
    set settings [call char::config::corner $corner]
    set vdd [dict get $settings vdd]
    lassign [call char::config::levels $efpair A $vdd] low high
    set middle [expr {($low + $high) / 2}]
    set netlist [file join $tests::root build extracted $efpair.spice]
    if {![file readable $netlist]} {
        error "no $netlist"
    }
    set lines [list "* $efpair drive into 30 fF, second simulation at $corner" ""]
    lappend lines {*}[call char::config::model_lines $corner]
    lappend lines ".temp [dict get $settings temp]" ".param vdd=$vdd"
    dict for {name value} [dict get $settings params] {
        lappend lines ".param $name=$value"
    }
    lappend lines ".include $netlist" "Xdut A A_N Y Y_N VBIAS VCC VEE $efpair" \
        "Vvcc VCC 0 {vdd}" "Vvee VEE 0 0"
    lappend lines {*}[split [string trim [call char::config::library fixture]] "\n"]
    lappend lines "Va A 0 PWL(0 $middle 20p $middle 30p $low 150p $low 160p $high)" \
        "Van A_N 0 PWL(0 $middle 20p $middle 30p $high 150p $high 160p $low)" \
        "Cy Y 0 30f" "Cyn Y_N 0 30f" ""
    set step [format %gp $drive_step_ps]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 0.01p 300p 0 $step" "wrdata rise.txt v(a) v(y) v(y_n)"
    lappend lines "alter @va\[pwl\] = \[ 0 $middle 20e-12 $middle 30e-12 $high 150e-12 $high 160e-12 $low \]"
    lappend lines "alter @van\[pwl\] = \[ 0 $middle 20e-12 $middle 30e-12 $low 150e-12 $low 160e-12 $high \]"
    lappend lines "tran 0.01p 300p 0 $step" "wrdata fall.txt v(a) v(y) v(y_n)"
    lappend lines ".endc" ".end"
    return [list $lines $middle]
}

proc tests::char::drive_queue {corner} {
    variable scratch
    set folder [file join $scratch ef_drive_$corner]
    file mkdir $folder
    lassign [drive_deck $corner] lines middle
    tests::write_file [file join $folder deck.sp] "[join $lines "\n"]\n"
    set init [file join $tests::kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "no $init"
    }
    file copy $init $folder
    set command [list env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b deck.sp]
    tests::job char_ef_drive_$corner $folder ngspice $command \
        [list tests::char::drive_judge $corner $folder $middle]
}

# Columns time, v(a), v(y) and v(y_n) of a wrdata file
proc tests::char::waveform {path} {
    if {![file readable $path]} {
        error "no waveform $path"
    }
    set rows {}
    foreach line [split [string trim [tests::read_file $path]] "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        lappend rows $fields
    }
    if {[llength $rows] < 100} {
        error "$path holds [llength $rows] samples"
    }
    return $rows
}

# Time of the first crossing of a level by a column after a time
proc tests::char::crossing {rows column level after} {
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$previous ne "" && $time > $after} {
            lassign $previous last_time last_value
            if {($last_value - $level) * ($value - $level) <= 0 && $value != $last_value} {
                return [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
            }
        }
        set previous [list $time $value]
    }
    error "column $column never crosses $level after $after s"
}

# Value of a column at a time, from the nearest sample at or before it
proc tests::char::sample {rows column time} {
    set found ""
    foreach row $rows {
        if {[lindex $row 0] > $time} {
            break
        }
        set found [lindex $row $column]
    }
    if {$found eq ""} {
        error "no sample before $time s"
    }
    return $found
}

# Delay from A's middle to the output's middle, and 20 to 80 % slew, in ps
proc tests::char::edge_figures {rows column middle} {
    set before [sample $rows $column 148e-12]
    set after [sample $rows $column 298e-12]
    set start [crossing $rows 1 $middle 140e-12]
    set half [crossing $rows $column [expr {($before + $after) / 2}] 140e-12]
    set low [crossing $rows $column [expr {$before + 0.2 * ($after - $before)}] 140e-12]
    set high [crossing $rows $column [expr {$before + 0.8 * ($after - $before)}] 140e-12]
    return [list [expr {($half - $start) * 1e12}] [expr {abs($high - $low) * 1e12}]]
}

proc tests::char::drive_judge {corner folder middle status} {
    set name char_ef_drive_$corner
    set problem [tests::status_problem $status ngspice]
    if {$problem eq "" && $status != 0} {
        set problem "ngspice exit $status: [tests::tail [file join $folder ngspice.err]]"
    }
    set outcome {}
    if {$problem eq "" && [catch {drive_compare $corner $folder $middle} outcome]} {
        set problem $outcome
    }
    tests::record_each [list $name] $problem [list $outcome]
}

# char's drive figures against the second run, each output and edge,
# with both runs kept in figures.txt. A swap of rise and fall must fail.
proc tests::char::drive_compare {corner folder middle} {
    variable efpair
    variable drive_delay_ps
    variable drive_slew_ps
    set char_folder [file join $tests::root build char $corner $efpair]
    if {![file isdirectory $char_folder]} {
        error "no $char_folder, which make char writes"
    }
    set char_result [call char::results::efpair $char_folder]
    set measured [dict create]
    foreach edge {rise fall} {
        set rows [waveform [file join $folder $edge.txt]]
        set other [expr {$edge eq "rise" ? "fall" : "rise"}]
        dict set measured [list A Y $edge] [edge_figures $rows 2 $middle]
        dict set measured [list A Y_N $other] [edge_figures $rows 3 $middle]
    }
    set problems {}
    set rows {}
    dict for {key figures} $measured {
        lassign $figures delay slew
        lassign [dict get $char_result drive $key] char_delay char_slew
        lappend rows [format "%-14s %8.4f %8.4f %8.4f %8.4f" [join $key -] $delay $char_delay $slew $char_slew]
        if {abs($delay - $char_delay) > $drive_delay_ps || abs($slew - $char_slew) > $drive_slew_ps} {
            lappend problems [format "%s: char gives %.4f ps and %.4f ps, the second run %.4f ps and %.4f ps" \
                [join $key " "] $char_delay $char_slew $delay $slew]
        }
    }
    tests::write_file [file join $folder figures.txt] \
        "arc            delay_ps char_ps  slew_ps  char_ps\n[join $rows "\n"]\n"

    # Rise and fall must lie further apart than the tolerance, so that a
    # swapped edge or sense cannot pass
    foreach output {Y Y_N} {
        lassign [dict get $measured [list A $output rise]] rise_delay rise_slew
        lassign [dict get $measured [list A $output fall]] fall_delay fall_slew
        if {abs($rise_delay - $fall_delay) <= 2 * $drive_delay_ps
            || abs($rise_slew - $fall_slew) <= 2 * $drive_slew_ps} {
            lappend problems [format "%s rises in %.4f ps (slew %.4f ps) and falls in %.4f ps (slew %.4f ps), too close for a swap to fail" \
                $output $rise_delay $rise_slew $fall_delay $fall_slew]
        }
    }
    return [join $problems {; }]
}

# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------

# A run folder as signoff leaves it, from the case files, with one
# efpair_dc log changed line by line
proc tests::char::datasheet_run {name {changes {}}} {
    variable scratch
    set run [file join $scratch $name]
    file mkdir [file join $run spec]
    file copy [input char_datasheet_values.csv] [file join $run spec values.csv]
    foreach corner {tt slow} {
        set folder [file join $run spec efpair_dc $corner]
        file mkdir $folder
        set lines {}
        foreach line [split [string trim [tests::read_file [input char_datasheet_efpair_$corner.txt]]] "\n"] {
            if {[regexp {^(\w+) = } $line -> key] && [dict exists $changes $corner $key]} {
                set value [dict get $changes $corner $key]
                if {$value eq ""} {
                    continue
                }
                set line "$key = $value"
            }
            lappend lines $line
        }
        tests::write_file [file join $folder run.log] "[join $lines "\n"]\n"
    }
    call set char::datasheet::run $run
    return $run
}

proc tests::char::datasheet_table {} {
    return [attempt char::datasheet::efpair $tests::char::efpair efpair]
}

proc tests::char::datasheet_cases {} {
    if {[catch {
        tests::char::call source [file join $tests::root char datasheet.tcl]
        tests::char::call char::config::load
    } reason]} {
        foreach name {char_datasheet_ef_table char_datasheet_ef_levels_swapped char_datasheet_ef_high_above
            char_datasheet_ef_low_below char_datasheet_ef_missing char_datasheet_ef_garbled char_datasheet_ef_no_drive
            char_datasheet_mux4_kit} {
            tests::declare $name
            tests::record $name "setup: $reason" 1
        }
        return
    }

    tests::check char_datasheet_ef_table {tests::char::datasheet_good}
    tests::check char_datasheet_mux4_kit {tests::char::datasheet_mux4_kit}

    tests::check char_datasheet_ef_levels_swapped {
        tests::char::datasheet_run datasheet_levels_swapped {tt {y_high_v 2.110 y_low_v 2.360}}
        tests::refused [tests::char::datasheet_table] "Y high 2.110 V and low 2.360 V at tt" "not two levels in order"
    }

    # Just past VCC at slow (3.135 V), and just under 0 V at tt
    tests::check char_datasheet_ef_high_above {
        tests::char::datasheet_run datasheet_high_above {slow {y_high_v 3.1351}}
        tests::refused [tests::char::datasheet_table] "Y high 3.1351 V" "at slow"
    }
    tests::check char_datasheet_ef_low_below {
        tests::char::datasheet_run datasheet_low_below {tt {y_low_v -0.0001}}
        tests::refused [tests::char::datasheet_table] "low -0.0001 V at tt"
    }

    tests::check char_datasheet_ef_missing {
        tests::char::datasheet_run datasheet_missing {slow {itail_ma ""}}
        tests::refused [tests::char::datasheet_table] "efpair_dc printed no itail_ma at slow"
    }
    tests::check char_datasheet_ef_garbled {
        tests::char::datasheet_run datasheet_garbled {tt {y_low_v abc}}
        tests::refused [tests::char::datasheet_table] "y_low_v = 'abc' at tt" "not a number"
    }

    tests::check char_datasheet_ef_no_drive {
        tests::char::datasheet_run datasheet_no_drive
        set folder [tests::char::efpair_copy datasheet_no_drive_char]
        file delete [file join $folder drive_rise deck.log]
        set runs [file join $tests::char::scratch datasheet_no_drive_runs]
        file mkdir [file join $runs tt] [file join $runs slow]
        file rename $folder [file join $runs tt $tests::char::efpair]
        tests::char::call set char::datasheet::char_run $runs
        set outcome [tests::char::datasheet_table]
        tests::char::call set char::datasheet::char_run [file join $tests::root build char]
        tests::refused $outcome "no log" drive_rise/deck.log
    }
}

# The select rows of the kit comparison take the arc without a when in
# both libraries. Char's own is made the slowest at the first grid point,
# and the kit's differs from its first conditioned S0 arc (113.6 and
# 134.6 ps).
proc tests::char::datasheet_mux4_kit {} {
    variable scratch
    variable mux4
    set folder [mux4_copy datasheet_mux4_kit_char]
    damage $folder s1_fall_010_00 {y0_d 5.000000e-11}
    set library [file join $scratch datasheet_mux4_kit]
    file mkdir $library
    set lines [call char::liberty::mux4 $mux4 [call char::results::mux4 $folder]]
    tests::write_file [file join $library sutrak_tt.lib] "library (sutrak_tt) {\n[join $lines "\n"]\n}\n"
    call set char::datasheet::library $library
    set outcome [attempt char::datasheet::kit $mux4 sg13g2_mux4_1 {"A to Y, rise and fall (ps)" Y A X A0 * * \
        "S0 to Y, rise and fall (ps)" Y S0 X S0 {} * "S1 to Y, rise and fall (ps)" Y S1 X S1 {} *}]
    call set char::datasheet::library [file join $tests::root lib]
    lassign $outcome code rows
    if {$code != 0} {
        return "the table failed: $rows"
    }
    set problems {}
    foreach row $rows {
        lassign $row label own kit
        if {$label eq "S1 to Y, rise and fall (ps)" && ![string match "* and 50.00" $own]} {
            lappend problems "S1 to Y reads $own, expected its fall at 50.00 ps"
        }
        if {$label eq "S0 to Y, rise and fall (ps)" && $kit ne "120.5 and 147.8"} {
            lappend problems "the kit's S0 to X reads $kit, expected 120.5 and 147.8"
        }
    }
    if {[llength $problems] == 0 && [llength $rows] != 7} {
        lappend problems "[llength $rows] rows, expected 7"
    }
    return [join $problems {; }]
}

# The table of the case files: levels below VCC, swing, follower current
# and the drive rows of char's own decks
proc tests::char::datasheet_good {} {
    variable efpair
    datasheet_run datasheet_table
    lassign [datasheet_table] code rows
    if {$code != 0} {
        return "the table failed: $rows"
    }
    set expected [dict create \
        "Y high and low, below VCC (V)" {{0.940 and 1.190} {1.000 and 1.249}} \
        "Swing (mV)" {248 247} \
        "Follower current (mA)" {2.51 2.47}]
    foreach corner {tt slow} {
        set result [call char::results::efpair [file join $tests::root build char $corner $efpair]]
        lassign [dict get $result drive {A Y rise}] rise_delay rise_slew
        lassign [dict get $result drive {A Y fall}] fall_delay fall_slew
        dict lappend expected "A to Y into 30 fF, rise and fall (ps)" \
            "[format %.2f $rise_delay] and [format %.2f $fall_delay]"
        dict lappend expected "Y slew into 30 fF, rise and fall (ps)" \
            "[format %.2f $rise_slew] and [format %.2f $fall_slew]"
    }
    return [rows_agree $rows $expected]
}

# Why datasheet rows differ from the expected label and cells, or ""
proc tests::char::rows_agree {rows expected} {
    set problems {}
    set found {}
    foreach row $rows {
        set label [lindex $row 0]
        if {[dict exists $expected $label]} {
            lappend found $label
            if {[lrange $row 1 end] ne [dict get $expected $label]} {
                lappend problems "$label reads [lrange $row 1 end], expected [dict get $expected $label]"
            }
        }
    }
    foreach label [dict keys $expected] {
        if {$label ni $found} {
            lappend problems "no row $label"
        }
    }
    return [join $problems {; }]
}
