# ----------------------------------------------------------------------
# char.tcl   latch, mux, efpair and driver characterisation
# ----------------------------------------------------------------------
#
# tclsh char/char.tcl decks      writes build/char/*/deck.sp and runs.mk
# tclsh char/char.tcl views      reads every deck.log, writes build/lib and build/verilog

set char_home [file dirname [file normalize [info script]]]
foreach part {config decks results liberty verilog} {
    source [file join $char_home $part.tcl]
}

namespace eval char {
    variable build [file join $char::config::root build char]
}

# ----------------------------------------------------------------------
# Cells and their jobs
# ----------------------------------------------------------------------

# Topology of a cell from its description
proc char::topology {cell} {
    set path [file join $char::config::root cells $cell.tcl]
    if {![file readable $path]} {
        error "char: no description $path"
    }
    set interpreter [interp create -safe]
    set handle [open $path]
    set description [$interpreter eval [read $handle]]
    close $handle
    interp delete $interpreter
    return [dict get $description topology]
}

# Every job of one cell at one corner, as name and deck
proc char::jobs {cell corner} {
    switch -- [topology $cell] {
        latch   { return [latch_jobs $cell $corner] }
        mux     { return [mux_jobs $cell $corner] }
        mux4    { return [mux4_jobs $cell $corner] }
        efpair  { return [efpair_jobs $cell $corner] }
        driver  { return [driver_jobs $cell $corner] }
        default { error "char: $cell is no latch, mux, mux4, efpair or driver" }
    }
}

proc char::latch_jobs {cell corner} {
    set jobs [dict create]
    foreach edge {rise fall} {
        dict set jobs data_$edge [char::decks::data $cell $corner $edge]
        dict set jobs clock_$edge [char::decks::clock $cell $corner $edge]
    }
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            foreach clock $char::decks::slews_ps {
                foreach data $char::decks::slews_ps {
                    dict set jobs ${kind}_${edge}_${clock}_$data \
                        [char::decks::constraint $cell $corner $kind $edge $clock $data]
                }
            }
        }
    }
    dict set jobs capacitance [char::decks::capacitance $cell $corner]
    dict set jobs leakage [char::decks::leakage $cell $corner]

    # D to Q at the table's middle point and into a latch of its own kind,
    # for the datasheet
    foreach edge {rise fall} {
        dict set jobs drive_$edge [char::decks::drive $cell $corner $edge [lindex $char::decks::loads_ff 1]]
        dict set jobs into_$edge [char::decks::drive $cell $corner $edge $cell]
    }
    return $jobs
}

# Data decks by the other data input's state, select decks by A and B
proc char::mux_jobs {cell corner} {
    set jobs [dict create]
    foreach pin {A B} {
        foreach edge {rise fall} {
            foreach side {0 1} {
                dict set jobs [string tolower $pin]_${edge}_$side \
                    [char::decks::mux_data $cell $corner $pin $edge $side]
            }
        }
    }
    foreach edge {rise fall} {
        foreach {a b} {0 1 1 0} {
            dict set jobs select_${edge}_$a$b [char::decks::mux_select $cell $corner $edge $a $b]
        }
    }
    dict set jobs capacitance [char::decks::mux_capacitance $cell $corner]
    dict set jobs leakage [char::decks::mux_leakage $cell $corner]
    return $jobs
}

# Data decks by the states of the partner and the input beside, select
# decks by their when and the free inputs' states
proc char::mux4_jobs {cell corner} {
    set jobs [dict create]
    foreach pin {A B C D} {
        foreach edge {rise fall} {
            foreach partner {0 1} {
                foreach beside {0 1} {
                    dict set jobs [string tolower $pin]_${edge}_$partner$beside [char::decks::mux4_arc $cell $corner \
                        $pin $edge [char::decks::mux4_data_held $pin $partner $beside]]
                }
            }
        }
    }
    dict for {select arcs} $char::decks::mux4_selects {
        foreach named [dict get $arcs whens] {
            foreach free_states [char::decks::mux4_free_states $select $named] {
                foreach edge {rise fall} {
                    dict set jobs [char::decks::mux4_select_job $select $edge $named $free_states] \
                        [char::decks::mux4_arc $cell $corner $select $edge \
                            [char::decks::mux4_select_held $named $free_states]]
                }
            }
        }
    }
    dict set jobs capacitance [char::decks::mux4_capacitance $cell $corner]
    dict set jobs leakage [char::decks::mux4_leakage $cell $corner]
    return $jobs
}

# A to Y and Y_N on the grid, and into 30 fF and a latch's clock pair
# for the datasheet
proc char::efpair_jobs {cell corner} {
    set jobs [dict create]
    foreach edge {rise fall} {
        dict set jobs a_$edge [char::decks::efpair_data $cell $corner $edge]
    }
    foreach edge {rise fall} {
        dict set jobs drive_$edge [char::decks::efpair_drive $cell $corner $edge]
        dict set jobs into_$edge [char::decks::drive $cell $corner $edge $char::decks::clock_receiver]
    }
    dict set jobs capacitance [char::decks::efpair_capacitance $cell $corner]
    dict set jobs leakage [char::decks::efpair_leakage $cell $corner]
    return $jobs
}

# A to Y and Y_N with EN high, EN's edges in either state of A, the
# inputs' capacitance and, with the driver off, the outputs'
proc char::driver_jobs {cell corner} {
    set jobs [dict create]
    foreach edge {rise fall} {
        dict set jobs a_$edge [char::decks::driver_data $cell $corner $edge]
    }
    foreach state {0 1} {
        dict set jobs enable_$state [char::decks::driver_enable $cell $corner $state]
    }
    dict set jobs capacitance [char::decks::driver_capacitance $cell $corner]
    dict set jobs output_capacitance [char::decks::driver_output_capacitance $cell $corner]
    dict set jobs leakage [char::decks::driver_leakage $cell $corner]
    return $jobs
}

proc char::topologies {} {
    return {latch mux mux4 efpair driver}
}

# Cells with a characteriser of their own topology
proc char::characterised {} {
    set found {}
    foreach cell [char::config::library cells] {
        if {[topology $cell] in [topologies]} {
            lappend found $cell
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------

# The kit's .spiceinit with ngspice held to one thread. Its default of
# two OpenMP threads makes these small netlists about five times slower.
proc char::spiceinit {init folder} {
    set handle [open $init]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [string trimright $text]
    puts $handle "set num_threads=1"
    close $handle
}

proc char::write_decks {} {
    variable build
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "char: no $init"
    }
    file delete -force $build
    set logs {}
    set runs 0
    foreach corner [char::config::corners] {
        foreach cell [characterised] {
            dict for {job deck} [jobs $cell $corner] {
                set folder [file join $build $corner $cell $job]
                file mkdir $folder
                set handle [open [file join $folder deck.sp] w]
                puts $handle [join [dict get $deck lines] "\n"]
                close $handle
                spiceinit $init $folder
                lappend logs [file join $folder deck.log]
                incr runs [dict get $deck runs]
            }
        }
    }

    # One ngspice thread per deck; make spreads the decks over the cores.
    # ngspice's stdout is line-buffered, because a block-buffered flush
    # can end inside a printed value, and a note on stderr (such as gmin
    # stepping in an operating point) then lands in the middle of its line.
    set handle [open [file join $build runs.mk] w]
    puts $handle "# generated by char/char.tcl"
    puts $handle "logs := [join $logs " \\\n  "]"
    puts $handle "all: \$(logs)"
    puts $handle "%/deck.log: %/deck.sp"
    puts $handle "\tcd \$(@D) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 stdbuf -oL ngspice -b deck.sp > deck.tmp 2>&1 && mv deck.tmp deck.log"
    close $handle
    puts "char: [llength $logs] decks, $runs ngspice runs"
}

# Cells that may be left out of the views, by their rows in the pending
# list (library:char:CELL and its reason)
proc char::excused {} {
    set path [file join $char::config::root signoff pending]
    set found [dict create]
    if {[file readable $path]} {
        set handle [open $path]
        foreach line [split [read $handle] "\n"] {
            if {[regexp {^library:char:(\S+)\s+(.+)$} $line -> cell reason]} {
                dict set found $cell $reason
            }
        }
        close $handle
    }
    return $found
}

proc char::write_views {} {
    variable build
    set results [dict create]
    set excused [excused]
    set failed {}
    foreach corner [char::config::corners] {
        dict set results $corner [dict create]
        foreach cell [characterised] {
            set folder [file join $build $corner $cell]
            if {[catch {char::results::[topology $cell] $folder} result]} {
                puts stderr "char: $cell at $corner: $result"
                if {![dict exists $excused $cell]} {
                    lappend failed $cell
                }
                continue
            }
            dict set results $corner $cell $result
        }
    }
    if {[llength $failed] > 0} {
        error "[lsort -unique $failed] failed and no library:char row of signoff/pending names them"
    }
    foreach corner [char::config::corners] {
        set path [file join $char::config::root build lib sutrak_$corner.lib]
        char::liberty::write $path $corner [dict get $results $corner]
        puts "char: wrote $path"
    }
    set typical [lindex [char::config::corners] 0]
    foreach cell [char::config::library cells] {
        if {[char::topology $cell] in [char::topologies] && ![dict exists $results $typical $cell]} {
            continue
        }
        set path [file join $char::config::root build verilog $cell.v]
        char::verilog::write $path $cell [file join $char::config::root build lib sutrak_$typical.lib]
        puts "char: wrote $path"
    }
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {[catch {
        char::config::load
        switch -- [lindex $argv 0] {
            decks   { char::write_decks }
            views   { char::write_views }
            default { error "usage: tclsh char/char.tcl decks|views" }
        }
    } message]} {
        puts stderr "char: $message"
        exit 1
    }
}
