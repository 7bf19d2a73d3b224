# ----------------------------------------------------------------------
# draw.tcl   painting, mirrored drawing and vias in Magic
# ----------------------------------------------------------------------

namespace eval sutrak::draw {
    variable axis 0.0
    variable sections {}
    variable crossings {}
    variable port 0
    variable port_layers {}
}

# LEF layer of every port, by name
proc sutrak::draw::port_layers {} {
    variable port_layers
    return $port_layers
}

# Magic type for each layer name the synthesiser uses
proc sutrak::draw::type {layer} {
    set types {
        metal1 metal1  metal2 metal2  metal3 metal3  via1 via1  via2 via2
        activ psubdiff  contact psubdiffcont
    }
    if {![dict exists $types $layer]} {
        error "draw: unknown layer $layer"
    }
    return [dict get $types $layer]
}

proc sutrak::draw::um {value} {
    return [sutrak::rules::snap $value]
}

# ----------------------------------------------------------------------
# Plain and mirrored rectangles
# ----------------------------------------------------------------------

proc sutrak::draw::rect {layer x1 y1 x2 y2} {
    set left   [um [expr {min($x1, $x2)}]]
    set right  [um [expr {max($x1, $x2)}]]
    set bottom [um [expr {min($y1, $y2)}]]
    set top    [um [expr {max($y1, $y2)}]]
    if {$right <= $left || $top <= $bottom} {
        error "draw: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    magic::box values ${left}um ${bottom}um ${right}um ${top}um
    magic::paint [type $layer]
}

# Shape at axis-relative x, with its image about the section's axis
proc sutrak::draw::mirror {layer x1 y1 x2 y2} {
    variable axis
    rect $layer [expr {$axis + $x1}] $y1 [expr {$axis + $x2}] $y2
    rect $layer [expr {$axis - $x1}] $y1 [expr {$axis - $x2}] $y2
}

# Shape centred on the axis
proc sutrak::draw::centred {layer half y1 y2} {
    variable axis
    rect $layer [expr {$axis - $half}] $y1 [expr {$axis + $half}] $y2
}

# ----------------------------------------------------------------------
# Vias with their landing pads
# ----------------------------------------------------------------------

# Pad half sizes around a cut: the end enclosure on x, the side one on y.
# Magic's contact box is one grid step wider than the cut on each side,
# because its writer places cuts inside that border.
proc sutrak::draw::pad {cut side end} {
    set half [expr {$cut / 2.0}]
    return [list [expr {$half + $end}] [expr {$half + $side}]]
}

proc sutrak::draw::via1 {x y} {
    set cut [sutrak::rules::get V1_a]
    lassign [pad $cut [sutrak::rules::get V1_c] [sutrak::rules::get V1_c1]] wide high
    set half [expr {$cut / 2.0 + [sutrak::rules::grid]}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal1 [expr {$x - $wide}] [expr {$y - $high}] [expr {$x + $wide}] [expr {$y + $high}]
    lassign [pad $cut [sutrak::rules::get Vn_c] [sutrak::rules::get Vn_c1]] wide high
    rect metal2 [expr {$x - $wide}] [expr {$y - $high}] [expr {$x + $wide}] [expr {$y + $high}]
}

# A via2 whose pads run along y fits a vertical Metal2 stripe of the
# minimum width, so it adds no Metal2 beside the stripe
proc sutrak::draw::via2 {x y {along x}} {
    set cut [sutrak::rules::get Vn_a]
    lassign [pad $cut [sutrak::rules::get Vn_c] [sutrak::rules::get Vn_c1]] wide high
    if {$along eq "y"} {
        lassign [list $wide $high] high wide
    } elseif {$along ne "x"} {
        error "draw: a via2 runs along x or y, not '$along'"
    }
    set half [expr {$cut / 2.0 + [sutrak::rules::grid]}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect metal2 [expr {$x - $wide}] [expr {$y - $high}] [expr {$x + $wide}] [expr {$y + $high}]
    rect metal3 [expr {$x - $wide}] [expr {$y - $high}] [expr {$x + $wide}] [expr {$y + $high}]
}

proc sutrak::draw::mirror_via1 {x y} {
    variable axis
    via1 [expr {$axis + $x}] $y
    via1 [expr {$axis - $x}] $y
}

# ----------------------------------------------------------------------
# Labels and ports
# ----------------------------------------------------------------------

# Plain label at a point of a painted shape
proc sutrak::draw::label {name layer x y} {
    set x [um $x]
    set y [um $y]
    magic::box values ${x}um ${y}um ${x}um ${y}um
    magic::label $name c [type $layer]
}

# Label at axis-relative x, with its image's label at the mirrored point
proc sutrak::draw::mirror_label {name image layer x y} {
    variable axis
    label $name $layer [expr {$axis + $x}] $y
    label $image $layer [expr {$axis - $x}] $y
}

proc sutrak::draw::port {name layer x1 y1 x2 y2 class use} {
    variable port
    variable port_layers
    incr port
    dict set port_layers $name [string totitle $layer]
    set left   [um [expr {min($x1, $x2)}]]
    set right  [um [expr {max($x1, $x2)}]]
    set bottom [um [expr {min($y1, $y2)}]]
    set top    [um [expr {max($y1, $y2)}]]
    magic::box values ${left}um ${bottom}um ${right}um ${top}um
    magic::label $name c [type $layer]
    magic::port make $port
    magic::port class $class
    magic::port use $use
}

# ----------------------------------------------------------------------
# Sections, maps and crossing boxes as cell properties
# ----------------------------------------------------------------------

proc sutrak::draw::section {name left width map} {
    variable axis
    variable sections
    set axis [um [expr {$left + $width / 2.0}]]
    lappend sections [list $name $left $width $axis $map]
}

# A box covers every layer, or only the layers it names (Magic's names)
proc sutrak::draw::crossing {x1 y1 x2 y2 nets {layers {}}} {
    variable crossings
    set box [list [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]] $nets]
    if {[llength $layers] > 0} {
        foreach layer $layers {
            type $layer
        }
        lappend box $layers
    }
    lappend crossings $box
}

proc sutrak::draw::write_properties {} {
    variable sections
    variable crossings
    set index 0
    foreach section $sections {
        lassign $section name left width axis map
        magic::property sutrak_section_$index [list name $name left $left width $width axis $axis map $map]
        incr index
    }
    set index 0
    foreach crossing $crossings {
        magic::property sutrak_crossing_$index $crossing
        incr index
    }
}
