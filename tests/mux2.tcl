# ----------------------------------------------------------------------
# mux2.tcl   mux delay bench against a run at half its step
# ----------------------------------------------------------------------

namespace eval tests::mux2 {
    variable bench      mux2_delay
    variable deck       benches/mux2_delay.sp
    variable corner     tt
    variable tolerance  0.01
    variable slack      2e-4
    variable delays     {a_rise_ps a_fall_ps b_rise_ps b_fall_ps}
    variable compared   {a_rise_ps a_fall_ps b_rise_ps b_fall_ps mismatch_ps}
}

# ----------------------------------------------------------------------
# Deck and logs
# ----------------------------------------------------------------------

# The deck's own max_step, in seconds
proc tests::mux2::default_step {path} {
    if {![file readable $path]} {
        error "no deck $path"
    }
    set lines [lsearch -all -inline -regexp [split [tests::read_file $path] "\n"] {^\.param\s+max_step\s*=}]
    if {[llength $lines] != 1} {
        error "$path holds [llength $lines] '.param max_step' lines"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {![regexp -nocase {^\.param\s+max_step\s*=\s*([0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)\s*$} \
            [lindex $lines 0] -> number suffix] || ![string is double -strict $number]} {
        error "$path gives max_step as '[lindex $lines 0]', not a number"
    }
    if {$suffix eq ""} {
        return $number
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Every figure of one run, as finite numbers, with max_step_ps
proc tests::mux2::read_figures {path} {
    variable compared
    return [tests::bench_figures $path [list {*}$compared max_step_ps]]
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# Why a run's mismatch is not the larger spread over its two edges, or ""
proc tests::mux2::consistent {figures} {
    variable slack
    dict with figures {
        set worst [expr {max(abs($a_rise_ps - $b_rise_ps), abs($a_fall_ps - $b_fall_ps))}]
    }
    set mismatch [dict get $figures mismatch_ps]
    if {abs($mismatch - $worst) > $slack} {
        return [format "mismatch %.6f ps where the delays give %.6f ps" $mismatch $worst]
    }
    return ""
}

# Why a run at half the step does not bear out the first run, or ""
proc tests::mux2::agree {full half} {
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
proc tests::mux2::remeasured {figures} {
    dict with figures {
        set worst [expr {max(abs($a_rise_ps - $b_rise_ps), abs($a_fall_ps - $b_fall_ps))}]
    }
    dict set figures mismatch_ps $worst
    return $figures
}

# ----------------------------------------------------------------------
# Runs at the deck's step and at half of it
# ----------------------------------------------------------------------

proc tests::mux2::cases {} {
    variable bench
    variable deck
    variable corner
    set names {mux2_step_tt mux2_step_doubled mux2_step_sign mux2_step_edge}
    foreach name $names {
        tests::declare $name
    }
    if {[catch {
        set full [default_step [file join $tests::root $deck]]
        set scratch [tests::scratch mux2_step]
    } reason]} {
        foreach name $names {
            tests::record $name "setup: $reason" 1
        }
    } else {
        set out [file join $scratch signoff]
        set command [list env OMP_NUM_THREADS=1 signoff sim signoff/sutrak.toml $bench --corner $corner \
            -j 2 --out $out --at max_step=$full,[expr {$full / 2}]]
        tests::job mux2_step_tt $tests::root [file join $scratch sim] $command \
            [list tests::mux2::judge $scratch $out $full $names]
    }

    limit_cases
    worst_cases
    log_cases
    deck_cases
}

# signoff's own verdict on the row is left out, because the two runs are
# compared whether or not the row is met
proc tests::mux2::judge {folder out full names status} {
    set problem [tests::status_problem $status signoff]
    set outcome {}
    if {$problem eq "" && [catch {compare $folder $out $full} outcome]} {
        set problem "$outcome ([tests::tail [file join $folder sim.out] 2])"
    }
    tests::record_each $names $problem $outcome
}

# Reasons of the four cases, with the figures kept in figures.txt. A
# doubled set, a mismatch of swapped sign and swapped edges must be refused.
proc tests::mux2::compare {folder out full} {
    variable delays
    variable compared
    set logs [lsort [glob -nocomplain [file join $out spec mux2_delay * run.log]]]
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
    foreach input {a b} {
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

proc tests::mux2::figures {a_rise a_fall b_rise b_fall step} {
    return [remeasured [dict create a_rise_ps $a_rise a_fall_ps $a_fall b_rise_ps $b_rise \
        b_fall_ps $b_fall mismatch_ps 0 max_step_ps $step]]
}

# Each delay moved alone, up and down, just inside and just past the
# tolerance
proc tests::mux2::limit_cases {} {
    tests::check mux2_limit_inside {
        set full [tests::mux2::figures 2.31 2.45 2.12 2.38 0.5]
        set problems {}
        foreach name $tests::mux2::delays {
            foreach offset {-0.0099 0.0099} {
                set half [dict replace $full $name [expr {[dict get $full $name] + $offset}] max_step_ps 0.25]
                set reason [tests::mux2::agree $full [tests::mux2::remeasured $half]]
                if {$reason ne ""} {
                    lappend problems "$name $offset: $reason"
                }
            }
        }
        join $problems {; }
    }

    tests::check mux2_limit_past {
        set full [tests::mux2::figures 2.31 2.45 2.12 2.38 0.5]
        set problems {}
        foreach name $tests::mux2::delays {
            foreach offset {-0.0101 0.0101} {
                set half [dict replace $full $name [expr {[dict get $full $name] + $offset}] max_step_ps 0.25]
                if {[tests::mux2::agree $full [tests::mux2::remeasured $half]] eq ""} {
                    lappend problems "$name moved by $offset passed"
                }
            }
        }
        join $problems {; }
    }

    tests::check mux2_slack_inside {
        set full [tests::mux2::figures 2.31 2.45 2.12 2.38 0.5]
        set problems {}
        foreach offset {-0.00019 0.00019} {
            set reason [tests::mux2::consistent [dict replace $full mismatch_ps [expr {0.19 + $offset}]]]
            if {$reason ne ""} {
                lappend problems $reason
            }
        }
        join $problems {; }
    }

    tests::check mux2_slack_past {
        set full [tests::mux2::figures 2.31 2.45 2.12 2.38 0.5]
        set problems {}
        foreach offset {-0.00021 0.00021} {
            if {[tests::mux2::consistent [dict replace $full mismatch_ps [expr {0.19 + $offset}]]] eq ""} {
                lappend problems "a mismatch off by $offset passed"
            }
        }
        join $problems {; }
    }

    tests::check mux2_step_not_half {
        set full [tests::mux2::figures 2.31 2.45 2.12 2.38 0.5]
        set problems {}
        foreach step {0.5 0.3 0.2} {
            if {[tests::mux2::agree $full [dict replace $full max_step_ps $step]] eq ""} {
                lappend problems "a second run at $step ps passed"
            }
        }
        join $problems {; }
    }
}

# The larger spread on either edge, and the smaller one refused in both
# orders
proc tests::mux2::worst_cases {} {
    tests::check mux2_worst_rise {
        set figures [tests::mux2::figures 2.31 2.45 2.12 2.38 0.5]
        set problems {}
        if {[set reason [tests::mux2::consistent $figures]] ne ""} {
            lappend problems $reason
        }
        if {[tests::mux2::consistent [dict replace $figures mismatch_ps 0.07]] eq ""} {
            lappend problems "the fall spread of 0.07 ps passed as the mismatch"
        }
        join $problems {; }
    }

    tests::check mux2_worst_fall {
        set figures [tests::mux2::figures 2.38 2.12 2.45 2.31 0.5]
        set problems {}
        if {[set reason [tests::mux2::consistent $figures]] ne ""} {
            lappend problems $reason
        }
        if {[tests::mux2::consistent [dict replace $figures mismatch_ps 0.07]] eq ""} {
            lappend problems "the rise spread of 0.07 ps passed as the mismatch"
        }
        join $problems {; }
    }
}

# ----------------------------------------------------------------------
# Logs and the deck
# ----------------------------------------------------------------------

proc tests::mux2::case_log {name} {
    return [tests::mux2::read_figures [file join $tests::root tests cases $name]]
}

proc tests::mux2::log_cases {} {
    tests::check mux2_log_good {
        set full [tests::mux2::case_log mux2_log_good.txt]
        set half [tests::mux2::case_log mux2_log_half.txt]
        tests::mux2::agree $full $half
    }

    tests::check mux2_log_doubled {
        set full [tests::mux2::case_log mux2_log_good.txt]
        set half [tests::mux2::case_log mux2_log_doubled.txt]
        if {[tests::mux2::agree $full $half] eq ""} {
            string cat "a half-step log with every figure doubled passed"
        }
    }

    tests::check mux2_log_edges_swapped {
        set full [tests::mux2::case_log mux2_log_good.txt]
        set half [tests::mux2::case_log mux2_log_edges_swapped.txt]
        if {[tests::mux2::agree $full $half] eq ""} {
            string cat "a half-step log with rise and fall swapped passed"
        }
    }

    tests::check mux2_log_negative {
        set figures [tests::mux2::case_log mux2_log_negative.txt]
        if {[tests::mux2::consistent $figures] eq ""} {
            string cat "a mismatch of swapped sign passed"
        }
    }

    tests::check mux2_log_crossed {
        set figures [tests::mux2::case_log mux2_log_crossed.txt]
        if {[tests::mux2::consistent $figures] eq ""} {
            string cat "a mismatch taken across edges passed"
        }
    }

    tests::check mux2_log_absent {
        set path [file join $tests::root build tests mux2_absent run.log]
        tests::refused [list [catch {tests::mux2::read_figures $path} result] $result] "no log"
    }

    tests::check mux2_log_no_figure {
        tests::refused [list [catch {tests::mux2::case_log mux2_log_no_figure.txt} result] $result] "gives no b_fall_ps"
    }

    tests::check mux2_log_garbled {
        tests::refused [list [catch {tests::mux2::case_log mux2_log_garbled.txt} result] $result] "a_fall_ps" "not a number"
    }

    tests::check mux2_log_nan {
        tests::refused [list [catch {tests::mux2::case_log mux2_log_nan.txt} result] $result] "mismatch_ps" "not a number"
    }

    tests::check mux2_log_error {
        tests::refused [list [catch {tests::mux2::case_log mux2_log_error.txt} result] $result] "Error: no such vector"
    }

    tests::check mux2_log_failed {
        tests::refused [list [catch {tests::mux2::case_log mux2_log_failed.txt} result] $result] "b_fall"
    }
}

proc tests::mux2::deck_cases {} {
    tests::check mux2_deck_step {
        set step [tests::mux2::default_step [file join $tests::root $tests::mux2::deck]]
        if {abs($step - 0.5e-12) > 1e-18} {
            string cat "the deck's step reads $step s, not 0.5 ps"
        }
    }

    tests::check mux2_deck_no_step {
        set path [file join $tests::root tests cases mux2_deck_no_step.sp]
        tests::refused [list [catch {tests::mux2::default_step $path} result] $result] "0 '.param max_step' lines"
    }

    tests::check mux2_deck_garbled_step {
        set path [file join $tests::root tests cases mux2_deck_garbled_step.sp]
        tests::refused [list [catch {tests::mux2::default_step $path} result] $result] "not a number"
    }
}
