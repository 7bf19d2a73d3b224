# ----------------------------------------------------------------------
# char.tcl   latch characteriser cases
# ----------------------------------------------------------------------

namespace eval tests::char {
    variable cell       sutrak_latch_1

    # Small-signal cases: name prefix, pins compared, and each pair driven
    # with the other pairs' states as in char's capacitance decks
    variable ac_cells {
        sutrak_latch_1   {prefix ""    pins {D CLK CLK_N}}
        sutrak_ptlatch_1 {prefix pt_   pins {D CLK CLK_N}}
        sutrak_mux2_1    {prefix mux_  pins {A A_N B B_N S S_N}}
    }
    variable ac_pairs {
        sutrak_latch_1   {D {{CLK 0} {CLK 1}} CLK {{D 0} {D 1}}}
        sutrak_ptlatch_1 {D {{CLK 0} {CLK 1}} CLK {{D 0} {D 1}}}
        sutrak_mux2_1    {A {{S 0 B 0} {S 1 B 0}} B {{S 1 A 0} {S 0 A 0}} S {{A 0 B 1} {A 1 B 0}}}
    }
    variable corners    {tt slow}
    variable frequency  1e9
    variable amplitude  1.0
    variable shares     {0 0.25 0.5 0.75 1}
    variable weights    {1 4 2 4 1}
    variable tolerance  0.15
    variable tool       ""
    variable scratch    ""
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

# A copy of the typical corner's folder of the latch
proc tests::char::copy {name} {
    variable cell
    variable scratch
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

    log_cases
    latch_cases
    verilog_cases
    config_cases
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
    # 1 TOhm shunt from every node to ground
    lappend lines ".option rshunt=1e12"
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
    if {$problem eq "" && [catch {ac_compare $corner $folder $cell} outcome]} {
        set problem $outcome
    }
    if {$problem ne ""} {
        foreach name $names {
            tests::record $name $problem 1
        }
        return
    }
    foreach name $names reason $outcome {
        tests::record $name $reason
    }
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
