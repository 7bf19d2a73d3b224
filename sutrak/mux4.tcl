# ----------------------------------------------------------------------
# mux4.tcl   CML 4:1 mux tree of three mux sections side by side
# ----------------------------------------------------------------------

# From left to right: the first stage on A and B, the second stage, and
# the first stage on C and D, so that Y = S1 ? (S0 ? D : C) : (S0 ? B : A).
#
# A first-stage section's output Y0 (or Y1) sits right of its axis and
# Y0_N left of it. The second stage takes Y0_N on its A place, left of
# its axis, and Y0 on its A_N place, so each net of the pair stays on its
# own side and both routes move by one section's width. The second stage
# then passes the complement of the selected input to its Y place, which
# is therefore the cell's Y_N. Its map is still the mux map.
#
# The second stage's and the C and D section's pins that are not the
# cell's own are labels only. S0 and S0_N of the C and D section join
# those of the A and B section on Metal3.
namespace eval sutrak::mux4 {
    variable sections {
        {upper {A A_N} lower {B B_N} select {S0_N S0} out {Y0 Y0_N} inner {APAIR0 BPAIR0}
         suffix 0 internal {Y0 Y0_N}}
        {upper {Y0_N Y0} lower {Y1_N Y1} select {S1_N S1} out {Y_N Y} inner {APAIR1 BPAIR1}
         suffix 1 internal {Y0 Y0_N Y1 Y1_N}}
        {upper {C C_N} lower {D D_N} select {S0_N S0} out {Y1 Y1_N} inner {APAIR2 BPAIR2}
         suffix 2 internal {Y1 Y1_N S0 S0_N}}
    }

    # Layers of the routes between sections, and so of their crossing boxes
    variable route_layers {metal3 via2}
}

proc sutrak::mux4::devices {description library} {
    return [sutrak::mux::devices $description $library]
}

proc sutrak::mux4::draw {name description library figures} {
    variable sections
    set parts [devices $description $library]
    set left 0
    set drawn {}
    foreach pins $sections {
        set section [sutrak::latch::stack mux $parts $description $figures $pins $left 0]
        dict set section left $left
        dict set section axis $sutrak::draw::axis
        lappend drawn $section
        set left [expr {$left + [dict get $section width]}]
    }
    sutrak::template::frame $figures $left
    routes {*}$drawn
    return $left
}

# ----------------------------------------------------------------------
# Routes between sections on Metal3
# ----------------------------------------------------------------------

# Stripe of a pin in a drawn section, as {x bottom top}
proc sutrak::mux4::stripe {section name} {
    if {![dict exists $section stripes $name]} {
        error "mux4: the section has no stripe $name"
    }
    return [dict get $section stripes $name]
}

proc sutrak::mux4::middle {stripe} {
    lassign $stripe - bottom top
    return [expr {($bottom + $top) / 2.0}]
}

# A Metal3 route from a via on one stripe to a via on another: along y1
# to the jog at x, down or up at x to y2, and along y2 to the second via
proc sutrak::mux4::route {x1 y1 jog y2 x2} {
    sutrak::draw::via2 $x1 $y1 y
    segment $x1 $y1 $jog $y1
    segment $jog $y1 $jog $y2
    segment $jog $y2 $x2 $y2
    sutrak::draw::via2 $x2 $y2 y
}

# A Metal3 wire between two points, carried half its width past each end
# so that every corner is filled whichever way the route turns
proc sutrak::mux4::segment {x1 y1 x2 y2} {
    set wire [expr {[sutrak::rules::get Mn_a] / 2.0}]
    sutrak::draw::rect metal3 [expr {min($x1, $x2) - $wire}] [expr {min($y1, $y2) - $wire}] \
        [expr {max($x1, $x2) + $wire}] [expr {max($y1, $y2) + $wire}]
}

# A self-mapped select line from the axis of one first-stage section to
# the other's, across the second stage
proc sutrak::mux4::line {x1 x2 y} {
    sutrak::draw::via2 $x1 $y y
    sutrak::draw::via2 $x2 $y y
    segment $x1 $y $x2 $y
}

# Middle of the free interval, snapped, or an error that names the net
proc sutrak::mux4::inside {net low high} {
    if {$low > $high} {
        error "mux4: no room for $net on Metal3, [format %.3f $low] to [format %.3f $high] um"
    }
    return [sutrak::rules::snap [expr {($low + $high) / 2.0}]]
}

proc sutrak::mux4::routes {first second third} {
    variable route_layers
    set pitch [sutrak::rules::get site_width]
    set wire [expr {[sutrak::rules::get Mn_a] / 2.0}]
    set space [sutrak::rules::get Mn_b]
    lassign [sutrak::draw::pad [sutrak::rules::get Vn_a] [sutrak::rules::get Vn_c] [sutrak::rules::get Vn_c1]] end side

    # The two nets of a pair sit one pitch apart in y where they meet a
    # stripe, enough for a wire to pass a via of the other
    set step $pitch
    if {$step < $end + $space + $wire} {
        error "mux4: a pitch of $pitch um does not let a Metal3 wire pass a via2"
    }
    set right_first [expr {[dict get $first left] + [dict get $first width]}]
    set left_third [dict get $third left]
    set right_second $left_third

    # ------------------------------------------------------------------
    # Y0 and Y0_N: from the first section's outputs to the second
    # section's A places. Y0_N's route is Y0's moved by two pitches left
    # and one step down, so both have the same length and cuts.
    # ------------------------------------------------------------------

    lassign [stripe $first Y0] from_x
    lassign [stripe $second Y0] to_x
    set high [sutrak::rules::snap [expr {[middle [stripe $first Y0]] + $step / 2.0}]]
    set low [sutrak::rules::snap [expr {[middle [stripe $second Y0]] + $step / 2.0}]]
    set jog [expr {$right_first - $pitch}]
    set shift [expr {2 * $pitch}]
    route $from_x $high $jog $low $to_x
    route [expr {$from_x - $shift}] [expr {$high - $step}] [expr {$jog - $shift}] [expr {$low - $step}] [expr {$to_x - $shift}]
    set y0_bottom [expr {$low - $step}]

    sutrak::draw::crossing [expr {$from_x - $shift - $side}] [expr {$y0_bottom - $end}] \
        $right_first [expr {$high + $end}] {Y0 Y0_N} $route_layers
    sutrak::draw::crossing $right_first [expr {$y0_bottom - $end}] \
        [expr {$to_x + $side}] [expr {$low + $end}] {Y0 Y0_N} $route_layers

    # ------------------------------------------------------------------
    # Y1 and Y1_N: from the third section's outputs to the second
    # section's B places. Both turn right of the third section's axis,
    # clear of the select lines, and come back along the bottom, Y1_N
    # inside Y1: one pitch in and one step in at each end keeps the two
    # lengths equal.
    # ------------------------------------------------------------------

    lassign [stripe $third Y1] from_x
    lassign [stripe $second Y1] to_x
    set high [sutrak::rules::snap [expr {[middle [stripe $third Y1]] + $step / 2.0}]]
    set low [sutrak::rules::snap [expr {[middle [stripe $second Y1]] - $step / 2.0}]]
    set inset [expr {2 * $pitch - $step}]
    set clear [expr {$side + $space + $wire + $inset}]
    set turn [expr {$from_x + ceil($clear / $pitch - [sutrak::rules::grid]) * $pitch}]
    route $from_x $high $turn $low $to_x
    route [expr {$from_x - 2 * $pitch}] [expr {$high - $step}] [expr {$turn - $inset}] [expr {$low + $step}] [expr {$to_x - 2 * $pitch}]
    set y1_top [expr {$low + $step}]

    sutrak::draw::crossing [expr {$from_x - 2 * $pitch - $side}] [expr {$high - $step - $end}] \
        [expr {$turn + $wire}] [expr {$high + $end}] {Y1 Y1_N} $route_layers
    sutrak::draw::crossing [expr {$turn - $inset - $wire}] [expr {$low - $end}] \
        [expr {$turn + $wire}] [expr {$high + $end}] {Y1 Y1_N} $route_layers
    sutrak::draw::crossing $left_third [expr {$low - $end}] \
        [expr {$turn + $wire}] [expr {$y1_top + $end}] {Y1 Y1_N} $route_layers
    sutrak::draw::crossing [expr {$to_x - 2 * $pitch - $side}] [expr {$low - $end}] \
        $right_second [expr {$y1_top + $end}] {Y1 Y1_N} $route_layers

    # ------------------------------------------------------------------
    # S0 and S0_N: axis to axis, above Y1's return and below Y0's
    # ------------------------------------------------------------------

    set clearance [expr {$wire + $space + $wire}]
    lassign [stripe $first S0] - bottom top
    set s0_y [inside S0 [expr {max($bottom + $end, $y1_top + $clearance)}] [expr {$top - $end}]]
    lassign [stripe $first S0_N] - bottom top
    set s0n_y [inside S0_N [expr {$bottom + $end}] [expr {min($top - $end, $y0_bottom - $clearance)}]]
    set first_axis [dict get $first axis]
    set third_axis [dict get $third axis]
    foreach net {S0 S0_N} y [list $s0_y $s0n_y] {
        line $first_axis $third_axis $y
        sutrak::draw::crossing [expr {$first_axis - $side}] [expr {$y - $end}] \
            $right_first [expr {$y + $end}] [list $net] $route_layers
        sutrak::draw::crossing $left_third [expr {$y - $end}] \
            [expr {$third_axis + $side}] [expr {$y + $end}] [list $net] $route_layers
    }
}
