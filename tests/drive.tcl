# ----------------------------------------------------------------------
# drive.tcl   efpair into a latch's clock pair, second simulation
# ----------------------------------------------------------------------

namespace eval tests::drive {
    variable efpair     sutrak_efpair_1
    variable latches    {sutrak_latch_1 sutrak_ptlatch_1}
    variable receiver   sutrak_latch_1
    variable corners    {tt slow}
    variable step_ps    0.05
    variable tolerance  0.03
    variable scratch    ""
}

# ----------------------------------------------------------------------
# Characteriser and its figures
# ----------------------------------------------------------------------

# The characteriser's interpreter of tests/char.tcl, loaded here when the
# char cases have not loaded it yet
proc tests::drive::load {} {
    if {$tests::char::tool eq ""} {
        tests::char::load
    }
}

interp alias {} tests::drive::call {} tests::char::call
interp alias {} tests::drive::attempt {} tests::char::attempt

# A copy of the characteriser's folder of a cell at a corner
proc tests::drive::copy {name corner cell} {
    variable scratch
    set source [file join $tests::root build char $corner $cell]
    if {![file isdirectory $source]} {
        error "no $source, which make char writes"
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    file copy $source $folder
    return $folder
}

# A printed figure of one deck's log, scaled
proc tests::drive::scale {folder job name factor} {
    set path [file join $folder $job deck.log]
    if {![regexp -line "^$name = (\\S+)$" [tests::read_file $path] -> value]} {
        error "$path prints no $name"
    }
    tests::char::damage $folder $job [list $name [format %.6e [expr {$value * $factor}]]]
}

# Figures of the drawn load as the comparison takes them: by edge, the
# true output's delay (y) and the crossing's (x), in ps
proc tests::drive::drawn {result} {
    set figures [dict create]
    foreach edge {rise fall} {
        dict set figures $edge y [lindex [dict get $result into $edge y] 0]
        dict set figures $edge x [dict get $result into $edge x]
    }
    return $figures
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

# Why the characteriser's figures and the second run's differ, or "".
# Y's rise and fall must lie further apart than twice the tolerance, so
# that swapped edges fail. The crossing comes as early on either edge,
# so only Y can show a swap.
proc tests::drive::differ {char second} {
    variable tolerance
    set problems {}
    foreach edge {rise fall} {
        foreach tag {y x} label {Y crossing} {
            set mine [dict get $char $edge $tag]
            set theirs [dict get $second $edge $tag]
            if {abs($mine - $theirs) > $tolerance} {
                lappend problems [format "A %s to %s: char gives %.4f ps, the second run %.4f ps (%.3f allowed)" \
                    $edge $label $mine $theirs $tolerance]
            }
        }
    }
    set apart [expr {abs([dict get $second rise y] - [dict get $second fall y])}]
    if {$apart <= 2 * $tolerance} {
        lappend problems [format "Y rises and falls %.4f ps apart, too close for a swap to fail" $apart]
    }
    return [join $problems "; "]
}

# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

# The pair on a latch's CLK and CLK_N with the latch's D high, both edges
# of A with a 10 ps ramp (6 ps from 20 to 80 %) after a balanced
# operating point, at a tenth of char's step
proc tests::drive::deck {corner} {
    variable efpair
    variable receiver
    variable step_ps
    set settings [call char::config::corner $corner]
    set vdd [dict get $settings vdd]
    lassign [call char::config::levels $efpair A $vdd] low high
    lassign [call char::config::levels $receiver D $vdd] d_low d_high
    set middle [expr {($low + $high) / 2}]
    set d_middle [expr {($d_low + $d_high) / 2}]
    set lines [list "* $efpair into the clock pair of $receiver, second simulation at $corner" ""]
    lappend lines {*}[call char::config::model_lines $corner]
    lappend lines ".temp [dict get $settings temp]" ".param vdd=$vdd"
    dict for {name value} [dict get $settings params] {
        lappend lines ".param $name=$value"
    }
    foreach cell [list $efpair $receiver] {
        set netlist [file join $tests::root build extracted $cell.spice]
        if {![file readable $netlist]} {
            error "no $netlist"
        }
        lappend lines ".include $netlist"
    }
    lappend lines "Xpair A A_N CK CK_N VBIAS VCC VEE $efpair" \
        "Xlatch DT DC CK CK_N Q Q_N VBIAS VCC VEE $receiver" \
        "Vvcc VCC 0 {vdd}" "Vvee VEE 0 0"
    lappend lines {*}[split [string trim [call char::config::library fixture]] "\n"]
    lappend lines "Va A 0 PWL(0 $middle 20p $middle 30p $low 150p $low 160p $high)" \
        "Van A_N 0 PWL(0 $middle 20p $middle 30p $high 150p $high 160p $low)" \
        "Vdt DT 0 PWL(0 $d_middle 20p $d_middle 30p $d_high)" \
        "Vdc DC 0 PWL(0 $d_middle 20p $d_middle 30p $d_low)" ""
    set step [format %gp $step_ps]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 0.01p 300p 0 $step" "wrdata rise.txt v(a) v(ck) v(ck_n)"
    lappend lines "alter @va\[pwl\] = \[ 0 $middle 20e-12 $middle 30e-12 $high 150e-12 $high 160e-12 $low \]"
    lappend lines "alter @van\[pwl\] = \[ 0 $middle 20e-12 $middle 30e-12 $low 150e-12 $low 160e-12 $high \]"
    lappend lines "tran 0.01p 300p 0 $step" "wrdata fall.txt v(a) v(ck) v(ck_n)"
    lappend lines ".endc" ".end"
    return [list $lines $middle]
}

proc tests::drive::queue {corner} {
    variable scratch
    set folder [file join $scratch second_$corner]
    file mkdir $folder
    lassign [deck $corner] lines middle
    tests::write_file [file join $folder deck.sp] "[join $lines "\n"]\n"
    set init [file join $tests::kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "no $init"
    }
    tests::write_file [file join $folder .spiceinit] "[string trimright [tests::read_file $init]]\nset num_threads=1\n"
    set command [list env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 ngspice -b deck.sp]
    tests::job drive_second_$corner $folder ngspice $command \
        [list tests::drive::judge $corner $folder $middle]
}

# Y's delay and the crossing's, in ps, from the waveforms of both edges
proc tests::drive::measured {folder middle} {
    set figures [dict create]
    foreach edge {rise fall} {
        set rows [tests::char::waveform [file join $folder $edge.txt]]
        dict set figures $edge y [lindex [tests::char::edge_figures $rows 2 $middle] 0]
        set apart {}
        foreach row $rows {
            lassign $row time input true complement
            lappend apart [list $time $input [expr {$true - $complement}]]
        }
        set start [tests::char::crossing $apart 1 $middle 140e-12]
        dict set figures $edge x [expr {([tests::char::crossing $apart 2 0 140e-12] - $start) * 1e12}]
    }
    return $figures
}

proc tests::drive::judge {corner folder middle status} {
    variable efpair
    set problem [tests::status_problem $status ngspice]
    if {$problem eq "" && $status != 0} {
        set problem "ngspice exit $status: [tests::tail [file join $folder ngspice.err]]"
    }
    set outcome ""
    if {$problem eq "" && [catch {
        set second [measured $folder $middle]
        set char_folder [file join $tests::root build char $corner $efpair]
        set char [drawn [call char::results::drive $char_folder]]
        set rows {}
        foreach edge {rise fall} {
            foreach tag {y x} label {Y crossing} {
                lappend rows [format "%-4s %-9s %8.4f %8.4f" $edge $label [dict get $char $edge $tag] [dict get $second $edge $tag]]
            }
        }
        tests::write_file [file join $folder figures.txt] "edge figure     char_ps second_ps\n[join $rows "\n"]\n"
        set outcome [differ $char $second]
    } reason]} {
        set problem $reason
    }
    tests::record_each [list drive_second_$corner] $problem [list $outcome]
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

proc tests::drive::names {} {
    variable corners
    set names {}
    foreach corner $corners {
        lappend names drive_second_$corner
    }
    lappend names drive_same drive_doubled drive_halved drive_swapped drive_just_over \
        drive_just_under drive_missing_log drive_garbled_log drive_no_crossing drive_lumped_liberty
    return $names
}

proc tests::drive::cases {} {
    variable scratch
    variable corners
    if {[catch {
        set scratch [tests::scratch drive]
        load
    } reason]} {
        foreach name [names] {
            tests::declare $name
            tests::record $name "setup: $reason" 1
        }
        return
    }

    foreach corner $corners {
        tests::declare drive_second_$corner
        if {[catch {queue $corner} reason]} {
            tests::record drive_second_$corner "setup: $reason" 1
        }
    }

    # char's own figures stand for the second run, and a copy of its
    # folder is damaged
    tests::check drive_same {tests::drive::against drive_same {}}
    tests::check drive_doubled {
        tests::drive::against drive_doubled {tests::drive::scale $folder into_rise y0_d 2} fail
    }
    tests::check drive_halved {
        tests::drive::against drive_halved {tests::drive::scale $folder into_fall x0_d 0.5} fail
    }
    tests::check drive_swapped {
        tests::drive::against drive_swapped {
            file rename [file join $folder into_rise] [file join $folder swap]
            file rename [file join $folder into_fall] [file join $folder into_rise]
            file rename [file join $folder swap] [file join $folder into_fall]
        } fail
    }
    tests::check drive_just_over {
        tests::drive::against drive_just_over {tests::drive::shift $folder into_rise x0_d 1.1} fail
    }
    tests::check drive_just_under {
        tests::drive::against drive_just_under {tests::drive::shift $folder into_fall y0_d -0.9}
    }

    tests::check drive_missing_log {
        set folder [tests::drive::copy drive_missing_log tt $tests::drive::efpair]
        file delete [file join $folder into_fall deck.log]
        tests::refused [tests::drive::attempt char::results::drive $folder] "no log" into_fall/deck.log
    }
    tests::check drive_garbled_log {
        set folder [tests::drive::copy drive_garbled_log tt $tests::drive::efpair]
        tests::char::damage $folder into_rise {x0_d abc}
        tests::refused [tests::drive::attempt char::results::drive $folder] into_rise/deck.log "x0_d is 'abc'"
    }
    tests::check drive_no_crossing {
        set folder [tests::drive::copy drive_no_crossing tt $tests::drive::efpair]
        tests::char::damage $folder into_fall {x0_d ""}
        tests::refused [tests::drive::attempt char::results::drive $folder] into_fall/deck.log "gives no x0_d"
    }

    tests::check drive_lumped_liberty {tests::drive::lumped_liberty}
}

# A figure moved by a share of the tolerance
proc tests::drive::shift {folder job name shares} {
    variable tolerance
    set path [file join $folder $job deck.log]
    if {![regexp -line "^$name = (\\S+)$" [tests::read_file $path] -> value]} {
        error "$path prints no $name"
    }
    tests::char::damage $folder $job [list $name [format %.9e [expr {$value + $shares * $tolerance * 1e-12}]]]
}

# A copy of the efpair's typical folder changed by a script (in which
# $folder is the copy), against the untouched figures. outcome is pass or
# fail.
proc tests::drive::against {name script {outcome pass}} {
    variable efpair
    set reference [drawn [call char::results::drive [file join $tests::root build char tt $efpair]]]
    set folder [copy $name tt $efpair]
    eval $script
    set reason [differ [drawn [call char::results::drive $folder]] $reference]
    if {$outcome eq "pass"} {
        return $reason
    }
    return [expr {$reason eq "" ? "the changed figures passed" : ""}]
}

# A latch's drive deck into the Liberty's middle load repeats the Liberty's
# middle point of D to Q, rise and fall
proc tests::drive::lumped_liberty {} {
    variable latches
    variable corners
    set problems {}
    foreach corner $corners {
        set path [file join $tests::root build lib sutrak_$corner.lib]
        if {![file readable $path]} {
            error "no $path, which make char writes"
        }
        set text [tests::read_file $path]
        foreach latch $latches {
            set result [call char::results::drive [file join $tests::root build char $corner $latch]]
            set body [lindex [call char::verilog::group $text "cell\\s*\\(\\s*\"?$latch\"?\\s*\\)"] 0]
            foreach edge {rise fall} {
                set table [liberty_middle $body $edge]
                set deck [lindex [dict get $result drive $edge y] 0]
                if {abs($deck - $table) > 1e-3} {
                    lappend problems [format "%s at %s: D %s to Q %.4f ps in the drive deck, %.4f ps in the Liberty" \
                        $latch $corner $edge $deck $table]
                }
            }
        }
    }
    return [join $problems "; "]
}

# Middle entry of the D to Q table of one edge in a latch's Liberty body
proc tests::drive::liberty_middle {body edge} {
    set pin [lindex [call char::verilog::group $body "pin\\s*\\(\\s*\"?Q\"?\\s*\\)"] 0]
    foreach timing [call char::verilog::groups $pin "timing\\s*\\(\\s*\\)"] {
        if {[call char::verilog::attribute $timing related_pin] ne "D"} {
            continue
        }
        set group [lindex [call char::verilog::group $timing "(?:^|\\s)cell_$edge\\s*\\("] 0]
        if {![regexp {values\s*\((.*)\)\s*;} $group -> text]} {
            break
        }
        set rows [regexp -all -inline {"([^"]*)"} $text]
        return [lindex [split [string map {" " ""} [lindex $rows 3]] ","] 1]
    }
    error "no cell_$edge from D to Q"
}
