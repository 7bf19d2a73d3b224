# ----------------------------------------------------------------------
# literals.tcl   numeric literal scan of the synthesiser sources
# ----------------------------------------------------------------------

namespace eval tests::literals {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable allowed {0 1 2 0.0 1.0 2.0 1e3 1e6 1e-3 1e-6}
    variable number  {(?:^|[^\w.$%])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])}
    variable format  {%[-+ #0]*\d*(?:\.\d+)?[a-zA-Z]}
}

# Code part of a line. Comment lines give nothing, and trailing comments,
# format specifiers and the 0-9 range of a regular expression are cut.
proc tests::literals::code {line language} {
    variable format
    if {[regexp {^\s*#} $line]} {
        return ""
    }
    if {$language eq "tcl"} {
        regsub {;\s*#.*$} $line {} line
    } else {
        set quote ""
        for {set index 0} {$index < [string length $line]} {incr index} {
            set char [string index $line $index]
            if {$quote ne ""} {
                if {$char eq "\\"} {
                    incr index
                } elseif {$char eq $quote} {
                    set quote ""
                }
            } elseif {$char eq "\"" || $char eq "'"} {
                set quote $char
            } elseif {$char eq "#"} {
                set line [string range $line 0 $index-1]
                break
            }
        }
    }
    regsub -all {0-9} $line {} line
    regsub -all $format $line {} line
    return $line
}

# Hits as file:line:literal, where an unreadable file is an error
proc tests::literals::scan {paths} {
    variable allowed
    variable number
    set hits {}
    foreach path $paths {
        if {![file isfile $path] || ![file readable $path]} {
            error "literals: cannot read $path"
        }
        set language [expr {[file extension $path] eq ".py" ? "python" : "tcl"}]
        set handle [open $path]
        set lines [split [read $handle] "\n"]
        close $handle
        set count 0
        foreach line $lines {
            incr count
            foreach {- literal} [regexp -all -inline $number [code $line $language]] {
                if {[string tolower $literal] ni $allowed} {
                    lappend hits $path:$count:$literal
                }
            }
        }
    }
    return $hits
}

proc tests::literals::sources {} {
    variable root
    set tcl [lsort [glob -nocomplain -directory [file join $root sutrak] *.tcl]]
    set python [lsort [glob -nocomplain -directory [file join $root sutrak] *.py]]
    if {[llength $tcl] == 0 || [llength $python] == 0} {
        error "literals: no Tcl or no Python sources under sutrak/"
    }
    return [lmap path [concat $tcl $python] {
        string range $path [string length $root/] end
    }]
}

# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

proc tests::literals::expect {files count {literal ""}} {
    set paths [lmap file $files {file join tests cases $file}]
    set hits [scan $paths]
    if {[llength $hits] != $count} {
        return "[llength $hits] hits, expected $count: [join $hits {, }]"
    }
    if {$literal ne "" && ![string match "*:$literal" [lindex $hits 0]]} {
        return "the hit is [lindex $hits 0], expected the literal $literal"
    }
    return ""
}

proc tests::literals::cases {} {
    tests::check literals_sources {tests::literals::real_sources}
    tests::check literals_planted {tests::literals::expect literal_planted.tcl 1 0.18}
    tests::check literals_planted_python {tests::literals::expect literal_planted.py 1 0.18}
    tests::check literals_multiplier {tests::literals::expect literal_multiplier.tcl 1 3}
    tests::check literals_clean {tests::literals::expect {literal_clean.tcl literal_clean.py} 0}
    tests::check literals_missing {tests::literals::missing}
}

proc tests::literals::real_sources {} {
    set hits [scan [sources]]
    if {[llength $hits] > 0} {
        return "[llength $hits] hits: [join $hits {, }]"
    }
    return ""
}

proc tests::literals::missing {} {
    set path [file join tests cases literal_absent.tcl]
    if {[file exists $path]} {
        return "$path must not exist"
    }
    if {![catch {scan [list $path]} message]} {
        return "a missing file gave the result '$message'"
    }
    if {[string first literal_absent.tcl $message] < 0} {
        return "message does not name the file: $message"
    }
    return ""
}

# ----------------------------------------------------------------------
# Standalone: tclsh tests/literals.tcl
# ----------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cd [file dirname [file dirname [file normalize [info script]]]]
    set hits [tests::literals::scan [tests::literals::sources]]
    foreach hit $hits {
        puts $hit
    }
    exit [expr {[llength $hits] > 0}]
}
