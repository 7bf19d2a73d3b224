# ----------------------------------------------------------------------
# ocdrv.tcl   driver benches against second decks of their own
# ----------------------------------------------------------------------

namespace eval tests::ocdrv {
    variable corner     tt
    variable netlist    build/schematic/sutrak_ocdrv_1.spice
    variable charge     tests/cases/ocdrv_cout_charge.sp
    variable emitter    tests/cases/ocdrv_step_emitter.sp

    # The charge over the stated swing and the small-signal figure at
    # its middle agreed to 0.1 %, and the emitter and collector steps
    # to 0.3 %, at tt on the schematic
    variable cout_tolerance  0.03
    variable step_tolerance  0.05

    # A worst figure against the printed figures it is picked from
    variable slack      1e-4

    variable off_names      {cout_ff cout_y_ff cout_yn_ff leak_na icc_ua}
    variable en_names       {tail_step_pct tail_step_rise_pct tail_step_fall_pct}
    variable charge_names   {charge_rise_ff charge_fall_ff}
    variable emitter_names  {emitter_rise_pct emitter_fall_pct}

    # Figures of each bench that its worst picks give
    variable pick_names {
        ocdrv_dc   {swing_ratio vce_max_v y_high_v y_low_v}
        ocdrv_off  {leak_na leak_at_vcc_na leak_below_vcc_na icc_ua cout_ff cout_y_ff cout_yn_ff}
        ocdrv_en   {tail_step_pct tail_step_rise_pct tail_step_fall_pct vce_max_v vce_fast_v vce_slow_v}
    }

    # Stand-in cells of the pick cases, each run through one bench
    variable standins {
        ocdrv_dc   {even pull_y pull_yn off_0u98 off_1u02}
        ocdrv_off  {even leak_y leak_yn leak_below icc_a1 icc_a0 cap_y cap_yn cap_a1 cap_a0}
        ocdrv_en   {even couple_fall slow_lift}
    }
    variable picks
    variable picks_waiting  0

    variable runs
}

# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------

proc tests::ocdrv::read_off {path} {
    variable off_names
    return [tests::bench_figures $path $off_names]
}

proc tests::ocdrv::read_en {path} {
    variable en_names
    return [tests::bench_figures $path $en_names]
}

proc tests::ocdrv::read_charge {path} {
    variable charge_names
    return [tests::bench_figures $path $charge_names]
}

proc tests::ocdrv::read_emitter {path} {
    variable emitter_names
    return [tests::bench_figures $path $emitter_names]
}

# ----------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------

# Why a printed worst is not the larger of its two parts, or ""
proc tests::ocdrv::worst {figures name first second unit} {
    variable slack
    set wanted [expr {max([dict get $figures $first], [dict get $figures $second])}]
    set printed [dict get $figures $name]
    if {abs($printed - $wanted) > $slack * abs($wanted)} {
        return [format "%s %.6g %s, where the larger of %s and %s is %.6g %s" \
            $name $printed $unit $first $second $wanted $unit]
    }
    return ""
}

# Why a second figure is not the bench's within a relative tolerance, or ""
proc tests::ocdrv::near {label bench second tolerance unit} {
    if {$bench <= 0} {
        return [format "%s reads %.6g %s in the bench, not a positive figure" $label $bench $unit]
    }
    set apart [expr {abs($second - $bench) / $bench}]
    if {$apart > $tolerance} {
        return [format "%s %.6g %s in the bench against %.6g %s in the second deck (%.2f %% apart, %.2f %% allowed)" \
            $label $bench $unit $second $unit [expr {100 * $apart}] [expr {100 * $tolerance}]]
    }
    return ""
}

# The bench's capacitance, the larger of its two pins, against the
# charge over the swing on the rising and on the falling step
proc tests::ocdrv::cout_agree {bench charge} {
    variable cout_tolerance
    set problems {}
    set reason [worst $bench cout_ff cout_y_ff cout_yn_ff fF]
    if {$reason ne ""} {
        lappend problems $reason
    }
    foreach edge {rise fall} {
        set reason [near "cout against the $edge charge" [dict get $bench cout_ff] \
            [dict get $charge charge_${edge}_ff] $cout_tolerance fF]
        if {$reason ne ""} {
            lappend problems $reason
        }
    }
    return [join $problems "; "]
}

# The neighbour's collector step on each edge against its emitter step
proc tests::ocdrv::step_agree {bench emitter} {
    variable step_tolerance
    set problems {}
    set reason [worst $bench tail_step_pct tail_step_rise_pct tail_step_fall_pct %]
    if {$reason ne ""} {
        lappend problems $reason
    }
    foreach edge {rise fall} {
        set reason [near "the $edge step" [dict get $bench tail_step_${edge}_pct] \
            [dict get $emitter emitter_${edge}_pct] $step_tolerance %]
        if {$reason ne ""} {
            lappend problems $reason
        }
    }
    return [join $problems "; "]
}

# ----------------------------------------------------------------------
# Runs: each bench through signoff, each second deck through ngspice
# ----------------------------------------------------------------------

# A second deck after its title line, on the corner's models and point
# and the driver's schematic netlist
proc tests::ocdrv::second_deck {path {cell ""}} {
    variable corner
    variable netlist
    if {![file readable $path]} {
        error "no deck $path"
    }
    if {$cell eq ""} {
        set cell [file join $tests::root $netlist]
    }
    if {![file readable $cell]} {
        error "no netlist $cell"
    }
    return [tests::corner_deck "[file tail $path] at $corner" $corner $cell $path]
}

proc tests::ocdrv::cases {} {
    run_cases
    pick_runs
    limit_cases
    pick_limit_cases
    worst_cases
    log_cases
}

# The schematic netlist is made first, since the cell is not in the
# library's build yet
proc tests::ocdrv::run_cases {} {
    variable netlist
    set cout_names {ocdrv_cout_tt ocdrv_cout_doubled ocdrv_cout_halved ocdrv_cout_sense}
    set step_names {ocdrv_step_tt ocdrv_step_doubled ocdrv_step_halved ocdrv_step_edge}
    foreach name [list {*}$cout_names {*}$step_names] {
        tests::declare $name
    }
    if {[catch {set scratch [tests::scratch ocdrv_netlist]} reason]} {
        tests::record_each [list {*}$cout_names {*}$step_names] "setup: $reason" {}
        return
    }
    tests::job ocdrv_netlist $tests::root [file join $scratch make] [list make $netlist] \
        [list tests::ocdrv::start_pairs $scratch $cout_names $step_names]
}

proc tests::ocdrv::start_pairs {folder cout_names step_names status} {
    variable corner
    variable charge
    variable emitter
    variable runs
    if {$status != 0} {
        set problem "make of the netlist exit $status: [tests::tail [file join $folder make.err]]"
        tests::record_each [list {*}$cout_names {*}$step_names] $problem {}
        return
    }
    array unset runs
    foreach {pair bench deck names} [list cout ocdrv_off $charge $cout_names step ocdrv_en $emitter $step_names] {
        if {[catch {
            set scratch [tests::scratch ocdrv_$pair]
            set init [file join $tests::kit libs.tech ngspice .spiceinit]
            if {![file readable $init]} {
                error "no $init"
            }
            tests::write_file [file join $scratch deck.sp] \
                "[join [second_deck [file join $tests::root $deck]] "\n"]\n"
            tests::write_file [file join $scratch .spiceinit] "[tests::read_file $init]\nset num_threads=1\n"
        } reason]} {
            tests::record_each $names "setup: $reason" {}
            continue
        }
        set out [file join $scratch signoff]
        set runs($pair,waiting) 2
        set command [list env OMP_NUM_THREADS=1 signoff sim signoff/sutrak.toml $bench --schematic \
            --corner $corner -j 1 --out $out]
        tests::job ocdrv_${pair}_bench $tests::root [file join $scratch sim] $command \
            [list tests::ocdrv::collect $pair bench $scratch $bench $names]
        set command [list env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b deck.sp]
        tests::job ocdrv_${pair}_second $scratch ngspice $command \
            [list tests::ocdrv::collect $pair second $scratch $bench $names]
    }
}

# One run's figures or its problem; the pair is judged once both are in
proc tests::ocdrv::collect {pair side folder bench names status} {
    variable runs
    lassign [dict get {cout {read_off read_charge} step {read_en read_emitter}} $pair] bench_reader second_reader
    if {$side eq "bench"} {
        set problem [tests::status_problem $status signoff]
        if {$problem eq ""} {
            set logs [glob -nocomplain [file join $folder signoff spec $bench * run.log]]
            if {[llength $logs] != 1} {
                set problem "signoff sim left [llength $logs] run logs ([tests::tail [file join $folder sim.out] 2])"
            } elseif {[catch {$bench_reader [lindex $logs 0]} figures]} {
                set problem $figures
            }
        }
    } else {
        set problem [tests::status_problem $status ngspice]
        if {$problem eq "" && $status != 0} {
            set problem "ngspice exit $status: [tests::tail [file join $folder ngspice.err]]"
        }
        if {$problem eq "" && [catch {$second_reader [file join $folder ngspice.out]} figures]} {
            set problem $figures
        }
    }
    if {$problem eq ""} {
        set runs($pair,$side) [list ok $figures]
    } else {
        set runs($pair,$side) [list broken "$side: $problem"]
    }
    incr runs($pair,waiting) -1
    if {$runs($pair,waiting) == 0} {
        judge $pair $folder $names
    }
}

# Reasons of the four cases of a pair, with both runs' figures kept in
# figures.txt. A second run doubled, halved, of swapped sense or with
# its edges swapped must be refused.
proc tests::ocdrv::judge {pair folder names} {
    variable runs
    set problems {}
    foreach side {bench second} {
        lassign $runs($pair,$side) state outcome
        if {$state ne "ok"} {
            lappend problems $outcome
        }
    }
    if {[llength $problems] > 0} {
        tests::record_each $names [join $problems "; "] {}
        return
    }
    set bench [lindex $runs($pair,bench) 1]
    set second [lindex $runs($pair,second) 1]
    set rows {}
    dict for {name value} [dict merge $bench $second] {
        lappend rows [format "%-20s %14.6g" $name $value]
    }
    tests::write_file [file join $folder figures.txt] "[join $rows "\n"]\n"

    set compare [dict get {cout cout_agree step step_agree} $pair]
    set changes [dict create]
    foreach {change factor} {doubled 2 halved 0.5 negated -1} {
        dict set changes $change [dict map {name value} $second {expr {$factor * $value}}]
    }
    if {$pair eq "step"} {
        dict set changes "with rise and fall swapped" [dict create \
            emitter_rise_pct [dict get $second emitter_fall_pct] emitter_fall_pct [dict get $second emitter_rise_pct]]
        set wanted {doubled halved "with rise and fall swapped"}
    } else {
        set wanted {doubled halved negated}
    }
    set reasons [list [$compare $bench $second]]
    foreach change $wanted {
        if {[$compare $bench [dict get $changes $change]] eq ""} {
            lappend reasons "the second run $change passed"
        } else {
            lappend reasons ""
        }
    }
    tests::record_each $names "" $reasons
}

# ----------------------------------------------------------------------
# The benches' worst picks, on stand-in cells
# ----------------------------------------------------------------------

proc tests::ocdrv::pick_runs {} {
    variable standins
    variable picks
    variable picks_waiting
    set names {ocdrv_pick_swing_y ocdrv_pick_swing_yn ocdrv_pick_levels_y ocdrv_pick_levels_yn
               ocdrv_pick_off_0u98 ocdrv_pick_off_1u02
               ocdrv_pick_leak_y ocdrv_pick_leak_yn ocdrv_pick_leak_top ocdrv_pick_leak_below
               ocdrv_pick_icc_a1 ocdrv_pick_icc_a0
               ocdrv_pick_cout_y ocdrv_pick_cout_yn ocdrv_pick_cout_a1 ocdrv_pick_cout_a0
               ocdrv_pick_step_rise ocdrv_pick_step_fall ocdrv_pick_vce_fast ocdrv_pick_vce_slow}
    foreach name $names {
        tests::declare $name
    }
    array unset picks
    set jobs {}
    if {[catch {
        set init [file join $tests::kit libs.tech ngspice .spiceinit]
        if {![file readable $init]} {
            error "no $init"
        }
        dict for {bench keys} $standins {
            foreach key $keys {
                set scratch [tests::scratch ocdrv_pick_${bench}_$key]
                set cell [file join $tests::root tests cases ocdrv_standin_$key.sp]
                set deck [second_deck [file join $tests::root benches $bench.sp] $cell]
                tests::write_file [file join $scratch deck.sp] "[join $deck "\n"]\n"
                tests::write_file [file join $scratch .spiceinit] "[tests::read_file $init]\nset num_threads=1\n"
                lappend jobs $bench $key $scratch
            }
        }
    } reason]} {
        tests::record_each $names "setup: $reason" {}
        return
    }
    set picks_waiting [expr {[llength $jobs] / 3}]
    set command [list env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b deck.sp]
    foreach {bench key scratch} $jobs {
        tests::job ocdrv_pick_${bench}_$key $scratch ngspice $command \
            [list tests::ocdrv::collect_pick $bench $key $scratch $names]
    }
}

proc tests::ocdrv::collect_pick {bench key folder names status} {
    variable pick_names
    variable picks
    variable picks_waiting
    set problem [tests::status_problem $status ngspice]
    if {$problem eq "" && $status != 0} {
        set problem "ngspice exit $status: [tests::tail [file join $folder ngspice.err]]"
    }
    if {$problem eq "" && [catch {tests::bench_figures [file join $folder ngspice.out] \
            [dict get $pick_names $bench]} figures]} {
        set problem $figures
    }
    if {$problem eq ""} {
        set picks($bench,$key) [list ok $figures]
    } else {
        set picks($bench,$key) [list broken "$bench on $key: $problem"]
    }
    incr picks_waiting -1
    if {$picks_waiting == 0} {
        judge_picks $names
    }
}

proc tests::ocdrv::judge_picks {names} {
    variable picks
    set problems {}
    foreach run [lsort [array names picks]] {
        lassign $picks($run) state outcome
        if {$state ne "ok"} {
            lappend problems $outcome
        }
    }
    if {[llength $problems] > 0} {
        tests::record_each $names [join $problems "; "] {}
        return
    }
    foreach run [array names picks] {
        set figures($run) [lindex $picks($run) 1]
    }
    set reasons {}
    foreach side {y yn} {
        lappend reasons [pick_swing $figures(ocdrv_dc,even) $figures(ocdrv_dc,pull_$side)]
    }
    foreach side {y yn} {
        lappend reasons [pick_levels $figures(ocdrv_dc,even) $figures(ocdrv_dc,pull_$side)]
    }
    lappend reasons [pick_count $figures(ocdrv_dc,off_0u98) 0] [pick_count $figures(ocdrv_dc,off_1u02) 1]

    set even $figures(ocdrv_off,even)
    foreach side {y yn} {
        lappend reasons [rise_by $even $figures(ocdrv_off,leak_$side) leak_na 25 nA]
    }
    lappend reasons [pick_of $figures(ocdrv_off,leak_y) leak_na leak_at_vcc_na leak_below_vcc_na 3 nA] \
        [pick_of $figures(ocdrv_off,leak_below) leak_na leak_below_vcc_na leak_at_vcc_na 30 nA]
    foreach state {a1 a0} {
        lappend reasons [rise_by $even $figures(ocdrv_off,icc_$state) icc_ua 0.09 uA]
    }
    lappend reasons [pick_of $figures(ocdrv_off,cap_y) cout_ff cout_y_ff cout_yn_ff 4 fF] \
        [pick_of $figures(ocdrv_off,cap_yn) cout_ff cout_yn_ff cout_y_ff 4 fF]
    foreach state {a1 a0} {
        lappend reasons [rise_by $even $figures(ocdrv_off,cap_$state) cout_y_ff 4 fF]
    }

    lappend reasons \
        [pick_of $figures(ocdrv_en,even) tail_step_pct tail_step_rise_pct tail_step_fall_pct 0.3 %] \
        [pick_of $figures(ocdrv_en,couple_fall) tail_step_pct tail_step_fall_pct tail_step_rise_pct 0.3 %] \
        [pick_of $figures(ocdrv_en,even) vce_max_v vce_fast_v vce_slow_v 0.01 V] \
        [pick_of $figures(ocdrv_en,slow_lift) vce_max_v vce_slow_v vce_fast_v 0.1 V]
    tests::record_each $names "" $reasons
}

# A pair pulled down on one output. The worse state, the pulled one,
# lies further from the stated swing than either state of the even pair.
proc tests::ocdrv::pick_swing {even pulled} {
    set apart [expr {abs([dict get $pulled swing_ratio] - 1) - abs([dict get $even swing_ratio] - 1)}]
    if {$apart < 0.15} {
        return [format "swing_ratio %.5f, against %.5f for the even pair; the pulled state lies 0.18 further out" \
            [dict get $pulled swing_ratio] [dict get $even swing_ratio]]
    }
    return ""
}

# The lower high is the pulled output's, the higher low the other's
proc tests::ocdrv::pick_levels {even pulled} {
    set problems {}
    if {[dict get $pulled y_high_v] > [dict get $even y_high_v] - 0.03} {
        lappend problems [format "y_high_v %.5f V, where the pulled output's high is about 50 mV under %.5f V" \
            [dict get $pulled y_high_v] [dict get $even y_high_v]]
    }
    if {abs([dict get $pulled y_low_v] - [dict get $even y_low_v]) > 0.002} {
        lappend problems [format "y_low_v %.5f V, where the unpulled output's low is %.5f V" \
            [dict get $pulled y_low_v] [dict get $even y_low_v]]
    }
    return [join $problems "; "]
}

# A foot held just under 1 uA leaves every device out of the count,
# and just over it counts the tail
proc tests::ocdrv::pick_count {figures counted} {
    set vce [dict get $figures vce_max_v]
    if {$counted && $vce < 1.0} {
        return [format "vce_max_v %.5f V with the tail at 1.02 uA, where the tail sits near 1.2 V" $vce]
    }
    if {!$counted && $vce > 0} {
        return [format "vce_max_v %.5f V with every device under 1 uA, where none is counted" $vce]
    }
    return ""
}

# A figure raised by a stand-in's extra part
proc tests::ocdrv::rise_by {even changed name least unit} {
    set rise [expr {[dict get $changed $name] - [dict get $even $name]}]
    if {$rise < $least} {
        return [format "%s %.5g %s, only %.5g %s over the even cell's, where the extra part adds more than %g" \
            $name [dict get $changed $name] $unit $rise $unit $least]
    }
    return ""
}

# A worst that must be the larger part, which leads the other by a margin
proc tests::ocdrv::pick_of {figures name larger smaller margin unit} {
    set problems {}
    if {[dict get $figures $larger] < [dict get $figures $smaller] + $margin} {
        lappend problems [format "%s %.5g %s does not lead %s %.5g %s by %g" $larger \
            [dict get $figures $larger] $unit $smaller [dict get $figures $smaller] $unit $margin]
    }
    set reason [worst $figures $name $larger $smaller $unit]
    if {$reason ne ""} {
        lappend problems $reason
    }
    return [join $problems "; "]
}

# ----------------------------------------------------------------------
# Limits of the comparisons
# ----------------------------------------------------------------------

proc tests::ocdrv::off_figures {y yn} {
    return [dict create cout_ff [expr {max($y, $yn)}] cout_y_ff $y cout_yn_ff $yn leak_na 5.8 icc_ua 0.0058]
}

proc tests::ocdrv::en_figures {rise fall} {
    return [dict create tail_step_pct [expr {max($rise, $fall)}] tail_step_rise_pct $rise tail_step_fall_pct $fall]
}

# Each second figure moved alone, up and down, just inside and just
# past its tolerance
proc tests::ocdrv::limit_cases {} {
    tests::check ocdrv_cout_limit_inside {
        set bench [tests::ocdrv::off_figures 5.43 5.43]
        set problems {}
        foreach edge {rise fall} {
            foreach offset {-0.0299 0.0299} {
                set charge [dict create charge_rise_ff 5.43 charge_fall_ff 5.43]
                dict set charge charge_${edge}_ff [expr {5.43 * (1 + $offset)}]
                set reason [tests::ocdrv::cout_agree $bench $charge]
                if {$reason ne ""} {
                    lappend problems "$edge $offset: $reason"
                }
            }
        }
        join $problems {; }
    }

    tests::check ocdrv_cout_limit_past {
        set bench [tests::ocdrv::off_figures 5.43 5.43]
        set problems {}
        foreach edge {rise fall} {
            foreach offset {-0.0301 0.0301} {
                set charge [dict create charge_rise_ff 5.43 charge_fall_ff 5.43]
                dict set charge charge_${edge}_ff [expr {5.43 * (1 + $offset)}]
                if {[tests::ocdrv::cout_agree $bench $charge] eq ""} {
                    lappend problems "the $edge charge moved by [expr {100 * $offset}] % passed"
                }
            }
        }
        join $problems {; }
    }

    tests::check ocdrv_step_limit_inside {
        set bench [tests::ocdrv::en_figures 0.55 0.0086]
        set problems {}
        foreach edge {rise fall} {
            foreach offset {-0.0499 0.0499} {
                set emitter [dict create emitter_rise_pct 0.55 emitter_fall_pct 0.0086]
                dict set emitter emitter_${edge}_pct [expr {[dict get $emitter emitter_${edge}_pct] * (1 + $offset)}]
                set reason [tests::ocdrv::step_agree $bench $emitter]
                if {$reason ne ""} {
                    lappend problems "$edge $offset: $reason"
                }
            }
        }
        join $problems {; }
    }

    tests::check ocdrv_step_limit_past {
        set bench [tests::ocdrv::en_figures 0.55 0.0086]
        set problems {}
        foreach edge {rise fall} {
            foreach offset {-0.0501 0.0501} {
                set emitter [dict create emitter_rise_pct 0.55 emitter_fall_pct 0.0086]
                dict set emitter emitter_${edge}_pct [expr {[dict get $emitter emitter_${edge}_pct] * (1 + $offset)}]
                if {[tests::ocdrv::step_agree $bench $emitter] eq ""} {
                    lappend problems "the $edge step moved by [expr {100 * $offset}] % passed"
                }
            }
        }
        join $problems {; }
    }

    tests::check ocdrv_slack_inside {
        set problems {}
        foreach offset {-0.99e-4 0.99e-4} {
            set bench [dict replace [tests::ocdrv::en_figures 0.55 0.0086] tail_step_pct [expr {0.55 * (1 + $offset)}]]
            set reason [tests::ocdrv::worst $bench tail_step_pct tail_step_rise_pct tail_step_fall_pct %]
            if {$reason ne ""} {
                lappend problems $reason
            }
        }
        join $problems {; }
    }

    tests::check ocdrv_slack_past {
        set problems {}
        foreach offset {-1.01e-4 1.01e-4} {
            set bench [dict replace [tests::ocdrv::en_figures 0.55 0.0086] tail_step_pct [expr {0.55 * (1 + $offset)}]]
            if {[tests::ocdrv::worst $bench tail_step_pct tail_step_rise_pct tail_step_fall_pct %] eq ""} {
                lappend problems "a worst step off by [expr {100 * $offset}] % passed"
            }
        }
        join $problems {; }
    }

    tests::check ocdrv_cout_not_positive {
        set charge [dict create charge_rise_ff 0 charge_fall_ff 0]
        if {[tests::ocdrv::cout_agree [tests::ocdrv::off_figures 0 0] $charge] eq ""} {
            string cat "a bench capacitance of 0 fF passed"
        }
    }
}

# The stand-in judges just inside and just past each of their margins
proc tests::ocdrv::pick_limit_table {} {
    set even_dc [dict create swing_ratio -0.965 y_high_v 3.2997 y_low_v 3.0584]
    set inside [list \
        [list pick_swing $even_dc [dict create swing_ratio -1.1151]] \
        [list pick_levels $even_dc [dict create y_high_v 3.2696 y_low_v 3.0603]] \
        [list pick_levels $even_dc [dict create y_high_v 3.2696 y_low_v 3.0565]] \
        [list pick_count [dict create vce_max_v 1.001] 1] \
        [list pick_count [dict create vce_max_v -0.001] 0] \
        [list rise_by [dict create leak_na 5.8] [dict create leak_na 30.81] leak_na 25 nA] \
        [list pick_of [dict create cout_ff 10.0 cout_y_ff 10.0 cout_yn_ff 5.99] cout_ff cout_y_ff cout_yn_ff 4 fF]]
    set past [list \
        [list pick_swing $even_dc [dict create swing_ratio -1.1149]] \
        [list pick_levels $even_dc [dict create y_high_v 3.2698 y_low_v 3.0584]] \
        [list pick_levels $even_dc [dict create y_high_v 3.2696 y_low_v 3.0605]] \
        [list pick_levels $even_dc [dict create y_high_v 3.2696 y_low_v 3.0563]] \
        [list pick_count [dict create vce_max_v 0.999] 1] \
        [list pick_count [dict create vce_max_v 0.001] 0] \
        [list rise_by [dict create leak_na 5.8] [dict create leak_na 30.79] leak_na 25 nA] \
        [list pick_of [dict create cout_ff 10.0 cout_y_ff 10.0 cout_yn_ff 6.01] cout_ff cout_y_ff cout_yn_ff 4 fF]]
    return [list $inside $past]
}

proc tests::ocdrv::pick_limit_cases {} {
    tests::check ocdrv_pick_limits_inside {
        set problems {}
        foreach call [lindex [tests::ocdrv::pick_limit_table] 0] {
            set reason [tests::ocdrv::[lindex $call 0] {*}[lrange $call 1 end]]
            if {$reason ne ""} {
                lappend problems "[lindex $call 0]: $reason"
            }
        }
        join $problems {; }
    }

    tests::check ocdrv_pick_limits_past {
        set problems {}
        foreach call [lindex [tests::ocdrv::pick_limit_table] 1] {
            if {[tests::ocdrv::[lindex $call 0] {*}[lrange $call 1 end]] eq ""} {
                lappend problems "[lindex $call 0] passed [lrange $call 1 2]"
            }
        }
        join $problems {; }
    }
}

# The larger part as the worst, and the smaller one refused, in both
# orders
proc tests::ocdrv::worst_cases {} {
    foreach {name y yn smaller} {ocdrv_cout_worst_y 6.1 5.4 5.4 ocdrv_cout_worst_yn 5.4 6.1 5.4} {
        tests::check $name [list apply {{y yn smaller} {
            set bench [tests::ocdrv::off_figures $y $yn]
            set problems {}
            set reason [tests::ocdrv::worst $bench cout_ff cout_y_ff cout_yn_ff fF]
            if {$reason ne ""} {
                lappend problems $reason
            }
            if {[tests::ocdrv::worst [dict replace $bench cout_ff $smaller] cout_ff cout_y_ff cout_yn_ff fF] eq ""} {
                lappend problems "the smaller pin's $smaller fF passed as the worst"
            }
            join $problems {; }
        }} $y $yn $smaller]
    }

    foreach {name rise fall smaller} {ocdrv_step_worst_rise 0.55 0.0086 0.0086 ocdrv_step_worst_fall 0.0086 0.55 0.0086} {
        tests::check $name [list apply {{rise fall smaller} {
            set bench [tests::ocdrv::en_figures $rise $fall]
            set problems {}
            set reason [tests::ocdrv::worst $bench tail_step_pct tail_step_rise_pct tail_step_fall_pct %]
            if {$reason ne ""} {
                lappend problems $reason
            }
            set changed [dict replace $bench tail_step_pct $smaller]
            if {[tests::ocdrv::worst $changed tail_step_pct tail_step_rise_pct tail_step_fall_pct %] eq ""} {
                lappend problems "the smaller edge's $smaller % passed as the worst"
            }
            join $problems {; }
        }} $rise $fall $smaller]
    }
}

# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------

proc tests::ocdrv::case_path {name} {
    return [file join $tests::root tests cases $name]
}

proc tests::ocdrv::log_cases {} {
    tests::check ocdrv_log_cout_good {
        tests::ocdrv::cout_agree [tests::ocdrv::read_off [tests::ocdrv::case_path ocdrv_off_log_good.txt]] \
            [tests::ocdrv::read_charge [tests::ocdrv::case_path ocdrv_charge_log_good.txt]]
    }

    tests::check ocdrv_log_step_good {
        tests::ocdrv::step_agree [tests::ocdrv::read_en [tests::ocdrv::case_path ocdrv_en_log_good.txt]] \
            [tests::ocdrv::read_emitter [tests::ocdrv::case_path ocdrv_emitter_log_good.txt]]
    }

    tests::check ocdrv_log_step_swapped {
        set bench [tests::ocdrv::read_en [tests::ocdrv::case_path ocdrv_en_log_good.txt]]
        set second [tests::ocdrv::read_emitter [tests::ocdrv::case_path ocdrv_emitter_log_swapped.txt]]
        if {[tests::ocdrv::step_agree $bench $second] eq ""} {
            string cat "an emitter log with rise and fall swapped passed"
        }
    }

    tests::check ocdrv_log_cout_doubled {
        set bench [tests::ocdrv::read_off [tests::ocdrv::case_path ocdrv_off_log_good.txt]]
        set second [tests::ocdrv::read_charge [tests::ocdrv::case_path ocdrv_charge_log_doubled.txt]]
        if {[tests::ocdrv::cout_agree $bench $second] eq ""} {
            string cat "a charge log with twice the capacitance passed"
        }
    }

    foreach {name reader path texts} {
        ocdrv_log_off_absent      read_off      {build tests ocdrv_absent run.log}  {"no log"}
        ocdrv_log_off_no_figure   read_off      {tests cases ocdrv_off_log_no_figure.txt}  {"gives no cout_yn_ff"}
        ocdrv_log_off_garbled     read_off      {tests cases ocdrv_off_log_garbled.txt}  {"cout_ff" "not a number"}
        ocdrv_log_en_absent       read_en       {build tests ocdrv_absent run.log}  {"no log"}
        ocdrv_log_en_nan          read_en       {tests cases ocdrv_en_log_nan.txt}  {"tail_step_fall_pct" "not a number"}
        ocdrv_log_en_error        read_en       {tests cases ocdrv_en_log_error.txt}  {"Error"}
        ocdrv_log_charge_absent   read_charge   {build tests ocdrv_absent ngspice.out}  {"no log"}
        ocdrv_log_charge_garbled  read_charge   {tests cases ocdrv_charge_log_garbled.txt}  {"charge_rise_ff" "not a number"}
        ocdrv_log_charge_failed   read_charge   {tests cases ocdrv_charge_log_failed.txt}  {"Error" "q_down"}
        ocdrv_log_emitter_absent  read_emitter  {build tests ocdrv_absent ngspice.out}  {"no log"}
        ocdrv_log_emitter_no_figure  read_emitter  {tests cases ocdrv_emitter_log_no_figure.txt}  {"gives no emitter_fall_pct"}
        ocdrv_log_emitter_word    read_emitter  {tests cases ocdrv_emitter_log_word.txt}  {"emitter_rise_pct" "not a number"}
    } {
        tests::check $name [list apply {{reader path texts} {
            set path [file join $tests::root {*}$path]
            tests::refused [list [catch {tests::ocdrv::$reader $path} result] $result] {*}$texts
        }} $reader $path $texts]
    }
}
