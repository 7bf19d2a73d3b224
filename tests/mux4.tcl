# ----------------------------------------------------------------------
# mux4.tcl   4:1 mux delay bench against a run at half its step
# ----------------------------------------------------------------------

namespace eval tests::mux4 {
    variable bench      mux4_delay
    variable deck       benches/mux4_delay.sp
    variable corner     tt
    variable tolerance  0.01
    variable slack      2e-4
    variable inputs     {a b c d}
    variable delays     {a_rise_ps a_fall_ps b_rise_ps b_fall_ps c_rise_ps c_fall_ps d_rise_ps d_fall_ps}
    variable compared   {a_rise_ps a_fall_ps b_rise_ps b_fall_ps c_rise_ps c_fall_ps d_rise_ps d_fall_ps mismatch_ps}
}

# ----------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------

# Every figure of one run, as finite numbers, with max_step_ps
proc tests::mux4::read_figures {path} {
    variable compared
    return [tests::bench_figures $path [list {*}$compared max_step_ps]]
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# Largest spread over the four inputs at the same edge, over both edges
proc tests::mux4::spread {figures} {
    variable inputs
    set worst 0
    foreach edge {rise fall} {
        set values [lmap input $inputs {dict get $figures ${input}_${edge}_ps}]
        set worst [expr {max($worst, [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    }
    return $worst
}

# Why a run's mismatch is not the largest spread of its delays, or ""
proc tests::mux4::consistent {figures} {
    variable slack
    set worst [spread $figures]
    set mismatch [dict get $figures mismatch_ps]
    if {abs($mismatch - $worst) > $slack} {
        return [format "mismatch %.6f ps where the delays give %.6f ps" $mismatch $worst]
    }
    return ""
}

# Why a run at half the step does not bear out the first run, or ""
proc tests::mux4::agree {full half} {
    variable tolerance
    variable compared
    set ratio [expr {[dict get $full max_step_ps] / [dict get $half max_step_ps]}]
    if {abs($ratio - 2) > 1e-6} {
        return [format "the second run is not at half the step (%g and %g ps)" \
            [dict get $full max_step_ps] [dict get $half max_step_ps]]
    }
    set problems {}
    foreach run {full half} figures [list $full $half] {
        set reason [consistent $figures]
        if {$reason ne ""} {
            lappend problems "$run step: $reason"
        }
    }
    foreach name $compared {
        set apart [expr {abs([dict get $full $name] - [dict get $half $name])}]
        if {$apart > $tolerance} {
            lappend problems [format "%s %.5f against %.5f ps at half the step (%.5f apart, %.3f allowed)" \
                $name [dict get $full $name] [dict get $half $name] $apart $tolerance]
        }
    }
    return [join $problems "; "]
}

# A figure set with its mismatch taken again from its delays
proc tests::mux4::remeasured {figures} {
    dict set figures mismatch_ps [spread $figures]
    return $figures
}

# ----------------------------------------------------------------------
# Runs at the deck's step and at half of it
# ----------------------------------------------------------------------

proc tests::mux4::cases {} {
    variable bench
    variable deck
    variable corner
    set names {mux4_step_tt mux4_step_doubled mux4_step_sign mux4_step_edge}
    foreach name $names {
        tests::declare $name
    }
    if {[catch {
        set full [tests::mux2::default_step [file join $tests::root $deck]]
        set scratch [tests::scratch mux4_step]
    } reason]} {
        foreach name $names {
            tests::record $name "setup: $reason" 1
        }
    } else {
        set out [file join $scratch signoff]
        set command [list env OMP_NUM_THREADS=1 signoff sim signoff/sutrak.toml $bench --corner $corner \
            -j 2 --out $out --at max_step=$full,[expr {$full / 2}]]
        tests::job mux4_step_tt $tests::root [file join $scratch sim] $command \
            [list tests::mux4::judge $scratch $out $full $names]
    }

    limit_cases
    worst_cases
    log_cases
    deck_cases
}

# signoff's own verdict on the row is left out, because the two runs are
# compared whether or not the row is met
proc tests::mux4::judge {folder out full names status} {
    set problem [tests::status_problem $status signoff]
    set outcome {}
    if {$problem eq "" && [catch {compare $folder $out $full} outcome]} {
        set problem "$outcome ([tests::tail [file join $folder sim.out] 2])"
    }
    tests::record_each $names $problem $outcome
}

# Reasons of the four cases, with the figures kept in figures.txt. A
# doubled set, a mismatch of swapped sign and swapped edges must be refused.
proc tests::mux4::compare {folder out full} {
    variable inputs
    variable compared
    set logs [lsort [glob -nocomplain [file join $out spec mux4_delay * run.log]]]
    if {[llength $logs] != 2} {
        error "signoff sim left [llength $logs] run logs under $out"
    }
    set runs [lsort -real -decreasing -index 0 [lmap log $logs {
        set figures [read_figures $log]
        list [dict get $figures max_step_ps] $figures
    }]]
    lassign $runs first second
    set coarse [lindex $first 1]
    set fine [lindex $second 1]
    if {abs([dict get $coarse max_step_ps] - $full * 1e12) > 1e-6 * $full * 1e12} {
        error "the coarser run is at [dict get $coarse max_step_ps] ps, not the deck's [expr {$full * 1e12}] ps"
    }

    set rows {}
    foreach name [list {*}$compared max_step_ps] {
        lappend rows [format "%-12s %12.6f %12.6f" $name [dict get $coarse $name] [dict get $fine $name]]
    }
    tests::write_file [file join $folder figures.txt] "[join $rows "\n"]\n"

    set doubled $fine
    foreach name $compared {
        dict set doubled $name [expr {2 * [dict get $fine $name]}]
    }
    set sign $fine
    dict set sign mismatch_ps [expr {-[dict get $fine mismatch_ps]}]
    set edge $fine
    foreach input $inputs {
        dict set edge ${input}_rise_ps [dict get $fine ${input}_fall_ps]
        dict set edge ${input}_fall_ps [dict get $fine ${input}_rise_ps]
    }

    set reasons [list [agree $coarse $fine]]
    foreach change {"every figure doubled" "its mismatch negated" "rise and fall swapped"} \
            changed [list $doubled $sign $edge] {
        if {[agree $coarse $changed] eq ""} {
            lappend reasons "a half-step run with $change passed"
        } else {
            lappend reasons ""
        }
    }
    return $reasons
}

# ----------------------------------------------------------------------
# Limits of the comparison
# ----------------------------------------------------------------------

proc tests::mux4::figures {rises falls step} {
    set figures [dict create mismatch_ps 0 max_step_ps $step]
    foreach input $tests::mux4::inputs rise $rises fall $falls {
        dict set figures ${input}_rise_ps $rise
        dict set figures ${input}_fall_ps $fall
    }
    return [remeasured $figures]
}

# Unequal delays on every input, with the largest spread on the rise
proc tests::mux4::sample {} {
    return [figures {5.28 5.31 5.62 5.57} {5.29 5.27 5.49 5.52} 0.5]
}

# Each delay moved alone, up and down, just inside and just past the
# tolerance
proc tests::mux4::limit_cases {} {
    tests::check mux4_limit_inside {
        set full [tests::mux4::sample]
        set problems {}
        foreach name $tests::mux4::delays {
            foreach offset {-0.0099 0.0099} {
                set half [dict replace $full $name [expr {[dict get $full $name] + $offset}] max_step_ps 0.25]
                set reason [tests::mux4::agree $full [tests::mux4::remeasured $half]]
                if {$reason ne ""} {
                    lappend problems "$name $offset: $reason"
                }
            }
        }
        join $problems {; }
    }

    tests::check mux4_limit_past {
        set full [tests::mux4::sample]
        set problems {}
        foreach name $tests::mux4::delays {
            foreach offset {-0.0101 0.0101} {
                set half [dict replace $full $name [expr {[dict get $full $name] + $offset}] max_step_ps 0.25]
                if {[tests::mux4::agree $full [tests::mux4::remeasured $half]] eq ""} {
                    lappend problems "$name moved by $offset passed"
                }
            }
        }
        join $problems {; }
    }

    tests::check mux4_slack_inside {
        set full [tests::mux4::sample]
        set problems {}
        foreach offset {-0.00019 0.00019} {
            set reason [tests::mux4::consistent [dict replace $full mismatch_ps [expr {0.34 + $offset}]]]
            if {$reason ne ""} {
                lappend problems $reason
            }
        }
        join $problems {; }
    }

    tests::check mux4_slack_past {
        set full [tests::mux4::sample]
        set problems {}
        foreach offset {-0.00021 0.00021} {
            if {[tests::mux4::consistent [dict replace $full mismatch_ps [expr {0.34 + $offset}]]] eq ""} {
                lappend problems "a mismatch off by $offset passed"
            }
        }
        join $problems {; }
    }

    tests::check mux4_step_not_half {
        set full [tests::mux4::sample]
        set problems {}
        foreach step {0.5 0.3 0.2} {
            if {[tests::mux4::agree $full [dict replace $full max_step_ps $step]] eq ""} {
                lappend problems "a second run at $step ps passed"
            }
        }
        join $problems {; }
    }
}

# The mismatch is the largest spread, wherever the slowest and fastest
# inputs sit, and a smaller spread given in its place is refused
proc tests::mux4::worst_cases {} {
    tests::check mux4_worst_rise {
        set figures [tests::mux4::figures {5.28 5.31 5.62 5.57} {5.29 5.27 5.49 5.52} 0.5]
        set problems {}
        if {abs([dict get $figures mismatch_ps] - 0.34) > 1e-9} {
            lappend problems "the spread reads [dict get $figures mismatch_ps] ps, not 0.34 ps"
        }
        if {[set reason [tests::mux4::consistent [dict replace $figures mismatch_ps 0.34]]] ne ""} {
            lappend problems $reason
        }
        if {[tests::mux4::consistent [dict replace $figures mismatch_ps 0.25]] eq ""} {
            lappend problems "the fall spread of 0.25 ps passed as the mismatch"
        }
        join $problems {; }
    }

    tests::check mux4_worst_fall {
        set figures [tests::mux4::figures {5.29 5.27 5.49 5.52} {5.28 5.31 5.62 5.57} 0.5]
        set problems {}
        if {[set reason [tests::mux4::consistent [dict replace $figures mismatch_ps 0.34]]] ne ""} {
            lappend problems $reason
        }
        if {[tests::mux4::consistent [dict replace $figures mismatch_ps 0.25]] eq ""} {
            lappend problems "the rise spread of 0.25 ps passed as the mismatch"
        }
        join $problems {; }
    }

    # Slowest input first and last, fastest first and last
    tests::check mux4_worst_order {
        set problems {}
        foreach rises {{5.62 5.31 5.57 5.28} {5.28 5.31 5.57 5.62} {5.31 5.28 5.57 5.62} {5.62 5.57 5.31 5.28}} {
            set figures [tests::mux4::figures $rises {5.40 5.40 5.40 5.40} 0.5]
            if {[set reason [tests::mux4::consistent [dict replace $figures mismatch_ps 0.34]]] ne ""} {
                lappend problems "$rises: $reason"
            }
        }
        join $problems {; }
    }

    # Spreads of A against B, C against D and first against last, each
    # smaller than the largest one, must not pass
    tests::check mux4_worst_pairs {
        set figures [tests::mux4::figures {5.28 5.31 5.62 5.57} {5.40 5.40 5.40 5.40} 0.5]
        set problems {}
        foreach wrong {0.03 0.05 0.29} {
            if {[tests::mux4::consistent [dict replace $figures mismatch_ps $wrong]] eq ""} {
                lappend problems "a mismatch of $wrong ps passed"
            }
        }
        join $problems {; }
    }
}

# ----------------------------------------------------------------------
# Logs and the deck
# ----------------------------------------------------------------------

proc tests::mux4::case_log {name} {
    return [tests::mux4::read_figures [file join $tests::root tests cases $name]]
}

proc tests::mux4::log_cases {} {
    tests::check mux4_log_good {
        set full [tests::mux4::case_log mux4_log_good.txt]
        set half [tests::mux4::case_log mux4_log_half.txt]
        tests::mux4::agree $full $half
    }

    tests::check mux4_log_doubled {
        set full [tests::mux4::case_log mux4_log_good.txt]
        set half [tests::mux4::case_log mux4_log_doubled.txt]
        if {[tests::mux4::agree $full $half] eq ""} {
            string cat "a half-step log with every figure doubled passed"
        }
    }

    tests::check mux4_log_edges_swapped {
        set full [tests::mux4::case_log mux4_log_good.txt]
        set half [tests::mux4::case_log mux4_log_edges_swapped.txt]
        if {[tests::mux4::agree $full $half] eq ""} {
            string cat "a half-step log with rise and fall swapped passed"
        }
    }

    tests::check mux4_log_negative {
        set figures [tests::mux4::case_log mux4_log_negative.txt]
        if {[tests::mux4::consistent $figures] eq ""} {
            string cat "a mismatch of swapped sign passed"
        }
    }

    tests::check mux4_log_crossed {
        set figures [tests::mux4::case_log mux4_log_crossed.txt]
        if {[tests::mux4::consistent $figures] eq ""} {
            string cat "a mismatch taken across edges passed"
        }
    }

    tests::check mux4_log_two_inputs {
        set figures [tests::mux4::case_log mux4_log_two_inputs.txt]
        if {[tests::mux4::consistent $figures] eq ""} {
            string cat "a mismatch of A against B alone passed"
        }
    }

    tests::check mux4_log_absent {
        set path [file join $tests::root build tests mux4_absent run.log]
        tests::refused [list [catch {tests::mux4::read_figures $path} result] $result] "no log"
    }

    tests::check mux4_log_no_figure {
        tests::refused [list [catch {tests::mux4::case_log mux4_log_no_figure.txt} result] $result] "gives no d_fall_ps"
    }

    tests::check mux4_log_garbled {
        tests::refused [list [catch {tests::mux4::case_log mux4_log_garbled.txt} result] $result] "c_rise_ps" "not a number"
    }

    tests::check mux4_log_nan {
        tests::refused [list [catch {tests::mux4::case_log mux4_log_nan.txt} result] $result] "mismatch_ps" "not a number"
    }

    tests::check mux4_log_error {
        tests::refused [list [catch {tests::mux4::case_log mux4_log_error.txt} result] $result] "Error: no such vector d_fall"
    }

    tests::check mux4_log_failed {
        tests::refused [list [catch {tests::mux4::case_log mux4_log_failed.txt} result] $result] "c_fall"
    }
}

proc tests::mux4::deck_cases {} {
    tests::check mux4_deck_step {
        set step [tests::mux2::default_step [file join $tests::root $tests::mux4::deck]]
        if {abs($step - 0.5e-12) > 1e-18} {
            string cat "the deck's step reads $step s, not 0.5 ps"
        }
    }
}
