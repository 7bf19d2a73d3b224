# ----------------------------------------------------------------------
# results.tcl   measured values from the ngspice logs
# ----------------------------------------------------------------------

namespace eval char::results {
    # Largest move of the driver output that stays at VCC over an EN
    # edge, as a share of the other output's swing
    variable still_share 0.1
}

# Every "name = value" line of a log. A missing log, an ngspice error or
# a printed value that is no number stops the characterisation.
proc char::results::read_log {path} {
    if {![file readable $path]} {
        error "results: no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error} $line]} {
            error "results: $path: $line"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "results: $path: $name is '$value', not a number"
            }
            dict set values $name $value
        }
    }
    return $values
}

proc char::results::value {values name path} {
    if {![dict exists $values $name]} {
        error "results: $path gives no $name"
    }
    return [dict get $values $name]
}

# ----------------------------------------------------------------------
# One latch at one corner
# ----------------------------------------------------------------------

proc char::results::latch {folder} {
    set result [dict create]
    set count [expr {[llength $char::decks::slews_ps] * [llength $char::decks::loads_ff]}]

    # Delay and slew tables, in ps, with the output swings seen
    set map {
        data_rise  {q {D Q rise}   n {D Q_N fall}}
        data_fall  {q {D Q fall}   n {D Q_N rise}}
        clock_rise {q {CLK Q rise} n {CLK Q_N fall}}
        clock_fall {q {CLK Q fall} n {CLK Q_N rise}}
    }
    set swings {}
    dict for {job outputs} $map {
        set path [file join $folder $job deck.log]
        set values [read_log $path]
        dict for {tag arc} $outputs {
            lassign [edge_tables $values $tag $path $count] delays slews seen
            lappend swings {*}$seen
            dict set result delay $arc $delays
            dict set result slew $arc $slews
        }
    }
    dict set result swing [tcl::mathfunc::min {*}$swings]

    # Setup and hold, rows by clock slew and columns by data slew
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            set table {}
            foreach clock $char::decks::slews_ps {
                foreach data $char::decks::slews_ps {
                    set path [file join $folder ${kind}_${edge}_${clock}_$data deck.log]
                    set values [read_log $path]
                    if {[value $values window $path] != 1} {
                        error "results: $path: the bisection window's ends do not fail and pass"
                    }
                    lappend table [expr {[value $values constraint $path] * 1e12}]
                }
            }
            dict set result $kind $edge $table
        }
    }

    # Pin capacitance in fF, mean over edges and clock states
    set path [file join $folder capacitance deck.log]
    set values [read_log $path]
    foreach pin {D D_N CLK CLK_N} {
        set samples {}
        foreach state {0 1} {
            foreach edge {rise fall} {
                lappend samples [expr {[value $values c_[string tolower $pin]_${state}_$edge $path] * 1e15}]
            }
        }
        dict set result capacitance $pin [mean $samples]
        dict set result capacitance_range $pin [list [tcl::mathfunc::min {*}$samples] [tcl::mathfunc::max {*}$samples]]
    }
    dict set result capacitance VBIAS [expr {[value $values c_vbias $path] * 1e15}]

    # Static power in W by D and CLK
    set path [file join $folder leakage deck.log]
    set values [read_log $path]
    foreach data {0 1} {
        foreach clock {0 1} {
            dict set result leakage $data $clock [value $values p_${data}_$clock $path]
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# One mux at one corner
# ----------------------------------------------------------------------

# Tables of a data arc take, entry by entry, the slower of the two states
# of the unselected input, with that state's slew. S's arcs are kept per
# state of A and B and as the slower of the two.
proc char::results::mux {folder} {
    set result [dict create]
    set swings {}

    # Delay and slew tables, in ps, by job and output
    set tables [dict create]
    set jobs {}
    foreach pin {a b} {
        foreach edge {rise fall} {
            lappend jobs ${pin}_${edge}_0 ${pin}_${edge}_1
        }
    }
    lappend jobs select_rise_01 select_rise_10 select_fall_01 select_fall_10
    foreach job $jobs {
        set path [file join $folder $job deck.log]
        set values [read_log $path]
        foreach tag {y n} {
            lassign [edge_tables $values $tag $path] delays slews seen
            dict set tables $job $tag [list $delays $slews]
            lappend swings {*}$seen
        }
    }
    dict set result swing [tcl::mathfunc::min {*}$swings]

    # A and B, with Y_N's edge the opposite of Y's
    foreach pin {A B} {
        set name [string tolower $pin]
        foreach edge {rise fall} other {fall rise} {
            foreach tag {y n} output {Y Y_N} output_edge [list $edge $other] {
                lassign [slower [dict get $tables ${name}_${edge}_0 $tag] \
                    [dict get $tables ${name}_${edge}_1 $tag]] delays slews
                dict set result delay [list $pin $output $output_edge] $delays
                dict set result slew [list $pin $output $output_edge] $slews
            }
        }
    }

    # S, by the state of A and B: with A low Y follows S, with A high it
    # goes against it
    foreach state {01 10} {
        foreach edge {rise fall} other {fall rise} {
            set y_edge [expr {$state eq "01" ? $edge : $other}]
            set n_edge [expr {$state eq "01" ? $other : $edge}]
            foreach tag {y n} output {Y Y_N} output_edge [list $y_edge $n_edge] {
                lassign [dict get $tables select_${edge}_$state $tag] delays slews
                dict set result delay [list S $output $output_edge $state] $delays
                dict set result slew [list S $output $output_edge $state] $slews
            }
        }
    }
    foreach output {Y Y_N} {
        foreach edge {rise fall} {
            set arcs {}
            foreach state {01 10} {
                lappend arcs [list [dict get $result delay [list S $output $edge $state]] \
                    [dict get $result slew [list S $output $edge $state]]]
            }
            lassign [slower {*}$arcs] delays slews
            dict set result delay [list S $output $edge] $delays
            dict set result slew [list S $output $edge] $slews
        }
    }

    set result [dict merge $result [capacitances $folder {A A_N B B_N S S_N} 2]]

    # Static power in W by A, B and S
    set path [file join $folder leakage deck.log]
    set values [read_log $path]
    foreach a {0 1} {
        foreach b {0 1} {
            foreach s {0 1} {
                dict set result leakage [list $a $b $s] [value $values p_${a}_${b}_$s $path]
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# One mux4 at one corner
# ----------------------------------------------------------------------

# A data arc takes, entry by entry, the slowest of the states of its
# partner and of the input beside it. A select arc with a when takes the
# slowest of its free inputs' states, and the select's arc without a
# when the slowest of its whens.
proc char::results::mux4 {folder} {
    set result [dict create]
    set swings {}

    # A to D, with Y_N's edge the opposite of Y's
    foreach pin {A B C D} {
        foreach edge {rise fall} other {fall rise} {
            set tables {y {} n {}}
            foreach partner {0 1} {
                foreach beside {0 1} {
                    lassign [job_tables $folder [string tolower $pin]_${edge}_$partner$beside] found seen
                    lappend swings {*}$seen
                    foreach tag {y n} {
                        dict lappend tables $tag [dict get $found $tag]
                    }
                }
            }
            foreach tag {y n} output {Y Y_N} output_edge [list $edge $other] {
                lassign [slowest [dict get $tables $tag]] delays slews
                dict set result delay [list $pin $output $output_edge] $delays
                dict set result slew [list $pin $output $output_edge] $slews
            }
        }
    }

    # S0 and S1, keyed by the states that each when names
    dict for {select arcs} $char::decks::mux4_selects {
        set whens [dict get $arcs whens]
        foreach named $whens {
            set positive [char::decks::mux4_positive $select $named]
            foreach edge {rise fall} other {fall rise} {
                set tables {y {} n {}}
                foreach free_states [char::decks::mux4_free_states $select $named] {
                    lassign [job_tables $folder [char::decks::mux4_select_job $select $edge $named $free_states]] found seen
                    lappend swings {*}$seen
                    foreach tag {y n} {
                        dict lappend tables $tag [dict get $found $tag]
                    }
                }
                set y_edge [expr {$positive ? $edge : $other}]
                set n_edge [expr {$positive ? $other : $edge}]
                foreach tag {y n} output {Y Y_N} output_edge [list $y_edge $n_edge] {
                    lassign [slowest [dict get $tables $tag]] delays slews
                    dict set result delay [list $select $output $output_edge $named] $delays
                    dict set result slew [list $select $output $output_edge $named] $slews
                }
            }
        }
        foreach output {Y Y_N} {
            foreach edge {rise fall} {
                set tables {}
                foreach named $whens {
                    set key [list $select $output $edge $named]
                    lappend tables [list [dict get $result delay $key] [dict get $result slew $key]]
                }
                lassign [slowest $tables] delays slews
                dict set result delay [list $select $output $edge] $delays
                dict set result slew [list $select $output $edge] $slews
            }
        }
    }
    dict set result swing [tcl::mathfunc::min {*}$swings]

    set result [dict merge $result [capacitances $folder {A A_N B B_N C C_N D D_N S0 S0_N S1 S1_N} 2]]

    # Static power in W by A, B, C, D, S0 and S1
    set path [file join $folder leakage deck.log]
    set values [read_log $path]
    foreach state [char::decks::pair_states {A B C D S0 S1}] {
        dict set result leakage $state [value $values p_[join $state _] $path]
    }
    return $result
}

# Delay and slew tables of both outputs of one delay deck, as y and n,
# and the output swings seen
proc char::results::job_tables {folder job} {
    set path [file join $folder $job deck.log]
    set values [read_log $path]
    set tables [dict create]
    set swings {}
    foreach tag {y n} {
        lassign [edge_tables $values $tag $path] delays slews seen
        dict set tables $tag [list $delays $slews]
        lappend swings {*}$seen
    }
    return [list $tables $swings]
}

# Pin capacitance in fF, mean over edges and held states, with each
# pin's range of samples and VBIAS's step. job names the deck.
proc char::results::capacitances {folder pins states {job capacitance}} {
    set path [file join $folder $job deck.log]
    set values [read_log $path]
    set result [dict create]
    foreach pin $pins {
        set samples {}
        for {set index 0} {$index < $states} {incr index} {
            foreach edge {rise fall} {
                lappend samples [expr {[value $values c_[string tolower $pin]_${index}_$edge $path] * 1e15}]
            }
        }
        dict set result capacitance $pin [mean $samples]
        dict set result capacitance_range $pin [list [tcl::mathfunc::min {*}$samples] [tcl::mathfunc::max {*}$samples]]
    }
    if {$job eq "capacitance"} {
        dict set result capacitance VBIAS [expr {[value $values c_vbias $path] * 1e15}]
    }
    return $result
}

# Delays and slews in ps of one output over the grid (or over count
# points), and its swings
proc char::results::edge_tables {values tag path {count ""}} {
    if {$count eq ""} {
        set count [expr {[llength $char::decks::slews_ps] * [llength $char::decks::loads_ff]}]
    }
    set delays {}
    set slews {}
    set swings {}
    for {set index 0} {$index < $count} {incr index} {
        set delay [expr {[value $values $tag${index}_d $path] * 1e12}]
        set slew [expr {[value $values $tag${index}_s $path] * 1e12}]
        if {$delay <= 0 || $slew <= 0} {
            error "results: $path: $tag$index gives a delay of $delay ps and a slew of $slew ps"
        }
        lappend delays $delay
        lappend slews $slew
        lappend swings [value $values $tag${index}_w $path]
    }
    return [list $delays $slews $swings]
}

# ----------------------------------------------------------------------
# One emitter-follower pair at one corner
# ----------------------------------------------------------------------

# A rising moves Y up and Y_N down. The drive decks give one point each,
# A to Y and Y_N into a latch's clock pair, which the Liberty leaves out.
proc char::results::efpair {folder} {
    set result [dict create]
    set swings {}
    foreach edge {rise fall} other {fall rise} {
        set path [file join $folder a_$edge deck.log]
        set values [read_log $path]
        foreach tag {y n} output {Y Y_N} output_edge [list $edge $other] {
            lassign [edge_tables $values $tag $path] delays slews seen
            dict set result delay [list A $output $output_edge] $delays
            dict set result slew [list A $output $output_edge] $slews
            lappend swings {*}$seen
        }
    }

    # Delay and slew into the clock pair, in ps
    foreach edge {rise fall} other {fall rise} {
        set path [file join $folder drive_$edge deck.log]
        set values [read_log $path]
        foreach tag {y n} output {Y Y_N} output_edge [list $edge $other] {
            lassign [edge_tables $values $tag $path 1] delays slews seen
            dict set result drive [list A $output $output_edge] [list {*}$delays {*}$slews]
            lappend swings {*}$seen
        }
    }
    dict set result swing [tcl::mathfunc::min {*}$swings]

    set result [dict merge $result [capacitances $folder {A A_N} 1]]

    # Static power in W by A
    set path [file join $folder leakage deck.log]
    set values [read_log $path]
    foreach state {0 1} {
        dict set result leakage $state [value $values p_$state $path]
    }
    return $result
}

# ----------------------------------------------------------------------
# Drive into a lumped load and into the cell driven
# ----------------------------------------------------------------------

# Figures in ps by deck (drive for the lumped load, into for the cell
# driven) and input edge: each output's delay and slew (y for the true
# output, n for the complement) and the delay to the pair's crossing (x)
proc char::results::drive {folder} {
    set result [dict create]
    foreach deck {drive into} {
        foreach edge {rise fall} {
            set path [file join $folder ${deck}_$edge deck.log]
            set values [read_log $path]
            foreach tag {y n} {
                lassign [edge_tables $values $tag $path 1] delays slews
                dict set result $deck $edge $tag [concat $delays $slews]
            }
            set cross [expr {[value $values x0_d $path] * 1e12}]
            if {$cross <= 0} {
                error "results: $path: the pair crosses $cross ps after the input"
            }
            dict set result $deck $edge x $cross
        }
    }
    return $result
}

# Entry by entry, the larger delay of two tables with the slew of the
# same table
proc char::results::slower {first second} {
    lassign $first first_delays first_slews
    lassign $second second_delays second_slews
    set lengths [lsort -unique [list [llength $first_delays] [llength $first_slews] \
        [llength $second_delays] [llength $second_slews]]]
    if {[llength $lengths] != 1} {
        error "results: tables of unequal sizes ($lengths entries)"
    }
    set delays {}
    set slews {}
    foreach delay $first_delays slew $first_slews other_delay $second_delays other_slew $second_slews {
        if {$other_delay > $delay} {
            lappend delays $other_delay
            lappend slews $other_slew
        } else {
            lappend delays $delay
            lappend slews $slew
        }
    }
    return [list $delays $slews]
}

# The slower of every table in turn, so a tie keeps the first
proc char::results::slowest {tables} {
    if {[llength $tables] == 0} {
        error "results: slowest of no tables"
    }
    set found [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        set found [slower $found $table]
    }
    return $found
}

proc char::results::mean {values} {
    if {[llength $values] == 0} {
        error "results: mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ----------------------------------------------------------------------
# One driver at one corner
# ----------------------------------------------------------------------

# Y follows A while EN is high. On an EN edge only the output whose pair
# device conducts moves, so every three-state arc is timed where that
# output crosses its middle, single-ended. The other output's small move
# puts the differential crossing about 1 ps away at slow. With A high
# the moving output is Y_N: its fall on EN rising is Y_N's Z to 0 and
# Y's Z to 1, and its rise on EN falling is Y_N's 0 to Z and Y's 1 to Z.
proc char::results::driver {folder} {
    variable still_share
    set result [dict create]
    set swings {}
    foreach edge {rise fall} other {fall rise} {
        set path [file join $folder a_$edge deck.log]
        set values [read_log $path]
        foreach tag {y n} output {Y Y_N} output_edge [list $edge $other] {
            lassign [edge_tables $values $tag $path] delays slews seen
            dict set result delay [list A $output $output_edge] $delays
            dict set result slew [list A $output $output_edge] $slews
            lappend swings {*}$seen
        }
    }

    # Enable and disable, in ps over EN's slews and the loads
    set count [expr {[llength $char::decks::enable_slews_ps] * [llength $char::decks::loads_ff]}]
    foreach state {0 1} {
        set path [file join $folder enable_$state deck.log]
        set values [read_log $path]
        set moving [expr {$state ? "Y_N" : "Y"}]
        set still [expr {$state ? "Y" : "Y_N"}]
        foreach tag {e z} kind {enable disable} moving_edge {fall rise} still_edge {rise fall} {
            lassign [edge_tables $values $tag $path $count] delays slews seen
            lappend swings {*}$seen
            for {set index 0} {$index < $count} {incr index} {
                set moved [value $values $tag${index}_w $path]
                set excursion [value $values ${tag}s${index}_w $path]
                if {$excursion > $still_share * $moved} {
                    error "results: $path: $still moves by $excursion V over $kind point $index, against $moved V on $moving"
                }
            }
            dict set result $kind [list $moving $moving_edge] [list $delays $slews]
            dict set result $kind [list $still $still_edge] [list $delays $slews]
        }
    }
    dict set result swing [tcl::mathfunc::min {*}$swings]

    set result [dict merge $result [capacitances $folder {A A_N EN} 1]]
    set outputs [capacitances $folder {Y Y_N} 2 output_capacitance]
    foreach key {capacitance capacitance_range} {
        dict set result $key [dict merge [dict get $result $key] [dict get $outputs $key]]
    }

    # Static power in W by A and EN
    set path [file join $folder leakage deck.log]
    set values [read_log $path]
    foreach enable {0 1} {
        foreach state {0 1} {
            dict set result leakage [list $state $enable] [value $values p_${state}_$enable $path]
        }
    }
    return $result
}
