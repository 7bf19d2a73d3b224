# ----------------------------------------------------------------------
# efpair.tcl   emitter-follower pair from level A to level B
# ----------------------------------------------------------------------

# One follower on each side of the axis, A's on the left and A_N's on the
# right. Each is drawn from its own ef_nx and ef_sink entry, so unequal
# entries give an unequal layout, and symcheck and LVS say where.
namespace eval sutrak::efpair {
    variable sides {
        -1  {input A    output Y    drop DROP    sink SINK}
         1  {input A_N  output Y_N  drop DROP_N  sink SINK_N}
    }
}

# Devices of one follower: its npn13G2, and either a current sink (an
# npn13G2 on VBIAS with its emitter resistor and a series collector
# resistor) or a pull-down resistor
proc sutrak::efpair::follower {description library index} {
    set current [dict get $description itail_ua]
    set result [dict create follower [sutrak::devices::npn [lindex [dict get $description ef_nx] $index]]]
    set kind [lindex [dict get $description ef_sink] $index]
    dict set result kind $kind
    if {$kind eq "source"} {
        dict set result sink [sutrak::devices::npn [sutrak::devices::emitters $current $library]]
        dict set result emitter [sutrak::devices::rppd [expr {double([dict get $library v_re_mv]) / $current * 1e3}]]
        dict set result series [sutrak::devices::rppd [expr {double([dict get $library v_s_mv]) / $current * 1e3}]]
    } else {
        dict set result series [sutrak::devices::rppd [expr {double([dict get $library v_pd_mv]) / $current * 1e3}]]
    }
    return $result
}

proc sutrak::efpair::devices {description library} {
    return [list [follower $description $library 0] [follower $description $library 1]]
}

# Rectangle at axis-relative x on one side (-1 left, 1 right)
proc sutrak::efpair::rect {side layer x1 y1 x2 y2} {
    set axis $sutrak::draw::axis
    sutrak::draw::rect $layer [expr {$axis + $side * $x1}] $y1 [expr {$axis + $side * $x2}] $y2
}

proc sutrak::efpair::via1 {side x y} {
    sutrak::draw::via1 [expr {$sutrak::draw::axis + $side * $x}] $y
}

# Device centred at axis-relative x on one side, flipped on the right
proc sutrak::efpair::place {side name x y} {
    lassign [sutrak::devices::centre $name] centre_x
    set axis $sutrak::draw::axis
    if {$side < 0} {
        sutrak::devices::place $name [expr {$axis - $x - $centre_x}] $y 0
    } else {
        sutrak::devices::place $name [expr {$axis + $x + $centre_x}] $y 1
    }
}

# Resistor placed with its body centred at axis-relative x, flipped on the right
proc sutrak::efpair::place_resistor {side name x y} {
    lassign [sutrak::devices::get $name gatpoly] poly_left - poly_right -
    set middle [expr {($poly_left + $poly_right) / 2.0}]
    set axis $sutrak::draw::axis
    if {$side < 0} {
        sutrak::devices::place $name [sutrak::rules::snap [expr {$axis - $x - $middle}]] $y 0
    } else {
        sutrak::devices::place $name [sutrak::rules::snap [expr {$axis + $x + $middle}]] $y 1
    }
}

proc sutrak::efpair::draw {name description library figures} {
    variable sides
    set parts [devices $description $library]
    set pitch [sutrak::rules::get site_width]
    set m2_space [sutrak::rules::get Mn_b]
    set m2_width [sutrak::rules::get Mn_a]
    set wire [expr {$m2_width / 2.0}]
    set extb [sutrak::rules::get EXTB_c]
    lassign [sutrak::draw::pad [sutrak::rules::get V1_a] [sutrak::rules::get V1_c] [sutrak::rules::get V1_c1]] pad_x

    # ------------------------------------------------------------------
    # Columns and rows, common to both sides
    # ------------------------------------------------------------------

    # Every npn13G2 of a side sits in one column, its ring one Activ space
    # clear of the image's ring on the axis
    set column 0
    set sink_top 0
    set block_bottom 0
    set block_top 0
    set follower_bottom 0
    foreach part $parts {
        set devices [list [dict get $part follower]]
        if {[dict get $part kind] eq "source"} {
            lappend devices [dict get $part sink]
            set sink_top [expr {max($sink_top, [dict get [sutrak::devices::shape [dict get $part sink]] psd_top])}]
        }
        foreach device $devices {
            set shape [sutrak::devices::shape $device]
            set column [expr {max($column, [dict get $shape ring_out] + [sutrak::rules::get Act_b] / 2.0)}]
        }
        lassign [sutrak::devices::get [dict get $part series] extblock] - bottom - top
        set block_bottom [expr {min($block_bottom, $bottom)}]
        set block_top [expr {max($block_top, $top)}]
        lassign [sutrak::devices::get [dict get $part follower] psd] - psd_bottom - -
        set follower_bottom [expr {min($follower_bottom, $psd_bottom)}]
    }
    set column [sutrak::rules::snap $column up]
    if {$sink_top == 0} {
        set sink_top [dict get [sutrak::devices::shape [dict get $figures unit]] psd_top]
    }

    # Sink on the first row, series resistor above it, follower on top
    set sink_y [dict get $figures first_row]
    set series_y [sutrak::rules::snap [expr {$sink_y + $sink_top + $extb - $block_bottom}] up]
    set follower_y [sutrak::rules::snap [expr {$series_y + $block_top + $extb - $follower_bottom}] up]

    # Emitter resistors beside the sinks, clear of the sink's pSD
    set emitter_x 0
    set outer 0
    foreach part $parts {
        set follower [sutrak::devices::shape [dict get $part follower]]
        set outer [expr {max($outer, $column + [dict get $follower psd_half])}]
        if {[dict get $part kind] eq "source"} {
            set sink [sutrak::devices::shape [dict get $part sink]]
            lassign [sutrak::devices::get [dict get $part emitter] extblock] left - right -
            lassign [sutrak::devices::get [dict get $part emitter] gatpoly] poly_left - poly_right -
            set reach [expr {$column + [dict get $sink psd_half] + $extb + ($poly_left + $poly_right) / 2.0 - $left}]
            set emitter_x [expr {max($emitter_x, $reach)}]
            set outer [expr {max($outer, $emitter_x + $right - ($poly_left + $poly_right) / 2.0)}]
        }
    }
    set emitter_x [sutrak::rules::snap $emitter_x up]

    set sites [sutrak::template::sites [expr {$outer + [sutrak::rules::get pSD_b] / 2.0}]]
    set width [expr {$sites * $pitch}]
    sutrak::draw::section efpair 0 $width {A A_N A_N A Y Y_N Y_N Y DROP DROP_N DROP_N DROP SINK SINK_N SINK_N SINK}
    sutrak::template::frame $figures $width

    set height [dict get $figures height]
    set half_rail [expr {[dict get $figures rail] / 2.0}]
    set bias [dict get $figures bias]
    set tap [dict get $figures tap]

    foreach part $parts {side names} $sides {
        set follower [dict get $part follower]
        set series [dict get $part series]
        foreach {key value} [sutrak::devices::shape $follower] {
            set follower_$key $value
        }

        # --------------------------------------------------------------
        # Follower: collector to VCC, base from the input pin
        # --------------------------------------------------------------

        place $side $follower $column $follower_y
        rect $side metal1 [expr {$column - $wire}] [expr {$follower_y + $follower_c_top}] \
            [expr {$column + $wire}] [expr {$height - $half_rail}]

        set base_y [expr {$follower_y + $follower_b_y}]
        set input_x $pitch
        rect $side metal1 [expr {$input_x - $pad_x}] [expr {$base_y - $wire}] \
            [expr {$column - $follower_b_half}] [expr {$base_y + $wire}]
        via1 $side $input_x $base_y

        # --------------------------------------------------------------
        # Output: emitter pad to the pin beside the axis
        # --------------------------------------------------------------

        set emitter_y [expr {$follower_y + $follower_e_top - $wire}]
        rect $side metal2 [expr {$input_x - $wire}] [expr {$emitter_y - $wire}] \
            [expr {$column - $follower_e_half}] [expr {$emitter_y + $wire}]
        set output_top [expr {$follower_y + $follower_psd_top}]

        # --------------------------------------------------------------
        # Series or pull-down resistor under the follower
        # --------------------------------------------------------------

        place_resistor $side $series $column $series_y
        lassign [sutrak::devices::get $series pin_top] top_left top_bottom top_right top_top
        lassign [sutrak::devices::get $series pin_bottom] - low_bottom - low_top
        set head_y [expr {$series_y + ($top_bottom + $top_top) / 2.0}]
        via1 $side $column $head_y

        # A narrow resistor's top head and via pad fall short of the
        # Metal1 area rule, so the head is lengthened to meet it
        set head_width [expr {$top_right - $top_left}]
        set head_height [sutrak::rules::snap [expr {max($top_top - $top_bottom, \
            [sutrak::rules::get M1_d] / $head_width)}] up]
        rect $side metal1 [expr {$column - $head_width / 2.0}] [expr {$series_y + $top_bottom}] \
            [expr {$column + $head_width / 2.0}] [expr {$series_y + $top_bottom + $head_height}]
        rect $side metal2 [expr {$column - $wire}] $head_y [expr {$column + $wire}] \
            [expr {$follower_y + $follower_e_bottom + $m2_width}]
        set low_y [expr {$series_y + $low_top}]

        if {[dict get $part kind] eq "source"} {
            set sink [dict get $part sink]
            set emitter [dict get $part emitter]
            foreach {key value} [sutrak::devices::shape $sink] {
                set sink_$key $value
            }

            # ----------------------------------------------------------
            # Sink: collector to the series resistor, base on VBIAS
            # ----------------------------------------------------------

            place $side $sink $column $sink_y
            rect $side metal1 [expr {$column - $wire}] [expr {$sink_y + $sink_c_bottom}] \
                [expr {$column + $wire}] $low_y
            sutrak::draw::label [dict get $names drop] metal1 \
                [expr {$sutrak::draw::axis + $side * $column}] [expr {$sink_y + $sink_c_y}]

            via1 $side $column $bias
            set axis $sutrak::draw::axis
            sutrak::draw::via2 [expr {$axis + $side * $column}] $bias
            set bar [sutrak::rules::snap [expr {[sutrak::rules::get Mn_d] / $m2_width / 2.0}] up]
            rect $side metal2 [expr {$column - $bar}] [expr {$bias - $wire}] \
                [expr {$column + $bar}] [expr {$bias + $wire}]

            # ----------------------------------------------------------
            # Emitter resistor: top head from the sink's emitter, bottom
            # head to VEE
            # ----------------------------------------------------------

            lassign [sutrak::devices::get $emitter psd] - psd_bottom - -
            lassign [sutrak::devices::get $emitter pin_top] - head_bottom - -
            lassign [sutrak::devices::get $emitter pin_bottom] - - - foot_top
            set emitter_bottom [sutrak::rules::snap [expr {$tap + [sutrak::rules::get pSD_c] + $extb - $psd_bottom}] up]
            place_resistor $side $emitter $emitter_x $emitter_bottom
            set sink_emitter [expr {$sink_y + $sink_e_bottom + $wire}]
            rect $side metal2 [expr {$column + $sink_e_half}] [expr {$sink_emitter - $wire}] \
                [expr {$emitter_x + $wire}] [expr {$sink_emitter + $wire}]
            sutrak::draw::label [dict get $names sink] metal2 \
                [expr {$axis + $side * ($column + $emitter_x) / 2.0}] $sink_emitter
            via1 $side $emitter_x $sink_emitter
            rect $side metal1 [expr {$emitter_x - $wire}] [expr {$emitter_bottom + $head_bottom}] \
                [expr {$emitter_x + $wire}] $sink_emitter
            rect $side metal1 [expr {$emitter_x - $wire}] 0 [expr {$emitter_x + $wire}] \
                [expr {$emitter_bottom + $foot_top}]
        } else {
            # Pull-down foot straight to VEE
            rect $side metal1 [expr {$column - $wire}] 0 [expr {$column + $wire}] $low_y
        }

        # --------------------------------------------------------------
        # Pins on the tracks beside the axis, the input under its base
        # and the output above the emitter
        # --------------------------------------------------------------

        set axis $sutrak::draw::axis
        set x [expr {$axis + $side * $input_x}]
        set input_bottom [expr {$base_y - 2 * $pitch - $m2_width}]
        rect $side metal2 [expr {$input_x - $wire}] $input_bottom [expr {$input_x + $wire}] $base_y
        sutrak::draw::port [dict get $names input] metal2 [expr {$x - $wire}] $input_bottom \
            [expr {$x + $wire}] $base_y input signal
        rect $side metal2 [expr {$input_x - $wire}] $emitter_y [expr {$input_x + $wire}] $output_top
        sutrak::draw::port [dict get $names output] metal2 [expr {$x - $wire}] $emitter_y \
            [expr {$x + $wire}] $output_top output signal
    }
    return $width
}
