# ----------------------------------------------------------------------
# lef.tcl   pin and obstruction split of Magic's LEF
# ----------------------------------------------------------------------

namespace eval sutrak::lef {}

# Magic writes every shape of a pin's net as the pin. Keep only the
# labelled layer in each PORT, so that a router lands on the Metal2 stripe
# or the rail, and move the net's other shapes into the obstructions.
proc sutrak::lef::finish {path pin_layers} {
    set handle [open $path]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle

    set result {}
    set moved [dict create]
    set pin ""
    set in_port 0
    set in_obs 0
    set layer ""
    foreach line $lines {
        set words [string trim $line]
        if {[regexp {^PIN (\S+)$} $words -> pin]} {
            if {![dict exists $pin_layers $pin]} {
                error "lef: $path has a pin $pin that the cell did not label"
            }
            lappend result $line
        } elseif {$words eq "PORT"} {
            set in_port 1
            set kept [dict create]
        } elseif {$in_port && $words eq "END"} {
            set in_port 0
            if {[dict size $kept] == 0} {
                error "lef: pin $pin of $path has no shape on [dict get $pin_layers $pin]"
            }
            lappend result "    PORT"
            dict for {name rects} $kept {
                lappend result "      LAYER $name ;"
                foreach rect $rects {
                    lappend result "        $rect"
                }
            }
            lappend result "    END"
        } elseif {$words eq "OBS"} {
            set in_obs 1
        } elseif {$in_obs && $words eq "END"} {
            set in_obs 0
        } elseif {($in_port || $in_obs) && [regexp {^LAYER (\S+) ;$} $words -> layer]} {
            continue
        } elseif {$in_port && [string match "RECT *" $words]} {
            if {$layer eq [dict get $pin_layers $pin]} {
                dict lappend kept $layer $words
            } else {
                dict lappend moved $layer $words
            }
        } elseif {$in_obs && [string match "RECT *" $words]} {
            dict lappend moved $layer $words
        } elseif {$in_port || $in_obs} {
            error "lef: unexpected line in $path: $words"
        } elseif {[regexp {^END (\S+)$} $words -> name] && $name ne $pin && $name ne "LIBRARY"} {
            if {[dict size $moved] > 0} {
                lappend result "  OBS"
                dict for {name rects} $moved {
                    lappend result "      LAYER $name ;"
                    foreach rect [lsort -unique $rects] {
                        lappend result "        $rect"
                    }
                }
                lappend result "  END"
            }
            lappend result $line
        } else {
            lappend result $line
        }
    }

    set handle [open $path w]
    puts $handle [join $result "\n"]
    close $handle
}
