# ----------------------------------------------------------------------
# latch.tcl   CML latch with optional pretracking loads
# ----------------------------------------------------------------------

# Pins and inner nets in the places of the stack. The latching pair's
# bases are cross-coupled, so it has no inputs of its own.
namespace eval sutrak::latch {
    variable pins {
        upper   {D D_N}
        lower   {}
        select  {CLK CLK_N}
        out     {Q Q_N}
        inner   {TRACK HOLD}
    }
}

# Devices the description asks for, sized from its current and swing.
# The clock device under the latching pair takes the clock role's count
# unless the description gives its own.
proc sutrak::latch::devices {description library} {
    set result [resistors $description $library]
    foreach role {track hold clock tail} {
        dict set result $role [sutrak::devices::npn [sutrak::devices::role $description $role $library]]
    }
    if {[dict exists $description nx hold_clock]} {
        dict set result hold_clock [sutrak::devices::npn [dict get $description nx hold_clock]]
    } else {
        dict set result hold_clock [dict get $result clock]
    }
    return $result
}

# Loads and the tail resistor halves, split by the PT ratio where there is one
proc sutrak::latch::resistors {description library} {
    set current [dict get $description itail_ua]
    set swing [dict get $description swing_mv]
    set pt [expr {[dict exists $description pt] ? [dict get $description pt] : 1}]

    # Loads and the tail resistor, in ohms
    set load [expr {double($swing) / $current * 1e3}]
    set emitter [expr {double([dict get $library v_re_mv]) / $current * 1e3}]
    set result [dict create emitter_half [sutrak::devices::rppd [expr {2.0 * $emitter}]]]
    if {$pt < 1} {
        dict set result upper [sutrak::devices::rppd [expr {$pt * $load}]]
        dict set result lower [sutrak::devices::rppd [expr {(1 - $pt) * $load}]]
    } else {
        dict set result upper [sutrak::devices::rppd $load]
    }
    return $result
}

proc sutrak::latch::draw {name description library figures} {
    variable pins
    return [dict get [stack latch [devices $description $library] $description $figures $pins] width]
}

# A net of the section's own, with the section's suffix before any _N, so
# that sections side by side in one cell keep their inner nets apart
proc sutrak::latch::local {pins name} {
    if {![dict exists $pins suffix]} {
        return $name
    }
    set suffix [dict get $pins suffix]
    if {[regexp {^(.*)_N$} $name - stem]} {
        return ${stem}${suffix}_N
    }
    return $name$suffix
}

# A pin stripe is a port of the cell, or a label only where the pins name
# it internal (a net between sections, or a second stripe of a port)
proc sutrak::latch::pin {pins name layer x1 y1 x2 y2 class} {
    upvar 1 stripes stripes
    dict set stripes $name [list [expr {($x1 + $x2) / 2.0}] [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    if {[dict exists $pins internal] && $name in [dict get $pins internal]} {
        sutrak::draw::label $name $layer [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    } else {
        sutrak::draw::port $name $layer $x1 $y1 $x2 $y2 $class signal
    }
}

# Three rows over the tail: the upper pair over its select device, the
# lower pair beside the other select device (the hold_clock part), and the
# loads on top. A mux gives the lower pair inputs of its own, a latch
# cross-couples it. The section starts at left. A cell of one section gets
# its frame here; a cell of sections side by side draws its own frame
# afterwards. Returns the width and each pin stripe as {x bottom top}.
proc sutrak::latch::stack {kind parts description figures pins {left 0} {framed 1}} {
    lassign [dict get $pins upper] upper_true upper_complement
    lassign [dict get $pins select] select_upper select_lower
    lassign [dict get $pins out] out_true out_complement
    lassign [dict get $pins inner] upper_net lower_net
    set lower_pins [dict get $pins lower]
    set pt [expr {[dict exists $description pt] ? [dict get $description pt] : 1}]
    set pitch [sutrak::rules::get site_width]
    set grid [sutrak::rules::grid]
    set m1_space [sutrak::rules::get M1_b]
    set m1_wide_space [sutrak::rules::get M1_e]
    set m2_space [sutrak::rules::get Mn_b]
    set m2_width [sutrak::rules::get Mn_a]
    set wire [expr {$m2_width / 2.0}]

    # Device geometry per role, as role_key variables
    foreach role {track hold clock hold_clock tail} {
        foreach {key value} [sutrak::devices::shape [dict get $parts $role]] {
            set ${role}_$key $value
        }
    }

    # Rows. Neighbouring rings share their substrate-tie strip, so a
    # pair sits one ring beside the clock device of its row.
    set tail_y [dict get $figures first_row]
    set hold_y [expr {$tail_y + $clock_row}]
    set track_y [expr {$tail_y + 2 * $clock_row}]
    set side_hold [expr {$hold_clock_ring_in + $hold_ring_out}]
    set side_track [expr {$clock_ring_in + $track_ring_out}]
    set side_tail [expr {max($side_hold, $tail_ring_in + $hold_ring_out)}]

    # Outer trunks and cell width
    set trunk [expr {max($side_hold + $hold_b_half, $side_track + $track_b_half) + $m1_wide_space + $pitch}]
    set tap_trunk [expr {$trunk + $m2_space + $m2_width + $pitch / 2.0}]
    set half_width [expr {max($side_hold + $hold_psd_half, $side_track + $track_psd_half) \
        + [sutrak::rules::get pSD_b] / 2.0}]
    set sites [sutrak::template::sites [expr {max($half_width, $tap_trunk + $m2_width)}]]
    set width [expr {$sites * $pitch}]
    set map [list $upper_true $upper_complement $upper_complement $upper_true]
    foreach {true complement} [concat $lower_pins [list $out_true $out_complement]] {
        lappend map $true $complement $complement $true
    }
    if {$pt < 1} {
        set tap [local $pins P]
        set tap_n [local $pins P_N]
        lappend map $tap $tap_n $tap_n $tap
    }
    sutrak::draw::section $kind $left $width $map
    set axis $sutrak::draw::axis
    set stripes [dict create]

    if {$framed} {
        sutrak::template::frame $figures $width
    }

    # ------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------

    sutrak::devices::place_centred [dict get $parts tail] $tail_y
    sutrak::devices::place_centred [dict get $parts hold_clock] $hold_y
    sutrak::devices::place_centred [dict get $parts clock] $track_y
    sutrak::devices::place_pair [dict get $parts hold] [dict get $parts hold] $side_hold $hold_y
    sutrak::devices::place_pair [dict get $parts track] [dict get $parts track] $side_track $track_y

    # ------------------------------------------------------------------
    # Tail: emitter resistor halves beside it, base on VBIAS
    # ------------------------------------------------------------------

    set half [dict get $parts emitter_half]
    lassign [sutrak::devices::get $half bbox] - - r_right r_top
    lassign [sutrak::devices::get $half gatpoly] poly_left poly_bottom - -
    lassign [sutrak::devices::get $half psd] r_psd_left r_psd_bottom - -
    lassign [sutrak::devices::get $half pin_top] - top_bottom - top_top
    lassign [sutrak::devices::get $half pin_bottom] - low_bottom - low_top
    set r_bottom [sutrak::rules::snap [expr {[dict get $figures tap] + [sutrak::rules::get pSD_c] \
        + [sutrak::rules::get EXTB_c] - $r_psd_bottom}] up]
    set r_left [sutrak::rules::snap [expr {-$side_tail - ($poly_left + $r_right) / 2.0}]]
    sutrak::devices::place $half [expr {$axis + $r_left}] $r_bottom 0
    sutrak::devices::place $half [expr {$axis - $r_left}] $r_bottom 1

    # Emitter to the top heads on Metal2, bottom heads down to VEE
    set emit_y [expr {$tail_y + $tail_e_bottom + $wire}]
    sutrak::draw::mirror metal2 $tail_e_half [expr {$emit_y - $wire}] [expr {$side_tail + $wire}] [expr {$emit_y + $wire}]
    sutrak::draw::mirror_label [local $pins EMIT] [local $pins EMIT] metal2 [expr {($tail_e_half + $side_tail) / 2.0}] $emit_y
    sutrak::draw::mirror_via1 $side_tail $emit_y
    sutrak::draw::mirror metal1 [expr {$side_tail - $wire}] [expr {$r_bottom + $top_bottom}] [expr {$side_tail + $wire}] $emit_y
    sutrak::draw::mirror metal1 [expr {$side_tail - $wire}] 0 [expr {$side_tail + $wire}] [expr {$r_bottom + $low_top}]

    # VBIAS through a Metal2 bar wide enough for its minimum area
    set bias [dict get $figures bias]
    sutrak::draw::via1 $axis $bias
    sutrak::draw::via2 $axis $bias
    set bar [expr {[sutrak::rules::get Mn_d] / $m2_width / 2.0}]
    sutrak::draw::centred metal2 [sutrak::rules::snap $bar up] [expr {$bias - $wire}] [expr {$bias + $wire}]

    # ------------------------------------------------------------------
    # Tail collector to the clock-pair emitters
    # ------------------------------------------------------------------

    set tail_trunk [expr {max($clock_e_half, $hold_clock_e_half) + $m2_space + $pitch * 2}]
    set collector_y [expr {$tail_y + $tail_c_y}]
    sutrak::draw::mirror metal1 $tail_c_half [expr {$tail_y + $tail_c_bottom}] [expr {$tail_trunk + $wire + $pitch / 2.0}] [expr {$tail_y + $tail_c_top}]
    sutrak::draw::mirror_via1 $tail_trunk $collector_y
    sutrak::draw::mirror_label [local $pins TAIL] [local $pins TAIL] metal1 [expr {($tail_c_half + $tail_trunk) / 2.0}] $collector_y
    sutrak::draw::mirror metal2 [expr {$tail_trunk - $wire}] [expr {$collector_y - $wire}] [expr {$tail_trunk + $wire}] [expr {$track_y + $clock_e_top}]
    foreach y [list $hold_y $track_y] device {hold_clock clock} {
        sutrak::draw::mirror metal2 [set ${device}_e_half] [expr {$y + [set ${device}_e_bottom]}] \
            [expr {$tail_trunk + $wire}] [expr {$y + [set ${device}_e_top]}]
    }

    # ------------------------------------------------------------------
    # Select collectors to the pair emitters
    # ------------------------------------------------------------------

    # Ends one Metal1 space short of the side device's collector strip
    lassign [sutrak::draw::pad [sutrak::rules::get V1_a] [sutrak::rules::get V1_c] [sutrak::rules::get V1_c1]] pad_x
    foreach y [list $hold_y $track_y] net [list $lower_net $upper_net] role {hold track} \
        device {hold_clock clock} side [list $side_hold $side_track] {
        set reach [expr {$side - [set ${role}_c_half] - $m1_space}]
        set drop [expr {$reach - $pad_x}]
        set c_half [set ${device}_c_half]
        set c_y [set ${device}_c_y]
        sutrak::draw::mirror metal1 $c_half [expr {$y + [set ${device}_c_bottom]}] $reach [expr {$y + [set ${device}_c_top]}]
        sutrak::draw::mirror_via1 $drop [expr {$y + $c_y}]
        sutrak::draw::mirror_label $net $net metal1 [expr {($c_half + $drop) / 2.0}] [expr {$y + $c_y}]
        sutrak::draw::mirror metal2 [expr {$drop - $pad_x}] [expr {$y + [set ${role}_e_top] - $m2_width}] \
            [expr {$side - [set ${role}_e_half] + $m2_width}] [expr {$y + $c_y + $wire}]
    }

    # ------------------------------------------------------------------
    # Outputs: collectors to the outer trunks
    # ------------------------------------------------------------------

    set track_collector [expr {$track_y + $track_c_y}]
    set hold_collector [expr {$hold_y + $hold_c_y}]
    set hold_trunk [expr {$pt < 1 ? $tap_trunk : $trunk}]
    sutrak::draw::mirror metal1 [expr {$side_track + $track_c_half}] [expr {$track_y + $track_c_bottom}] \
        [expr {$trunk + $pad_x}] [expr {$track_y + $track_c_top}]
    sutrak::draw::mirror_via1 $trunk $track_collector
    sutrak::draw::mirror metal1 [expr {$side_hold + $hold_c_half}] [expr {$hold_y + $hold_c_bottom}] \
        [expr {$hold_trunk + $pad_x}] [expr {$hold_y + $hold_c_top}]
    sutrak::draw::mirror_via1 $hold_trunk $hold_collector

    # ------------------------------------------------------------------
    # Lower-pair bases, fed from the lower gap
    # ------------------------------------------------------------------

    set lower [expr {$collector_y + $pitch * 2}]
    set upper [expr {$lower + $pitch * 2}]
    set data_x [expr {-$pitch}]
    sutrak::draw::mirror metal1 [expr {-$side_hold - $wire}] [expr {$upper - $wire}] [expr {$wire - $side_hold}] [expr {$hold_y + $hold_b_top}]
    if {[llength $lower_pins] > 0} {
        lassign $lower_pins lower_true lower_complement
        set base_bottom [expr {$tail_y + $tail_e_top + $m2_space}]
        sutrak::draw::mirror metal1 [expr {$data_x + $pad_x}] [expr {$upper - $wire}] [expr {$wire - $side_hold}] [expr {$upper + $wire}]
        sutrak::draw::mirror_via1 $data_x $upper
        sutrak::draw::mirror metal2 [expr {$data_x - $wire}] $base_bottom [expr {$data_x + $wire}] $upper
        pin $pins $lower_true metal2 [expr {$axis + $data_x - $wire}] $base_bottom [expr {$axis + $data_x + $wire}] $upper input
        pin $pins $lower_complement metal2 [expr {$axis - $data_x - $wire}] $base_bottom [expr {$axis - $data_x + $wire}] $upper input
        set select_floor $base_bottom
        set trunk_bottom [expr {$hold_collector - $wire}]
    } else {
        set bridge_in [expr {$pitch + $pad_x}]
        set bridge_out [sutrak::rules::snap [expr {$bridge_in + 2 * $pad_x + $m1_space}] up]
        set box [expr {$bridge_out + $pad_x}]
        set in_via $bridge_out

        # Outside the crossing box: trunk to the box at the lower level,
        # box to the latching base at the upper level
        sutrak::draw::mirror metal1 [expr {-$trunk - $pad_x}] [expr {$lower - $wire}] -$box [expr {$lower + $wire}]
        sutrak::draw::mirror_via1 -$trunk $lower
        sutrak::draw::mirror metal1 -$box [expr {$upper - $wire}] [expr {$wire - $side_hold}] [expr {$upper + $wire}]

        # Inside the box, the complement output on Metal1 and the true one
        # on Metal2, with a Metal2 bridge on the complement so both carry
        # two cuts
        sutrak::draw::rect metal1 [expr {$axis - $box}] [expr {$lower - $wire}] [expr {$axis + $wire}] [expr {$lower + $wire}]
        sutrak::draw::rect metal1 [expr {$axis - $wire}] [expr {$lower - $wire}] [expr {$axis + $wire}] [expr {$upper + $wire}]
        sutrak::draw::rect metal1 [expr {$axis - $wire}] [expr {$upper - $wire}] [expr {$axis + $bridge_in}] [expr {$upper + $wire}]
        sutrak::draw::via1 [expr {$axis + $bridge_in}] $upper
        sutrak::draw::rect metal2 [expr {$axis + $bridge_in}] [expr {$upper - $wire}] [expr {$axis + $bridge_out}] [expr {$upper + $wire}]
        sutrak::draw::via1 [expr {$axis + $bridge_out}] $upper
        sutrak::draw::rect metal1 [expr {$axis + $bridge_out}] [expr {$upper - $wire}] [expr {$axis + $box}] [expr {$upper + $wire}]

        sutrak::draw::rect metal1 [expr {$axis + $in_via}] [expr {$lower - $wire}] [expr {$axis + $box}] [expr {$lower + $wire}]
        sutrak::draw::via1 [expr {$axis + $in_via}] $lower
        sutrak::draw::rect metal2 [expr {$axis - $wire}] [expr {$lower - $wire}] [expr {$axis + $in_via}] [expr {$lower + $wire}]
        sutrak::draw::rect metal2 [expr {$axis - $wire}] [expr {$lower - $wire}] [expr {$axis + $wire}] [expr {$upper + $wire}]
        sutrak::draw::rect metal2 [expr {$axis - $in_via}] [expr {$upper - $wire}] [expr {$axis + $wire}] [expr {$upper + $wire}]
        sutrak::draw::via1 [expr {$axis - $in_via}] $upper
        sutrak::draw::rect metal1 [expr {$axis - $box}] [expr {$upper - $wire}] [expr {$axis - $in_via}] [expr {$upper + $wire}]
        set box_bottom [expr {$lower - $pitch}]
        set box_top [expr {$upper + $pitch}]
        sutrak::draw::crossing [expr {$axis - $box}] $box_bottom [expr {$axis + $box}] $box_top [list $out_true $out_complement]
        set select_floor [expr {$box_top + $m2_space}]
        set trunk_bottom [expr {$lower - $wire}]
    }

    # ------------------------------------------------------------------
    # Select inputs, stacked on the axis track
    # ------------------------------------------------------------------

    # The lower stripe starts as low as the upper stripe's length allows
    set upper_via [expr {$track_y + $clock_b_y}]
    set upper_bottom [expr {$hold_y + $hold_clock_e_top + $m2_space}]
    set lower_via [expr {$hold_y + $hold_clock_b_y}]
    set lower_bottom [expr {max($select_floor, $lower_via - ($upper_via - $upper_bottom))}]

    sutrak::draw::via1 $axis $lower_via
    sutrak::draw::centred metal2 $wire $lower_bottom $lower_via
    pin $pins $select_lower metal2 [expr {$axis - $wire}] $lower_bottom [expr {$axis + $wire}] $lower_via input

    sutrak::draw::via1 $axis $upper_via
    sutrak::draw::centred metal2 $wire $upper_bottom $upper_via
    pin $pins $select_upper metal2 [expr {$axis - $wire}] $upper_bottom [expr {$axis + $wire}] $upper_via input

    # A Metal2 bar across the shorter stripe makes up the difference and
    # keeps the two pins' wire and capacitance equal. The bar covers its
    # own width of the stripe.
    set shortfall [expr {($upper_via - $upper_bottom) - ($lower_via - $lower_bottom)}]
    if {abs($shortfall) >= [sutrak::rules::grid]} {
        set bar_half [sutrak::rules::snap [expr {(abs($shortfall) + $m2_width) / 2.0}]]
        if {$shortfall > 0} {
            set bar_y [sutrak::rules::snap [expr {($lower_bottom + $lower_via) / 2.0}]]
        } else {
            set bar_y [sutrak::rules::snap [expr {($upper_bottom + $upper_via) / 2.0}]]
        }
        sutrak::draw::centred metal2 $bar_half [expr {$bar_y - $wire}] [expr {$bar_y + $wire}]
    }

    # ------------------------------------------------------------------
    # Upper-pair inputs beside the axis, under their bases
    # ------------------------------------------------------------------

    set data_y [expr {$track_y + min($track_b_bottom, $clock_b_bottom) - $m1_wide_space - $pitch}]
    sutrak::draw::mirror metal1 [expr {$data_x + $pad_x}] [expr {$data_y - $wire}] [expr {-$side_track - $wire}] [expr {$data_y + $wire}]
    sutrak::draw::mirror metal1 [expr {-$side_track - $wire}] [expr {$data_y - $wire}] [expr {-$side_track + $wire}] [expr {$track_y + $track_b_top}]
    sutrak::draw::mirror_via1 $data_x $data_y
    set data_bottom [expr {$hold_y + max($hold_c_top, $hold_clock_c_top) + $m2_space + $pitch}]
    sutrak::draw::mirror metal2 [expr {$data_x - $wire}] $data_bottom [expr {$data_x + $wire}] $data_y
    pin $pins $upper_true metal2 [expr {$axis + $data_x - $wire}] $data_bottom [expr {$axis + $data_x + $wire}] $data_y input
    pin $pins $upper_complement metal2 [expr {$axis - $data_x - $wire}] $data_bottom [expr {$axis - $data_x + $wire}] $data_y input

    # ------------------------------------------------------------------
    # Loads above the top row
    # ------------------------------------------------------------------

    set stack [list [dict get $parts upper]]
    if {[dict exists $parts lower]} {
        set stack [linsert $stack 0 [dict get $parts lower]]
    }
    lassign [sutrak::devices::get [lindex $stack 0] extblock] - block_bottom - -
    set load_y [sutrak::rules::snap [expr {$track_y + max($track_psd_top, $clock_psd_top) + [sutrak::rules::get EXTB_c] - $block_bottom}] up]

    set y $load_y
    set previous ""
    lassign [sutrak::devices::get [lindex $stack 0] pin_bottom] - - - output_head_top
    foreach load $stack stacked [lrange $stack 1 end] {
        lassign [sutrak::devices::get $load bbox] - - right top
        lassign [sutrak::devices::get $load pin_bottom] - low_bottom - low_top
        lassign [sutrak::devices::get $load pin_top] - high_bottom - high_top
        set left [sutrak::rules::snap [expr {-$side_track - $right / 2.0}]]
        sutrak::devices::place $load [expr {$axis + $left}] $y 0
        sutrak::devices::place $load [expr {$axis - $left}] $y 1
        set low_y [expr {$y + ($low_bottom + $low_top) / 2.0}]
        if {$previous eq ""} {
            # Bottom head to the output trunk
            sutrak::draw::mirror metal1 [expr {-$trunk - $pad_x}] [expr {$y + $low_bottom}] -$side_track [expr {$y + $low_top}]
            sutrak::draw::mirror_via1 -$trunk $low_y
        } else {
            # Joined heads to the tap trunk
            sutrak::draw::mirror metal1 [expr {-$side_track - $wire}] $previous [expr {-$side_track + $wire}] [expr {$y + $low_top}]
            sutrak::draw::mirror metal1 [expr {-$tap_trunk - $pad_x}] [expr {$y + $low_bottom}] -$side_track [expr {$y + $low_top}]
            sutrak::draw::mirror_via1 -$tap_trunk $low_y
        }
        set previous [expr {$y + $high_bottom}]
        lassign [sutrak::devices::get $load extblock] - - - block_top
        set y [expr {$y + $block_top + [sutrak::rules::get EXTB_b]}]
        if {$stacked ne ""} {
            lassign [sutrak::devices::get $stacked extblock] - block_bottom - -
            set y [sutrak::rules::snap [expr {$y - $block_bottom}] up]
        }
    }

    # Top head to VCC
    set height [dict get $figures height]
    set half_rail [expr {[dict get $figures rail] / 2.0}]
    sutrak::draw::mirror metal1 [expr {-$side_track - $wire}] $previous [expr {-$side_track + $wire}] [expr {$height - $half_rail}]

    # Trunks
    sutrak::draw::mirror metal2 [expr {-$trunk - $wire}] $trunk_bottom [expr {-$trunk + $wire}] [expr {$load_y + $output_head_top}]
    if {$pt < 1} {
        sutrak::draw::mirror metal2 [expr {-$tap_trunk - $wire}] [expr {$hold_collector - $wire}] [expr {-$tap_trunk + $wire}] [expr {$low_y + $wire}]
        sutrak::draw::mirror_label $tap_n $tap metal2 -$tap_trunk [expr {($hold_collector + $low_y) / 2.0}]
    }

    # ------------------------------------------------------------------
    # Output pins beside the axis, above the top row
    # ------------------------------------------------------------------

    set out_y [expr {$track_y + max($track_c_top, $clock_c_top) + $m1_wide_space + $pitch}]
    sutrak::draw::mirror metal1 [expr {$data_x + $pad_x}] [expr {$out_y - $wire}] [expr {-$trunk - $pad_x}] [expr {$out_y + $wire}]
    sutrak::draw::mirror_via1 $data_x $out_y
    sutrak::draw::mirror_via1 -$trunk $out_y
    set out_bottom [expr {$track_y + $clock_e_top + $m2_space}]
    set out_top [expr {$out_y + $pitch * 2}]
    sutrak::draw::mirror metal2 [expr {$data_x - $wire}] $out_bottom [expr {$data_x + $wire}] $out_top
    pin $pins $out_complement metal2 [expr {$axis + $data_x - $wire}] $out_bottom [expr {$axis + $data_x + $wire}] $out_top output
    pin $pins $out_true metal2 [expr {$axis - $data_x - $wire}] $out_bottom [expr {$axis - $data_x + $wire}] $out_top output

    return [dict create width $width stripes $stripes]
}
