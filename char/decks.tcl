# ----------------------------------------------------------------------
# decks.tcl   ngspice decks for the latch, mux, efpair and driver
# ----------------------------------------------------------------------

namespace eval char::decks {
    # Table grid and run counts
    variable slews_ps       {3 6 12}
    variable loads_ff       {2 6 15}
    variable bisections     6
    variable window_ps      {-15 17}
    variable step_ps        0.5
    variable edge_ps        150
    variable settle_ps      100
    variable drive_slew_ps  6
    variable drive_load_ff  30
    variable clock_receiver sutrak_latch_1

    # Mux4 data inputs: the selects that pass each, its partner in the
    # first stage, the input beside it at the second stage, and the one
    # left over on the unselected side of the other section
    variable mux4_inputs {
        A {selects {S0 0 S1 0} partner B beside C other D}
        B {selects {S0 1 S1 0} partner A beside D other C}
        C {selects {S0 0 S1 1} partner D beside A other B}
        D {selects {S0 1 S1 1} partner C beside B other A}
    }

    # Mux4 select arcs, by the states that each when names. S0 also
    # switches the other first-stage section, whose output sits beside the
    # selected one at the second stage, so S0's free inputs take every
    # state. S1's free inputs are on the unselected sides of two still
    # sections, which leave its delay alone, so they are held low.
    variable mux4_selects {
        S0 {swept 1 whens {{A 0 B 1 S1 0} {C 0 D 1 S1 1} {A 1 B 0 S1 0} {C 1 D 0 S1 1}}}
        S1 {swept 0 whens {{A 0 C 1 S0 0} {B 0 D 1 S0 1} {A 1 C 0 S0 0} {B 1 D 0 S0 1}}}
    }

    # Driver enable: CMOS slews on EN, a long hold and a coarser step
    variable enable_slews_ps  {20 60 180}
    variable enable_on_ps     200
    variable enable_hold_ps   10000
    variable enable_settle_ps 2000
    variable enable_step_ps   2
}

proc char::decks::ps {value} {
    return [format %.6gp $value]
}

# ----------------------------------------------------------------------
# Deck frame: models, netlist, supplies, fixture and loads
# ----------------------------------------------------------------------

# rename gives cell ports that a deck reaches on nodes of their own
proc char::decks::frame {cell corner title sources {rename {}}} {
    set settings [char::config::corner $corner]
    set vdd [dict get $settings vdd]
    set lines [list "* $cell $title at $corner" ""]
    lappend lines {*}[char::config::model_lines $corner]
    lappend lines ".temp [dict get $settings temp]" ".param vdd=$vdd"
    dict for {name value} [dict get $settings params] {
        lappend lines ".param $name=$value"
    }
    lappend lines ".param cl=1f" ""
    set netlist [file join $char::config::root build extracted $cell.spice]
    if {![file readable $netlist]} {
        error "decks: no extracted netlist $netlist; run signoff extract first"
    }
    lappend lines ".include $netlist"
    # VBIAS reaches the cell through a probe, stepped only for its capacitance
    set renamed [dict merge {VBIAS vbias_pin} $rename]
    set ports {}
    foreach port [char::config::cell $cell ports] {
        lappend ports [expr {[dict exists $renamed $port] ? [dict get $renamed $port] : $port}]
    }
    lappend lines "Xdut [join $ports] $cell" "Vbias_probe vbias_pin VBIAS PWL(0 0)"
    lappend lines "Vvcc VCC 0 {vdd}" "Vvee VEE 0 0"
    lappend lines {*}[split [string trim [char::config::cell $cell fixture]] "\n"]
    lappend lines {*}$sources
    lassign [outputs $cell] output
    lappend lines "Cload $output 0 {cl}" "Cload_n ${output}_N 0 {cl}" ""
    return $lines
}

# Output pair of a cell, true pin first
proc char::decks::outputs {cell} {
    switch -- [char::topology $cell] {
        latch   { return {Q Q_N} }
        mux     { return {Y Y_N} }
        mux4    { return {Y Y_N} }
        efpair  { return {Y Y_N} }
        driver  { return {Y Y_N} }
        default { error "decks: $cell is no latch, mux, mux4, efpair or driver" }
    }
}

proc char::decks::load {farads} {
    return [list "alter cload = $farads" "alter cload_n = $farads"]
}

# PWL values of a pair of sources, the complement mirrored about the
# pair's middle level; points are times in ps and shares of the swing
proc char::decks::pair_values {low high points} {
    set true {}
    set complement {}
    foreach {time share} $points {
        lappend true [format %.6ge-12 $time] [expr {$low + $share * ($high - $low)}]
        lappend complement [format %.6ge-12 $time] [expr {$high - $share * ($high - $low)}]
    }
    return [list $true $complement]
}

# Source lines of a pair at its first values
proc char::decks::pair {pin low high points} {
    lassign [pair_values $low $high $points] true complement
    set name V[string tolower $pin]
    return [list "$name $pin 0 PWL($true)" "${name}_n ${pin}_N 0 PWL($complement)"]
}

# Control lines that give a pair new points
proc char::decks::alter_pair {pin low high points} {
    lassign [pair_values $low $high $points] true complement
    set name v[string tolower $pin]
    return [list "alter @$name\[pwl\] = \[ $true \]" "alter @${name}_n\[pwl\] = \[ $complement \]"]
}

# Supply, then D's and CLK's low and high levels, at a corner
proc char::decks::inputs {cell corner} {
    set vdd [dict get [char::config::corner $corner] vdd]
    return [list $vdd {*}[char::config::levels $cell D $vdd] {*}[char::config::levels $cell CLK $vdd]]
}

# Full ramp time of a 20 to 80 % slew
proc char::decks::ramp {slew_ps} {
    return [expr {$slew_ps / 0.6}]
}

# ----------------------------------------------------------------------
# Output measurements, written into the control block
# ----------------------------------------------------------------------

# Delay from the input's middle level to the output's middle between its
# settled values, and the output's 20 to 80 % slew
proc char::decks::measure_edge {tag input middle input_edge output output_edge from to} {
    set lines {}
    lappend lines "meas tran ${tag}_0 find v($output) at=[ps [expr {$from - 5}]]"
    lappend lines "meas tran ${tag}_1 find v($output) at=[ps [expr {$to - 5}]]"
    lappend lines "let ${tag}_m = (${tag}_0 + ${tag}_1) / 2"
    lappend lines "let ${tag}_l = ${tag}_0 + 0.2 * (${tag}_1 - ${tag}_0)"
    lappend lines "let ${tag}_h = ${tag}_0 + 0.8 * (${tag}_1 - ${tag}_0)"
    set trig "trig v($input) val=$middle $input_edge=1 td=[ps [expr {$from - 20}]]"
    lappend lines "meas tran ${tag}_d $trig targ v($output) val=\$&${tag}_m $output_edge=1 td=[ps [expr {$from - 20}]]"
    lappend lines "meas tran ${tag}_s trig v($output) val=\$&${tag}_l $output_edge=1 td=[ps [expr {$from - 20}]] targ v($output) val=\$&${tag}_h $output_edge=1 td=[ps [expr {$from - 20}]]"
    lappend lines "let ${tag}_w = abs(${tag}_1 - ${tag}_0)"
    lappend lines "print ${tag}_d ${tag}_s ${tag}_w"
    return $lines
}

proc char::decks::transient {stop {step ""}} {
    variable step_ps
    if {$step eq ""} {
        set step $step_ps
    }
    return "tran [ps [expr {$step / 5.0}]] [ps $stop] 0 [ps $step]"
}

# ----------------------------------------------------------------------
# D to Q, latch transparent
# ----------------------------------------------------------------------

# The operating point is taken with D = D_N, so the devices' self-heating
# stands for a toggling cell rather than one state
proc char::decks::data {cell corner edge} {
    variable slews_ps
    variable loads_ff
    variable edge_ps
    variable settle_ps
    lassign [inputs $cell $corner] vdd d_low d_high c_low c_high
    set start [expr {$edge eq "rise" ? 0 : 1}]
    set stop [expr {$edge_ps + $settle_ps}]
    set held [list 0 0.5 20 0.5 30 $start]
    set lines [frame $cell $corner "D $edge to Q and Q_N" [concat \
        [pair D $d_low $d_high $held] [pair CLK $c_low $c_high {0 1}]]]
    lappend lines ".control"
    set middle [expr {($d_low + $d_high) / 2}]
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    set index 0
    foreach slew $slews_ps {
        foreach load $loads_ff {
            set points [concat $held [list $edge_ps $start [expr {$edge_ps + [ramp $slew]}] [expr {1 - $start}]]]
            lappend lines {*}[alter_pair D $d_low $d_high $points]
            lappend lines {*}[load ${load}e-15]
            lappend lines [transient $stop]
            lappend lines {*}[measure_edge q$index d $middle $edge q $edge $edge_ps $stop]
            lappend lines {*}[measure_edge n$index d $middle $edge q_n $other $edge_ps $stop]
            incr index
        }
    }
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $index]
}

# ----------------------------------------------------------------------
# CLK to Q, latch opening on a new D
# ----------------------------------------------------------------------

# Q holds the old D while D flips, then the rising clock lets the new D
# through. Q rises in the rise deck.
proc char::decks::clock {cell corner edge} {
    variable slews_ps
    variable loads_ff
    variable edge_ps
    variable settle_ps
    lassign [inputs $cell $corner] vdd d_low d_high c_low c_high
    set new [expr {$edge eq "rise" ? 1 : 0}]
    set old [expr {1 - $new}]
    set stop [expr {$edge_ps + $settle_ps}]
    set data [list 0 0.5 20 0.5 30 $old 110 $old 120 $new]
    set held [list 0 0.5 20 0.5 30 1 90 1 100 0]
    set lines [frame $cell $corner "CLK rise to Q $edge and Q_N" [concat \
        [pair D $d_low $d_high $data] [pair CLK $c_low $c_high $held]]]
    lappend lines ".control"
    set middle [expr {($c_low + $c_high) / 2}]
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    set index 0
    foreach slew $slews_ps {
        foreach load $loads_ff {
            set points [concat $held [list $edge_ps 0 [expr {$edge_ps + [ramp $slew]}] 1]]
            lappend lines {*}[alter_pair CLK $c_low $c_high $points]
            lappend lines {*}[load ${load}e-15]
            lappend lines [transient $stop]
            lappend lines {*}[measure_edge q$index clk $middle rise q $edge $edge_ps $stop]
            lappend lines {*}[measure_edge n$index clk $middle rise q_n $other $edge_ps $stop]
            incr index
        }
    }
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $index]
}

# ----------------------------------------------------------------------
# Setup and hold of D against the falling clock
# ----------------------------------------------------------------------

# One deck per clock slew and data slew. The clock's middle crossing is
# fixed, and D crosses its middle at an offset before it (setup) or after
# it (hold). The offset is bisected a fixed number of times inside
# ngspice, from a window whose ends must fail and pass.
proc char::decks::constraint {cell corner kind edge clock_slew data_slew} {
    variable bisections
    variable window_ps
    variable edge_ps
    variable settle_ps
    lassign [inputs $cell $corner] vdd d_low d_high c_low c_high
    set new [expr {$edge eq "rise" ? 1 : 0}]
    set old [expr {1 - $new}]
    set stop [expr {$edge_ps + $settle_ps}]
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set crossing [expr {$edge_ps + $clock_ramp / 2}]
    set clock_points [list 0 0.5 20 0.5 30 1 $edge_ps 1 [expr {$edge_ps + $clock_ramp}] 0]

    # A setup passes when the new D is stored, a hold when the old D stays
    set kept [expr {$kind eq "setup" ? $new : $old}]
    set sense [expr {$kept ? 1 : -1}]
    lassign [char::config::levels $cell Q $vdd] q_zero q_one
    set half [expr {($q_one - $q_zero) / 2}]

    set lines [frame $cell $corner "$kind of D $edge against CLK fall" [concat \
        [pair D $d_low $d_high [list 0 0.5 20 0.5 30 $old]] [pair CLK $c_low $c_high $clock_points]]]
    lappend lines ".control"
    lappend lines {*}[load 2e-15]
    lassign $window_ps low high
    lappend lines "let failing = ${low}e-12" "let passing = ${high}e-12"
    # Vectors made before the first transient live in the constant plot and
    # survive the later ones
    lappend lines "let trial = passing" "let step = 0" "let passing_end = 0" "let failing_end = 0"
    lappend lines "while step < [expr {$bisections + 2}]"
    lappend lines "  if step eq 1"
    lappend lines "    let trial = failing"
    lappend lines "  end"
    lappend lines "  if step ge 2"
    lappend lines "    let trial = (failing + passing) / 2"
    lappend lines "  end"

    # D's middle crossing: crossing - trial for setup, crossing + trial for hold
    set sign [expr {$kind eq "setup" ? -1 : 1}]
    lappend lines "  let start = [format %.6ge-12 [expr {$crossing - $data_ramp / 2}]] + $sign * trial"
    lappend lines "  let finish = start + [format %.6ge-12 $data_ramp]"
    set true_old [expr {$d_low + $old * ($d_high - $d_low)}]
    set true_new [expr {$d_low + $new * ($d_high - $d_low)}]
    set complement_old [expr {$d_high - $old * ($d_high - $d_low)}]
    set complement_new [expr {$d_high - $new * ($d_high - $d_low)}]
    lappend lines "  alter @vd\[pwl\] = \[ 0 [expr {($d_low + $d_high) / 2}] 20e-12 [expr {($d_low + $d_high) / 2}] 30e-12 $true_old \$&start $true_old \$&finish $true_new \]"
    lappend lines "  alter @vd_n\[pwl\] = \[ 0 [expr {($d_low + $d_high) / 2}] 20e-12 [expr {($d_low + $d_high) / 2}] 30e-12 $complement_old \$&start $complement_old \$&finish $complement_new \]"
    lappend lines "  [transient $stop]"
    lappend lines "  meas tran held find v(q) at=[ps [expr {$stop - 5}]]"
    lappend lines "  meas tran held_n find v(q_n) at=[ps [expr {$stop - 5}]]"
    lappend lines "  let good = $sense * (held - held_n) gt $half"
    lappend lines "  if step eq 0"
    lappend lines "    let passing_end = good"
    lappend lines "  end"
    lappend lines "  if step eq 1"
    lappend lines "    let failing_end = good eq 0"
    lappend lines "  end"
    lappend lines "  if step ge 2"
    lappend lines "    if good"
    lappend lines "      let passing = trial"
    lappend lines "    else"
    lappend lines "      let failing = trial"
    lappend lines "    end"
    lappend lines "  end"
    lappend lines "  let step = step + 1"
    lappend lines "end"
    lappend lines "let window = passing_end * failing_end"
    lappend lines "let constraint = passing"
    lappend lines "print window constraint"
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs [expr {$bisections + 2}]]
}

# ----------------------------------------------------------------------
# Input capacitance, as charge over swing
# ----------------------------------------------------------------------

# Edge of a capacitance deck: its start and ramp in ps, the half window of
# the charge around its middle, the stop, and the window's ends
proc char::decks::window {} {
    set edge 200
    set ramp [ramp 6]
    set half_window 100
    return [list $edge $ramp $half_window [expr {$edge + $ramp + $half_window + 20}] \
        [expr {$edge + $ramp / 2 - $half_window}] [expr {$edge + $ramp / 2 + $half_window}]]
}

# Each pair is switched both ways with the clock high and low. The charge
# into the true pin is taken before and after the edge's middle, each
# part less the steady base current of its own state.
proc char::decks::capacitance {cell corner} {
    lassign [inputs $cell $corner] vdd d_low d_high c_low c_high
    lassign [window] edge ramp half_window stop from to
    set lines [frame $cell $corner "input capacitance" [concat \
        [pair D $d_low $d_high {0 0}] [pair CLK $c_low $c_high {0 1}]]]
    lappend lines ".control" {*}[load 2e-15]
    set runs 0
    foreach pin {D D_N CLK CLK_N} {
        set pair [string map {_N {}} $pin]
        set other [expr {$pair eq "D" ? "CLK" : "D"}]
        lassign [char::config::levels $cell $pair $vdd] low high
        lassign [char::config::levels $cell $other $vdd] other_low other_high
        set source v[string tolower $pin]
        foreach state {0 1} {
            foreach edge_name {rise fall} {
                set start [expr {$edge_name eq "rise" ? 0 : 1}]
                lappend lines {*}[alter_pair $pair $low $high [list 0 $start $edge $start [expr {$edge + $ramp}] [expr {1 - $start}]]]
                lappend lines {*}[alter_pair $other $other_low $other_high [list 0 $state]]
                lappend lines [transient $stop]
                set tag c_[string tolower $pin]_${state}_$edge_name
                lappend lines {*}[charge $tag $source $from [expr {$edge + $ramp / 2}] $to [expr {$high - $low}]]
                incr runs
            }
        }
    }
    # VBIAS, stepped by a small fraction of its level
    lappend lines {*}[alter_pair D $d_low $d_high {0 0.5}] {*}[alter_pair CLK $c_low $c_high {0 0.5}]
    set step 0.01
    lappend lines "alter @vbias_probe\[pwl\] = \[ 0 0 [format %.6ge-12 $edge] 0 [format %.6ge-12 [expr {$edge + $ramp}]] $step \]"
    lappend lines [transient $stop]
    lappend lines {*}[charge c_vbias vbias_probe $from [expr {$edge + $ramp / 2}] $to $step]
    incr runs
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $runs]
}

# Charge through a source over a step, before and after the step's
# middle, each part less the steady current of its own side, over the step
proc char::decks::charge {tag source from middle to step} {
    set before [format %.6ge-12 [expr {$middle - $from}]]
    set after [format %.6ge-12 [expr {$to - $middle}]]
    return [list \
        "meas tran ${tag}_p integ i($source) from=[ps $from] to=[ps $middle]" \
        "meas tran ${tag}_q integ i($source) from=[ps $middle] to=[ps $to]" \
        "meas tran ${tag}_a find i($source) at=[ps $from]" \
        "meas tran ${tag}_b find i($source) at=[ps $to]" \
        "let $tag = abs(${tag}_p - ${tag}_a * $before + ${tag}_q - ${tag}_b * $after) / $step" \
        "print $tag"]
}

# ----------------------------------------------------------------------
# Static power in each input state
# ----------------------------------------------------------------------

# Power delivered by every voltage source, the supplies and the input
# drivers alike. The fixture's ideal current is fed from ground and is
# not counted.
proc char::decks::leakage {cell corner} {
    lassign [inputs $cell $corner] vdd d_low d_high c_low c_high
    set lines [frame $cell $corner "static power" [concat \
        [pair D $d_low $d_high {0 0}] [pair CLK $c_low $c_high {0 1}]]]
    lappend lines ".control"
    set sources {vvcc vd vd_n vclk vclk_n}
    set runs 0
    foreach data {0 1} {
        foreach clock {0 1} {
            lappend lines {*}[alter_pair D $d_low $d_high [list 0 $data]]
            lappend lines {*}[alter_pair CLK $c_low $c_high [list 0 $clock]]
            lappend lines "op"
            set terms {}
            foreach source $sources {
                lappend terms "v([string range $source 1 end]) * i($source)"
            }
            set terms [string map {v(vcc) v(vcc) v(d_n) v(d_n) v(clk_n) v(clk_n)} $terms]
            lappend lines "let p_${data}_$clock = -([join $terms { + }])"
            lappend lines "print p_${data}_$clock"
            incr runs
        }
    }
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $runs]
}

# ----------------------------------------------------------------------
# Drive into a lumped load and into the cell driven
# ----------------------------------------------------------------------

# Pair that a topology moves, its other pairs with their points, and the
# pair of a latch that its outputs are made to drive
proc char::decks::drive_pins {cell} {
    switch -- [char::topology $cell] {
        efpair  { return {A {} CLK} }
        latch   { return {D {CLK {0 1}} D} }
        default { error "decks: $cell has no drive decks" }
    }
}

# One edge at the middle slew from a balanced operating point, as in the
# delay decks. load is a capacitance in fF on each output, or the name of
# the latch driven, whose pair then sits on the outputs in place of the
# capacitors. Besides each output's edge, the delay to the crossing of
# the pair is measured. For the datasheet only.
proc char::decks::drive {cell corner edge load} {
    variable drive_slew_ps
    variable edge_ps
    variable settle_ps
    set vdd [dict get [char::config::corner $corner] vdd]
    lassign [drive_pins $cell] pin others driven
    lassign [char::config::levels $cell $pin $vdd] low high
    set start [expr {$edge eq "rise" ? 0 : 1}]
    set stop [expr {$edge_ps + $settle_ps}]
    set held [list 0 0.5 20 0.5 30 $start]
    set sources [pair $pin $low $high $held]
    dict for {other points} $others {
        lappend sources {*}[pair $other {*}[char::config::levels $cell $other $vdd] $points]
    }
    lassign [outputs $cell] true complement
    if {[string is double -strict $load]} {
        set title "$pin $edge to $true and $complement into $load fF"
        set farads ${load}e-15
    } else {
        set title "$pin $edge to $true and $complement into $driven and ${driven}_N of $load"
        lappend sources {*}[receiver $cell $load $driven $true $complement $vdd]
        set farads 0
    }

    set lines [frame $cell $corner $title $sources]
    lappend lines ".control"
    set moved [concat $held [list $edge_ps $start [expr {$edge_ps + [ramp $drive_slew_ps]}] [expr {1 - $start}]]]
    lappend lines {*}[alter_pair $pin $low $high $moved]
    lappend lines {*}[load $farads]
    lappend lines [transient $stop]
    set input [string tolower $pin]
    set middle [expr {($low + $high) / 2}]
    set opposite [expr {$edge eq "rise" ? "fall" : "rise"}]
    lassign [string tolower [list $true $complement]] output output_n
    lappend lines {*}[measure_edge y0 $input $middle $edge $output $edge $edge_ps $stop]
    lappend lines {*}[measure_edge n0 $input $middle $edge $output_n $opposite $edge_ps $stop]
    lappend lines {*}[measure_cross x0 $input $middle $edge $output $output_n $edge $edge_ps]
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs 1]
}

# The latch driven, its pair on the driver's outputs and its other pair
# on sources of its own: D high while its clock is driven, and CLK high
# from the start while its D is driven, so that it is transparent
proc char::decks::receiver {cell latch driven true complement vdd} {
    if {[char::topology $latch] ne "latch"} {
        error "decks: $latch is no latch"
    }
    set lines {}
    if {$latch ne $cell} {
        set netlist [file join $char::config::root build extracted $latch.spice]
        if {![file readable $netlist]} {
            error "decks: no extracted netlist $netlist; run signoff extract first"
        }
        lappend lines ".include $netlist"
    }
    set nodes [dict create $driven $true ${driven}_N $complement VBIAS VBIAS VCC VCC VEE VEE]
    set ports {}
    foreach port [char::config::cell $latch ports] {
        lappend ports [expr {[dict exists $nodes $port] ? [dict get $nodes $port] : "r_$port"}]
    }
    lappend lines "Xload [join $ports] $latch"
    set other [expr {$driven eq "CLK" ? "D" : "CLK"}]
    set points [expr {$other eq "D" ? {0 0.5 20 0.5 30 1} : {0 1}}]
    lappend lines {*}[pair r_$other {*}[char::config::levels $latch $other $vdd] $points]
    return $lines
}

# Delay from the input's middle level to the crossing of the output pair
proc char::decks::measure_cross {tag input middle input_edge true complement edge from} {
    set after [ps [expr {$from - 20}]]
    return [list \
        "let ${tag}_v = v($true) - v($complement)" \
        "meas tran ${tag}_d trig v($input) val=$middle $input_edge=1 td=$after targ ${tag}_v val=0 $edge=1 td=$after" \
        "print ${tag}_d"]
}

# ----------------------------------------------------------------------
# Pairs: levels and sources
# ----------------------------------------------------------------------

# Low and high of each input pair at a corner, in the given order
proc char::decks::pair_levels {cell corner pins} {
    set vdd [dict get [char::config::corner $corner] vdd]
    set levels [dict create]
    foreach pin $pins {
        dict set levels $pin [char::config::levels $cell $pin $vdd]
    }
    return $levels
}

proc char::decks::mux_levels {cell corner} {
    return [pair_levels $cell $corner {A B S}]
}

proc char::decks::efpair_levels {cell corner} {
    return [pair_levels $cell $corner {A}]
}

# Source lines of every pair of levels, each from its own points
proc char::decks::sources {levels points} {
    set lines {}
    foreach pin [dict keys $levels] {
        lappend lines {*}[pair $pin {*}[dict get $levels $pin] [dict get $points $pin]]
    }
    return $lines
}

proc char::decks::middle {levels pin} {
    lassign [dict get $levels $pin] low high
    return [expr {($low + $high) / 2}]
}

# ----------------------------------------------------------------------
# Pairs: one input pair to both outputs
# ----------------------------------------------------------------------

# The moved pair steps from its middle, and every other pair is held at
# its state of held. Every pair is balanced at the operating point, as in
# the latch decks. extra holds more source lines. The true output moves
# on the input's edge, or on output_edge where the arc inverts.
proc char::decks::pair_data {cell corner levels pin edge held title {extra {}} {output_edge ""}} {
    variable slews_ps
    variable loads_ff
    variable edge_ps
    variable settle_ps
    if {$output_edge eq ""} {
        set output_edge $edge
    }
    set start [expr {$edge eq "rise" ? 0 : 1}]
    set stop [expr {$edge_ps + $settle_ps}]
    set moving [list 0 0.5 20 0.5 30 $start]
    set points [dict create]
    foreach name [dict keys $levels] {
        if {$name eq $pin} {
            dict set points $name $moving
        } elseif {[dict exists $held $name]} {
            dict set points $name [list 0 0.5 20 0.5 30 [dict get $held $name]]
        } else {
            error "decks: no state for $name while $pin moves"
        }
    }
    set lines [frame $cell $corner $title [concat [sources $levels $points] $extra]]
    lappend lines ".control"
    set input [string tolower $pin]
    set middle [middle $levels $pin]
    set opposite [expr {$output_edge eq "rise" ? "fall" : "rise"}]
    lassign [string tolower [outputs $cell]] output output_n
    set index 0
    foreach slew $slews_ps {
        foreach load $loads_ff {
            set moved [concat $moving [list $edge_ps $start [expr {$edge_ps + [ramp $slew]}] [expr {1 - $start}]]]
            lappend lines {*}[alter_pair $pin {*}[dict get $levels $pin] $moved]
            lappend lines {*}[load ${load}e-15]
            lappend lines [transient $stop]
            lappend lines {*}[measure_edge y$index $input $middle $edge $output $output_edge $edge_ps $stop]
            lappend lines {*}[measure_edge n$index $input $middle $edge $output_n $opposite $edge_ps $stop]
            incr index
        }
    }
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $index]
}

# ----------------------------------------------------------------------
# Mux: A or B to Y, selected
# ----------------------------------------------------------------------

# The unselected data input is held at side
proc char::decks::mux_data {cell corner pin edge side} {
    set other [expr {$pin eq "A" ? "B" : "A"}]
    set held [dict create $other $side S [expr {$pin eq "B"}]]
    return [pair_data $cell $corner [mux_levels $cell $corner] $pin $edge $held \
        "$pin $edge to Y and Y_N, $other at $side"]
}

# ----------------------------------------------------------------------
# Mux: S to Y, with A and B opposite
# ----------------------------------------------------------------------

# Y moves from the old selection's input to the new one's, so it rises
# on S rising with A low and B high, and falls with A high and B low
proc char::decks::mux_select {cell corner edge a b} {
    if {$a == $b} {
        error "decks: S moves Y only with A and B opposite"
    }
    set before [expr {$edge eq "rise" ? $a : $b}]
    return [pair_data $cell $corner [mux_levels $cell $corner] S $edge [dict create A $a B $b] \
        "S $edge to Y and Y_N, A at $a and B at $b" {} [expr {$before ? "fall" : "rise"}]]
}

# ----------------------------------------------------------------------
# Pairs: input capacitance, as charge over swing
# ----------------------------------------------------------------------

# Each pair of states is switched both ways in every one of its held
# states of the other pairs, then VBIAS is stepped with every pair at
# its middle
proc char::decks::pair_capacitance {cell corner levels states} {
    lassign [window] edge ramp half_window stop from to
    set low_points [dict create]
    set middle_points {}
    foreach pair [dict keys $levels] {
        dict set low_points $pair {0 0}
        lappend middle_points {*}[alter_pair $pair {*}[dict get $levels $pair] {0 0.5}]
    }
    set lines [frame $cell $corner "input capacitance" [sources $levels $low_points]]
    lappend lines ".control" {*}[load 2e-15]
    set runs 0
    dict for {pair held_states} $states {
        foreach pin [list $pair ${pair}_N] {
            lassign [dict get $levels $pair] low high
            set index 0
            foreach held $held_states {
                foreach edge_name {rise fall} {
                    set start [expr {$edge_name eq "rise" ? 0 : 1}]
                    lappend lines {*}[alter_pair $pair $low $high [list 0 $start $edge $start [expr {$edge + $ramp}] [expr {1 - $start}]]]
                    dict for {other state} $held {
                        lappend lines {*}[alter_pair $other {*}[dict get $levels $other] [list 0 $state]]
                    }
                    lappend lines [transient $stop]
                    set tag c_[string tolower $pin]_${index}_$edge_name
                    lappend lines {*}[charge $tag v[string tolower $pin] $from [expr {$edge + $ramp / 2}] $to [expr {$high - $low}]]
                    incr runs
                }
                incr index
            }
        }
    }
    lappend lines {*}$middle_points
    set step 0.01
    lappend lines "alter @vbias_probe\[pwl\] = \[ 0 0 [format %.6ge-12 $edge] 0 [format %.6ge-12 [expr {$edge + $ramp}]] $step \]"
    lappend lines [transient $stop]
    lappend lines {*}[charge c_vbias vbias_probe $from [expr {$edge + $ramp / 2}] $to $step]
    incr runs
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $runs]
}

# ----------------------------------------------------------------------
# Pairs: static power in each input state
# ----------------------------------------------------------------------

# Every state of the pairs, the first pair's slowest
proc char::decks::pair_states {pins} {
    set states {{}}
    foreach pin $pins {
        set longer {}
        foreach state $states {
            foreach level {0 1} {
                lappend longer [concat $state $level]
            }
        }
        set states $longer
    }
    return $states
}

proc char::decks::pair_leakage {cell corner levels} {
    set low_points [dict create]
    foreach pair [dict keys $levels] {
        dict set low_points $pair {0 0}
    }
    set lines [frame $cell $corner "static power" [sources $levels $low_points]]
    lappend lines ".control"
    set terms {"v(vcc) * i(vvcc)"}
    foreach pair [dict keys $levels] {
        set node [string tolower $pair]
        lappend terms "v($node) * i(v$node)" "v(${node}_n) * i(v${node}_n)"
    }
    set runs 0
    foreach state [pair_states [dict keys $levels]] {
        foreach pin [dict keys $levels] level $state {
            lappend lines {*}[alter_pair $pin {*}[dict get $levels $pin] [list 0 $level]]
        }
        set tag p_[join $state _]
        lappend lines "op"
        lappend lines "let $tag = -([join $terms { + }])"
        lappend lines "print $tag"
        incr runs
    }
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $runs]
}

# ----------------------------------------------------------------------
# Mux: capacitance and static power
# ----------------------------------------------------------------------

# A and B are switched with their tail current steered to them and away,
# S with A and B opposite both ways
proc char::decks::mux_capacitance {cell corner} {
    set states {
        A {{S 0 B 0} {S 1 B 0}}
        B {{S 1 A 0} {S 0 A 0}}
        S {{A 0 B 1} {A 1 B 0}}
    }
    return [pair_capacitance $cell $corner [mux_levels $cell $corner] $states]
}

proc char::decks::mux_leakage {cell corner} {
    return [pair_leakage $cell $corner [mux_levels $cell $corner]]
}

# ----------------------------------------------------------------------
# Mux4: levels, function and arcs
# ----------------------------------------------------------------------

proc char::decks::mux4_levels {cell corner} {
    return [pair_levels $cell $corner {A B C D S0 S1}]
}

# Y of the mux4 in one state of its inputs
proc char::decks::mux4_y {state} {
    set s0 [dict get $state S0]
    set first [dict get $state [expr {$s0 ? "B" : "A"}]]
    set second [dict get $state [expr {$s0 ? "D" : "C"}]]
    return [expr {[dict get $state S1] ? $second : $first}]
}

# One pin to Y and Y_N with every other pair held as held gives. Y's edge
# follows from the function, and a state in which the pin leaves Y
# alone is refused.
proc char::decks::mux4_arc {cell corner pin edge held} {
    set start [expr {$edge eq "rise" ? 0 : 1}]
    set before [mux4_y [dict merge $held [list $pin $start]]]
    set after [mux4_y [dict merge $held [list $pin [expr {1 - $start}]]]]
    set states [join [lmap {name state} $held {string cat "$name at $state"}] {, }]
    if {$before == $after} {
        error "decks: $pin does not move Y with $states"
    }
    return [pair_data $cell $corner [mux4_levels $cell $corner] $pin $edge $held \
        "$pin $edge to Y and Y_N, $states" {} [expr {$after ? "rise" : "fall"}]]
}

# Held states of a data deck: the selects that pass the pin, its partner
# in the first stage and the input beside it at the second stage in the
# given states, and the input left over low
proc char::decks::mux4_data_held {pin partner beside} {
    variable mux4_inputs
    set paths [dict get $mux4_inputs $pin]
    return [dict merge [dict get $paths selects] [dict create \
        [dict get $paths partner] $partner [dict get $paths beside] $beside [dict get $paths other] 0]]
}

# Free data inputs of a select arc, in the order A to D
proc char::decks::mux4_free {named} {
    set free {}
    foreach pin {A B C D} {
        if {![dict exists $named $pin]} {
            lappend free $pin
        }
    }
    return $free
}

# States of the free inputs of a select arc that are run
proc char::decks::mux4_free_states {select named} {
    variable mux4_selects
    set free [mux4_free $named]
    if {[dict get $mux4_selects $select swept]} {
        return [pair_states $free]
    }
    return [list [lrepeat [llength $free] 0]]
}

# Whether Y follows a select in the state that its when names
proc char::decks::mux4_positive {select named} {
    set free [lrepeat [llength [mux4_free $named]] 0]
    return [mux4_y [dict merge [mux4_select_held $named $free] [list $select 1]]]
}

# Held states of a select deck: the when's own and the free inputs'
proc char::decks::mux4_select_held {named free_states} {
    set held $named
    foreach pin [mux4_free $named] state $free_states {
        dict set held $pin $state
    }
    return $held
}

# Job name of a select deck, by the states of the when's pins in its
# order and of the free inputs
proc char::decks::mux4_select_job {select edge named free_states} {
    return [string tolower $select]_${edge}_[join [dict values $named] ""]_[join $free_states ""]
}

# The data pairs are switched with the tail of their section steered to
# them and away, each select with the inputs of the pairs it steers
# opposite both ways, and every other pair low
proc char::decks::mux4_capacitance {cell corner} {
    set states {
        A  {{S0 0 S1 0 B 0 C 0 D 0} {S0 1 S1 0 B 0 C 0 D 0}}
        B  {{S0 1 S1 0 A 0 C 0 D 0} {S0 0 S1 0 A 0 C 0 D 0}}
        C  {{S0 0 S1 1 A 0 B 0 D 0} {S0 1 S1 1 A 0 B 0 D 0}}
        D  {{S0 1 S1 1 A 0 B 0 C 0} {S0 0 S1 1 A 0 B 0 C 0}}
        S0 {{A 0 B 1 C 0 D 1 S1 0} {A 1 B 0 C 1 D 0 S1 0}}
        S1 {{A 0 C 1 B 0 D 0 S0 0} {A 1 C 0 B 0 D 0 S0 0}}
    }
    return [pair_capacitance $cell $corner [mux4_levels $cell $corner] $states]
}

proc char::decks::mux4_leakage {cell corner} {
    return [pair_leakage $cell $corner [mux4_levels $cell $corner]]
}

# ----------------------------------------------------------------------
# Emitter-follower pair
# ----------------------------------------------------------------------

# Y follows A and Y_N follows A_N, so A alone is moved
proc char::decks::efpair_data {cell corner edge} {
    return [pair_data $cell $corner [efpair_levels $cell $corner] A $edge {} "A $edge to Y and Y_N"]
}

# One edge at the middle slew into the load of a latch's clock pair,
# for the datasheet only
proc char::decks::efpair_drive {cell corner edge} {
    variable drive_load_ff
    return [drive $cell $corner $edge $drive_load_ff]
}

proc char::decks::efpair_capacitance {cell corner} {
    return [pair_capacitance $cell $corner [efpair_levels $cell $corner] {A {{}}}]
}

proc char::decks::efpair_leakage {cell corner} {
    return [pair_leakage $cell $corner [efpair_levels $cell $corner]]
}

# ----------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------

# EN is a single CMOS input, so it has one source. Points are times in
# ps and shares of EN's swing.
proc char::decks::enable_levels {cell corner} {
    set vdd [dict get [char::config::corner $corner] vdd]
    return [char::config::levels $cell EN $vdd]
}

proc char::decks::enable_values {low high points} {
    set values {}
    foreach {time share} $points {
        lappend values [format %.6ge-12 $time] [expr {$low + $share * ($high - $low)}]
    }
    return $values
}

proc char::decks::enable_source {low high points} {
    return "Ven EN 0 PWL([enable_values $low $high $points])"
}

proc char::decks::alter_enable {low high points} {
    return "alter @ven\[pwl\] = \[ [enable_values $low $high $points] \]"
}

# A to Y and Y_N on the grid, with the driver on
proc char::decks::driver_data {cell corner edge} {
    lassign [enable_levels $cell $corner] low high
    return [pair_data $cell $corner [pair_levels $cell $corner {A}] A $edge {} \
        "A $edge to Y and Y_N, EN high" [list [enable_source $low $high {0 1}]]]
}

# Largest excursion of an output that must stay put between two times
proc char::decks::measure_still {tag output from to} {
    return [list \
        "meas tran ${tag}_lo min v($output) from=[ps [expr {$from - 5}]] to=[ps [expr {$to - 5}]]" \
        "meas tran ${tag}_hi max v($output) from=[ps [expr {$from - 5}]] to=[ps [expr {$to - 5}]]" \
        "let ${tag}_w = ${tag}_hi - ${tag}_lo" \
        "print ${tag}_w"]
}

# EN rises from the steady off state and falls again after a hold long
# enough for the switch gates to charge fully and for about two thermal
# time constants, so the disable edge starts near the steady on state.
# The output whose pair device conducts (Y_N for A high) falls and rises
# again, and the other stays at VCC.
proc char::decks::driver_enable {cell corner state} {
    variable enable_slews_ps
    variable loads_ff
    variable enable_on_ps
    variable enable_hold_ps
    variable enable_settle_ps
    variable enable_step_ps
    set levels [pair_levels $cell $corner {A}]
    lassign [enable_levels $cell $corner] low high
    set on $enable_on_ps
    set off [expr {$on + $enable_hold_ps}]
    set stop [expr {$off + $enable_settle_ps}]
    set sources [concat [sources $levels [dict create A [list 0 $state]]] [list [enable_source $low $high {0 0}]]]
    set lines [frame $cell $corner "EN rise and fall to Y and Y_N, A at $state" $sources]
    lappend lines ".control"
    lassign [string tolower [outputs $cell]] true complement
    set moving [expr {$state ? $complement : $true}]
    set still [expr {$state ? $true : $complement}]
    set middle [expr {($low + $high) / 2}]
    set index 0
    foreach slew $enable_slews_ps {
        set ramp [ramp $slew]
        foreach load $loads_ff {
            lappend lines [alter_enable $low $high [list 0 0 $on 0 [expr {$on + $ramp}] 1 $off 1 [expr {$off + $ramp}] 0]]
            lappend lines {*}[load ${load}e-15]
            lappend lines [transient $stop $enable_step_ps]
            lappend lines {*}[measure_edge e$index en $middle rise $moving fall $on $off]
            lappend lines {*}[measure_edge z$index en $middle fall $moving rise $off $stop]
            lappend lines {*}[measure_still es$index $still $on $off]
            lappend lines {*}[measure_still zs$index $still $off $stop]
            incr index
        }
    }
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $index]
}

# A and A_N with the driver on, EN with A high, and VBIAS with A
# balanced. The tail switch's gates charge through their series resistor
# for nanoseconds, so EN's charge is taken over enable_hold_ps after its
# edge, at the enable decks' step.
proc char::decks::driver_capacitance {cell corner} {
    variable enable_hold_ps
    variable enable_step_ps
    set levels [pair_levels $cell $corner {A}]
    lassign [dict get $levels A] a_low a_high
    lassign [enable_levels $cell $corner] low high
    lassign [window] edge ramp half_window stop from to
    set sources [concat [sources $levels {A {0 0}}] [list [enable_source $low $high {0 1}]]]
    set lines [frame $cell $corner "input capacitance" $sources]
    lappend lines ".control" {*}[load 2e-15]
    set runs 0

    # A and A_N
    foreach pin {A A_N} {
        foreach edge_name {rise fall} {
            set start [expr {$edge_name eq "rise" ? 0 : 1}]
            lappend lines {*}[alter_pair A $a_low $a_high [list 0 $start $edge $start [expr {$edge + $ramp}] [expr {1 - $start}]]]
            lappend lines [transient $stop]
            set tag c_[string tolower $pin]_0_$edge_name
            lappend lines {*}[charge $tag v[string tolower $pin] $from [expr {$edge + $ramp / 2}] $to [expr {$a_high - $a_low}]]
            incr runs
        }
    }

    # EN
    set enable_ramp [ramp 60]
    set enable_middle [expr {$edge + $enable_ramp / 2}]
    set enable_stop [expr {$enable_middle + $enable_hold_ps + 20}]
    lappend lines {*}[alter_pair A $a_low $a_high {0 1}]
    foreach edge_name {rise fall} {
        set start [expr {$edge_name eq "rise" ? 0 : 1}]
        lappend lines [alter_enable $low $high [list 0 $start $edge $start [expr {$edge + $enable_ramp}] [expr {1 - $start}]]]
        lappend lines [transient $enable_stop $enable_step_ps]
        lappend lines {*}[charge c_en_0_$edge_name ven [expr {$enable_middle - $half_window}] \
            $enable_middle [expr {$enable_middle + $enable_hold_ps}] [expr {$high - $low}]]
        incr runs
    }

    # VBIAS
    lappend lines {*}[alter_pair A $a_low $a_high {0 0.5}] [alter_enable $low $high {0 1}]
    set step 0.01
    lappend lines "alter @vbias_probe\[pwl\] = \[ 0 0 [format %.6ge-12 $edge] 0 [format %.6ge-12 [expr {$edge + $ramp}]] $step \]"
    lappend lines [transient $stop]
    lappend lines {*}[charge c_vbias vbias_probe $from [expr {$edge + $ramp / 2}] $to $step]
    incr runs
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $runs]
}

# Y and Y_N with the driver off, each stepped over the swing that it has
# when on (A's) in either state of A. The cell's pins are driven on nodes
# of their own, away from the fixture's loads.
proc char::decks::driver_output_capacitance {cell corner} {
    set levels [pair_levels $cell $corner {A}]
    lassign [dict get $levels A] a_low a_high
    lassign [enable_levels $cell $corner] low high
    lassign [window] edge ramp half_window stop from to
    set sources [concat [sources $levels {A {0 0}}] [list [enable_source $low $high {0 0}] \
        "Vy y_pin 0 PWL(0 $a_high)" "Vy_n y_n_pin 0 PWL(0 $a_high)"]]
    set lines [frame $cell $corner "output capacitance, driver off" $sources {Y y_pin Y_N y_n_pin}]
    lappend lines ".control"
    set runs 0
    foreach pin {Y Y_N} source {vy vy_n} other {vy_n vy} {
        foreach state {0 1} {
            foreach edge_name {rise fall} {
                set start [expr {$edge_name eq "rise" ? $a_low : $a_high}]
                set end [expr {$edge_name eq "rise" ? $a_high : $a_low}]
                lappend lines {*}[alter_pair A $a_low $a_high [list 0 $state]]
                lappend lines "alter @$source\[pwl\] = \[ 0 $start [format %.6ge-12 $edge] $start [format %.6ge-12 [expr {$edge + $ramp}]] $end \]"
                lappend lines "alter @$other\[pwl\] = \[ 0 $a_high \]"
                lappend lines [transient $stop]
                set tag c_[string tolower $pin]_${state}_$edge_name
                lappend lines {*}[charge $tag $source $from [expr {$edge + $ramp / 2}] $to [expr {$a_high - $a_low}]]
                incr runs
            }
        }
    }
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $runs]
}

# Power delivered by the supply and the input drivers in each state of A
# and EN. With the driver on it holds what the external loads take, and
# with it off it is almost all the fixture's bias branch.
proc char::decks::driver_leakage {cell corner} {
    set levels [pair_levels $cell $corner {A}]
    lassign [dict get $levels A] a_low a_high
    lassign [enable_levels $cell $corner] low high
    set sources [concat [sources $levels {A {0 0}}] [list [enable_source $low $high {0 0}]]]
    set lines [frame $cell $corner "static power" $sources]
    lappend lines ".control"
    set terms {"v(vcc) * i(vvcc)" "v(a) * i(va)" "v(a_n) * i(va_n)" "v(en) * i(ven)"}
    set runs 0
    foreach enable {0 1} {
        foreach state {0 1} {
            lappend lines {*}[alter_pair A $a_low $a_high [list 0 $state]]
            lappend lines [alter_enable $low $high [list 0 $enable]]
            lappend lines "op"
            lappend lines "let p_${state}_$enable = -([join $terms { + }])"
            lappend lines "print p_${state}_$enable"
            incr runs
        }
    }
    lappend lines ".endc" ".end"
    return [dict create lines $lines runs $runs]
}
