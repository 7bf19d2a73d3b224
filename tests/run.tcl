# ----------------------------------------------------------------------
# run.tcl   sutrak test runner
# ----------------------------------------------------------------------

namespace eval tests {
    variable home     [file dirname [file normalize [info script]]]
    variable root     [file dirname $home]
    variable order    {}
    variable results  [dict create]
    variable queue    {}
    variable running  0
    variable slots    8
    variable output
    variable tick     0
    variable subset   0
}

cd $tests::root
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

namespace eval tests {
    variable kit      [file join $::env(PDK_ROOT) ihp-sg13g2]
    variable magicrc  [file join $kit libs.tech magic ihp-sg13g2.magicrc]
}

# ----------------------------------------------------------------------
# Cases and results
# ----------------------------------------------------------------------

proc tests::declare {name} {
    variable order
    if {$name in $order} {
        error "case $name is declared twice"
    }
    lappend order $name
}

# An empty reason is a pass. A case that could not run is broken, and
# fails even when it is listed as a miss.
proc tests::record {name reason {broken 0}} {
    variable results
    dict set results $name [list [string map {"\n" " | "} [string trim $reason]] $broken]
}

# Why an outcome ({code result}) that must be an error carrying every
# given text is not one, or ""
proc tests::refused {outcome args} {
    lassign $outcome code result
    if {$code == 0} {
        return "no error, returned '[string range $result 0 80]'"
    }
    foreach text $args {
        if {[string first $text $result] < 0} {
            return "message lacks '$text': $result"
        }
    }
    return ""
}

# A case run in this process, whose body returns why it failed or ""
proc tests::check {name body} {
    declare $name
    if {[catch {uplevel #0 $body} reason]} {
        record $name "error: $reason" 1
    } else {
        record $name $reason
    }
}

proc tests::scratch {name} {
    variable root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc tests::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc tests::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Last lines of a log, for a failure message
proc tests::tail {path {count 3}} {
    if {![file readable $path]} {
        return "(no $path)"
    }
    set lines [split [string trim [read_file $path]] "\n"]
    return [join [lrange $lines end-[expr {$count - 1}] end] " | "]
}

# ----------------------------------------------------------------------
# External jobs, at most eight at once
# ----------------------------------------------------------------------

# Run a command in a folder, with stdout and stderr in LOG.out and LOG.err.
# Stdin is closed so that a Magic run stopped by an error ends instead of
# waiting at its prompt.
proc tests::job {name folder log command callback {first 0}} {
    variable queue
    set entry [list $name $folder $log $command $callback]
    if {$first} {
        set queue [linsert $queue 0 $entry]
    } else {
        lappend queue $entry
    }
    start
}

proc tests::start {} {
    variable queue
    variable running
    variable slots
    variable output
    set script {cd "$1" || exit 1; log=$2; shift 2; "$@" < /dev/null > "$log.out" 2> "$log.err"; echo "status $?"}
    while {$running < $slots && [llength $queue] > 0} {
        set queue [lassign $queue entry]
        lassign $entry name folder log command
        if {[catch {open |[list sh -c $script sh $folder $log {*}$command] r} channel]} {
            record $name "could not start $log: $channel" 1
            continue
        }
        fconfigure $channel -blocking 0
        set output($channel) ""
        incr running
        fileevent $channel readable [list tests::finish $channel $entry]
    }
}

proc tests::finish {channel entry} {
    variable running
    variable output
    variable tick
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    catch {close $channel}
    set text $output($channel)
    unset output($channel)
    incr running -1

    lassign $entry name folder log command callback
    if {![regexp {status (\d+)} $text -> status]} {
        record $name "$log gave no exit status (could not enter $folder)" 1
    } elseif {[catch {{*}$callback $status} reason]} {
        record $name "error: $reason" 1
    }
    start
    incr tick
}

proc tests::wait {} {
    variable running
    variable queue
    while {$running > 0 || [llength $queue] > 0} {
        vwait tests::tick
    }
}

# Exit status of a wrapped run, in words, or "" when it ran to its end
proc tests::status_problem {status tool} {
    switch -- $status {
        124     { return "$tool timed out" }
        126     { return "$tool could not be started" }
        127     { return "$tool was not found" }
        default { return "" }
    }
}

# A run that could not be judged breaks every case it serves. Otherwise
# each case takes its own reason, in the order of the names.
proc tests::record_each {names problem reasons} {
    if {$problem ne ""} {
        foreach name $names {
            record $name $problem 1
        }
        return
    }
    foreach name $names reason $reasons {
        record $name $reason
    }
}

# A deck of a bench at one corner: the corner's models, temperature and
# parameters, read through char's reader of the signoff files, then the
# cell's netlist and the bench less its title line
proc tests::corner_deck {title corner cell path} {
    set tool [interp create]
    try {
        $tool eval [list source [file join $tests::root char config.tcl]]
        $tool eval char::config::load
        set settings [$tool eval [list char::config::corner $corner]]
        set models [$tool eval [list char::config::model_lines $corner]]
    } finally {
        interp delete $tool
    }
    set lines [list "* $title" {*}$models ".temp [dict get $settings temp]" \
        ".param vdd=[dict get $settings vdd]"]
    dict for {name value} [dict get $settings params] {
        lappend lines ".param $name=$value"
    }
    lappend lines ".include $cell" {*}[lrange [split [read_file $path] "\n"] 1 end]
    return $lines
}

# Figures a bench printed as 'name = value', each a finite number. A log
# that is missing, reports an ngspice error or lacks a figure is refused.
# Tcl's word boundary is \y, since \b is a backspace.
proc tests::bench_figures {path names} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set text [read_file $path]
    if {[regexp -line {^\s*(Error|ERROR)\y.*|.*failed!.*|.*Timestep too small.*|.*aborted.*} $text problem]} {
        error "$path: [string trim $problem]"
    }
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} {
            error "$path gives no $name"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path gives $name as '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# ----------------------------------------------------------------------
# Listed misses and the summary
# ----------------------------------------------------------------------

proc tests::misses {} {
    variable home
    set listed [dict create]
    set path [file join $home misses.txt]
    if {![file exists $path]} {
        return $listed
    }
    foreach line [split [read_file $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set listed $name $reason
    }
    return $listed
}

proc tests::report {} {
    variable order
    variable results
    variable subset
    set listed [misses]
    set passed 0
    set failed 0
    set missed 0
    foreach name $order {
        if {[dict exists $results $name]} {
            lassign [dict get $results $name] reason broken
        } else {
            lassign {"did not finish" 1} reason broken
        }
        if {$broken && [dict exists $listed $name]} {
            puts "FAIL $name: $reason (listed as a miss, but it could not run)"
            incr failed
        } elseif {$reason eq "" && [dict exists $listed $name]} {
            puts "pass $name (listed as a miss; take it off the list)"
            incr passed
        } elseif {$reason eq ""} {
            puts "pass $name"
            incr passed
        } elseif {[dict exists $listed $name]} {
            puts "miss $name: $reason"
            incr missed
        } else {
            puts "FAIL $name: $reason"
            incr failed
        }
    }
    foreach name [dict keys $listed] {
        if {!$subset && $name ni $order} {
            puts "FAIL $name: listed in tests/misses.txt but no case has that name"
            incr failed
        }
    }
    puts "listed misses: $missed"
    puts "$passed passed, $failed failed"
    return $failed
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

foreach part {python validator rules literals magic_npn divide window wiring swing levels pt} {
    source [file join $tests::home $part.tcl]
}
source [file join $tests::root block test_lengths.tcl]
source [file join $tests::home char.tcl]
source [file join $tests::home char_driver.tcl]
source [file join $tests::home drive.tcl]
source [file join $tests::home symcheck.tcl]
source [file join $tests::home steer.tcl]
source [file join $tests::home mux2.tcl]
source [file join $tests::home mux4.tcl]
source [file join $tests::home efpair.tcl]
source [file join $tests::home ocdrv.tcl]

# The npn case queues ahead of the waiting descriptions, because its
# DRC run is the longest
set parts {
    validator magic_npn rules literals block_lengths char char_driver drive divide levels
    window wiring swing pt symcheck steer mux2 mux4 efpair ocdrv
}

# Parts named on the command line run alone, for example
# 'tclsh tests/run.tcl mux2 mux4'
if {$argc > 0} {
    foreach part $argv {
        if {$part ni $parts} {
            puts stderr "no test part $part; the parts are: [join $parts]"
            exit 2
        }
    }
    set tests::subset 1
    set parts [lmap part $parts {if {$part ni $argv} continue; set part}]
}

foreach part $parts {
    tests::${part}::cases
}
tests::wait

exit [expr {[tests::report] > 0}]
