# ----------------------------------------------------------------------
# results.tcl   measured values from the ngspice logs
# ----------------------------------------------------------------------

namespace eval char::results {}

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
            set delays {}
            set slews {}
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

proc char::results::mean {values} {
    if {[llength $values] == 0} {
        error "results: mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}
