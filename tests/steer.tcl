# ----------------------------------------------------------------------
# steer.tcl   held steer against the latch's device currents
# ----------------------------------------------------------------------

namespace eval tests::steer {
    variable cell       sutrak_latch_1
    variable bench      benches/latch_hot.sp
    variable row        hold_hot_latch
    variable corner     slow
    variable tolerance  0.002
    variable scratch    ""

    # Figure, device and quantity read at the bench's own instant
    variable currents {
        qd_ic   xqd   ic
        qdn_ic  xqdn  ic
        ql_ic   xql   ic
        qln_ic  xqln  ic
        ql_ib   xql   ib
        qln_ib  xqln  ib
    }
}

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# Corner, supply, temperature and parameters of the row's point, read
# through char's own reader of the signoff files
proc tests::steer::point {} {
    variable corner
    variable row
    set tool [interp create]
    try {
        $tool eval [list source [file join $tests::root char config.tcl]]
        $tool eval char::config::load
        set settings [$tool eval [list char::config::corner $corner]]
        set models [$tool eval [list char::config::model_lines $corner]]
        set configuration [$tool eval {set char::config::settings}]
    } finally {
        interp delete $tool
    }
    set at ""
    foreach entry [dict get $configuration spec] {
        if {[dict get $entry name] eq $row && [dict exists $entry at]} {
            set at [dict get $entry at]
        }
    }
    if {$at eq ""} {
        error "the signoff files have no row $row with an at"
    }
    set params [dict get $settings params]
    dict for {name value} $at {
        if {$name in {vdd temp}} {
            dict set settings $name $value
        } else {
            dict set params $name $value
        }
    }
    return [list $models [dict get $settings temp] [dict get $settings vdd] $params]
}

# The bench up to its divider loop, with the held latch's instance, the
# steer's own let and meas lines, the instant of the steer and the
# transient card
proc tests::steer::hold_part {path} {
    variable cell
    if {![file readable $path]} {
        error "no bench $path"
    }
    set lines [lrange [split [tests::read_file $path] "\n"] 1 end]
    set end [lsearch -exact $lines "* Divide-by-2 loop"]
    if {$end < 1 || ![string match "* ---*" [lindex $lines $end-1]]} {
        error "$path has no ruled section '* Divide-by-2 loop'"
    }
    set tran [lsearch -all -inline -regexp $lines {^tran\s}]
    set kept [lrange $lines 0 [expr {$end - 2}]]
    set measures [lsearch -all -inline -regexp $lines {^meas\s+tran\s+steer\s}]
    set instances [lsearch -all -inline -regexp $kept "^X\\S+\\s.*\\s$cell\$"]
    if {[llength $measures] != 1 || ![regexp {^meas\s+tran\s+steer\s+find\s+(\S+)\s+at=(\S+)$} \
            [lindex $measures 0] -> vector instant]} {
        error "$path holds [llength $measures] steer measures of the form 'meas tran steer find VECTOR at=T'"
    }
    set lets [lsearch -all -inline -regexp $lines "^let\\s+$vector\\s+="]
    if {[llength $lets] != 1} {
        error "$path holds [llength $lets] let lines for $vector"
    }
    if {[llength $instances] != 1} {
        error "$path holds [llength $instances] instances of $cell before its loop"
    }
    if {[llength $tran] != 1} {
        error "$path holds [llength $tran] tran lines"
    }
    return [list $kept [string tolower [lindex [lindex $instances 0] 0]] \
        [lindex $lets 0] [lindex $measures 0] $instant [lindex $tran 0]]
}

proc tests::steer::deck {} {
    variable cell
    variable bench
    variable currents
    variable corner
    lassign [point] models temp vdd params
    lassign [hold_part [file join $tests::root $bench]] kept instance held steer instant tran
    set netlist [file join $tests::root build schematic $cell.spice]
    if {![file readable $netlist]} {
        error "no $netlist, which make writes"
    }

    set lines [list "* $cell held steer and device currents at $corner, $temp C, $vdd V" {*}$models]
    lappend lines ".temp $temp" ".param vdd=$vdd"
    dict for {name value} $params {
        lappend lines ".param $name=$value"
    }
    lappend lines ".include $netlist" {*}$kept

    # The bench's own steer lines, then the device currents at its instant
    set saved {v(q) v(q_n) v(vcc)}
    set measures {}
    foreach {figure device quantity} $currents {
        set vector "@q.$instance.$device.qnpn13g2\[$quantity\]"
        lappend saved $vector
        lappend measures "meas tran $figure find $vector at=$instant"
    }
    lappend lines ".control" "save [join $saved]" $tran $held $steer {*}$measures ".endc" ".end"
    return $lines
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

# Every figure that the comparison needs, as a finite number
proc tests::steer::read_figures {path} {
    variable currents
    set names steer
    foreach {figure device quantity} $currents {
        lappend names $figure
    }
    return [tests::bench_figures $path $names]
}

# The same ratio from the currents through each load. With Q held high,
# xql (collector Q_N, base Q) is the latching device that is on. Q_N's
# load also carries the tracking device on Q_N and the base of xqln, and
# Q's load the tracking device on Q and the base of xql. The latching
# pair alone is given as well, for the record.
proc tests::steer::from_currents {figures} {
    dict with figures {
        set on  [expr {$qd_ic + $ql_ic + $qln_ib}]
        set off [expr {$qdn_ic + $qln_ic + $ql_ib}]
        set latching [expr {($ql_ic - $qln_ic) / ($ql_ic + $qln_ic)}]
    }
    if {$on + $off <= 0} {
        error "the loads carry [expr {$on + $off}] A in all"
    }
    return [list [expr {($on - $off) / ($on + $off)}] $latching]
}

# Why a steer is not within the tolerance of the currents' figure, or ""
proc tests::steer::agree {steer currents} {
    variable tolerance
    set apart [expr {abs($steer - $currents)}]
    if {$apart > $tolerance} {
        return [format "steer %.5f from the pins, %.5f from the load currents (%.5f apart, %.3f allowed)" \
            $steer $currents $apart $tolerance]
    }
    return ""
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

proc tests::steer::cases {} {
    variable scratch
    set names {steer_schematic steer_doubled steer_swapped}
    foreach name $names {
        tests::declare $name
    }
    if {[catch {
        set scratch [tests::scratch steer]
        tests::write_file [file join $scratch deck.sp] "[join [deck] "\n"]\n"
        set init [file join $tests::kit libs.tech ngspice .spiceinit]
        if {![file readable $init]} {
            error "no $init"
        }
        tests::write_file [file join $scratch .spiceinit] "[tests::read_file $init]\nset num_threads=1\n"
    } reason]} {
        foreach name $names {
            tests::record $name "setup: $reason" 1
        }
    } else {
        set command [list env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b deck.sp]
        tests::job steer_schematic $scratch ngspice $command [list tests::steer::judge $scratch $names]
    }

    limit_cases
    bench_cases
    log_cases
}

proc tests::steer::judge {folder names status} {
    set problem [tests::status_problem $status ngspice]
    if {$problem eq "" && $status != 0} {
        set problem "ngspice exit $status: [tests::tail [file join $folder ngspice.err]]"
    }
    set outcome {}
    if {$problem eq "" && [catch {compare $folder} outcome]} {
        set problem $outcome
    }
    tests::record_each $names $problem $outcome
}

# Reasons of the three cases, with the figures kept in figures.txt. A
# doubled or sign-swapped steer must be refused.
proc tests::steer::compare {folder} {
    variable tolerance
    set figures [read_figures [file join $folder ngspice.out]]
    lassign [from_currents $figures] currents latching
    set steer [dict get $figures steer]
    set rows [list "steer_pins      [format %.6f $steer]" "steer_loads     [format %.6f $currents]" \
        "steer_latching  [format %.6f $latching]" "tolerance       $tolerance"]
    tests::write_file [file join $folder figures.txt] "[join $rows "\n"]\n"

    set reasons [list [agree $steer $currents]]
    foreach name {doubled swapped} changed [list [expr {2 * $steer}] [expr {-$steer}]] {
        if {[agree $changed $currents] eq ""} {
            lappend reasons "a $name steer of [format %.5f $changed] passed"
        } else {
            lappend reasons ""
        }
    }
    return $reasons
}

# Just inside and just past the tolerance, on either side
proc tests::steer::limit_cases {} {
    tests::check steer_limit_inside {
        set problems {}
        foreach offset {-0.0019 0.0019} {
            set reason [tests::steer::agree [expr {0.8 + $offset}] 0.8]
            if {$reason ne ""} {
                lappend problems $reason
            }
        }
        join $problems {; }
    }

    tests::check steer_limit_past {
        set problems {}
        foreach offset {-0.0021 0.0021} {
            if {[tests::steer::agree [expr {0.8 + $offset}] 0.8] eq ""} {
                lappend problems "an offset of $offset passed"
            }
        }
        join $problems {; }
    }
}

proc tests::steer::bench_cases {} {
    tests::check steer_bench_absent {
        set path [file join $tests::root build tests steer_absent.sp]
        tests::refused [list [catch {tests::steer::hold_part $path} result] $result] "no bench"
    }

    tests::check steer_bench_no_loop {
        set path [file join $tests::root tests cases steer_bench_no_loop.sp]
        tests::refused [list [catch {tests::steer::hold_part $path} result] $result] "Divide-by-2 loop"
    }
}

proc tests::steer::log_cases {} {
    tests::check steer_log_absent {
        set path [file join $tests::root build tests steer_absent ngspice.out]
        tests::refused [list [catch {tests::steer::read_figures $path} result] $result] "no log"
    }

    tests::check steer_log_no_figure {
        set path [file join $tests::root tests cases steer_log_no_figure.txt]
        tests::refused [list [catch {tests::steer::read_figures $path} result] $result] "gives no qln_ib"
    }

    tests::check steer_log_garbled {
        set path [file join $tests::root tests cases steer_log_garbled.txt]
        tests::refused [list [catch {tests::steer::read_figures $path} result] $result] "ql_ic" "not a number"
    }

    tests::check steer_log_failed {
        set path [file join $tests::root tests cases steer_log_failed.txt]
        tests::refused [list [catch {tests::steer::read_figures $path} result] $result] "failed!"
    }

    tests::check steer_log_error {
        set path [file join $tests::root tests cases steer_log_error.txt]
        tests::refused [list [catch {tests::steer::read_figures $path} result] $result] "Error: no such vector"
    }

    tests::check steer_log_good {
        set path [file join $tests::root tests cases steer_log_good.txt]
        set figures [tests::steer::read_figures $path]
        lassign [tests::steer::from_currents $figures] currents latching
        if {abs($currents - 0.5) > 1e-9 || abs($latching - 0.6) > 1e-9} {
            string cat "the loads give $currents and the latching pair $latching, expected 0.5 and 0.6"
        }
    }
}
