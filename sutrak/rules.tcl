# ----------------------------------------------------------------------
# rules.tcl   rule values read from the kit
# ----------------------------------------------------------------------

package require json

namespace eval sutrak::rules {
    variable values [dict create]
    variable kit ""
}

proc sutrak::rules::root {kit} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "rules: PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        error "rules: no kit $kit under $::env(PDK_ROOT)"
    }
    return $folder
}

proc sutrak::rules::read_text {path what} {
    if {![file readable $path]} {
        error "rules: no $what at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------
# KLayout rule values, tech LEF and resistor model
# ----------------------------------------------------------------------

proc sutrak::rules::load {kit} {
    variable values
    set folder [root $kit]
    set path [file join $folder libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
    if {[catch {json::json2dict [read_text $path "rule file"]} parsed]} {
        error "rules: $path is not readable JSON: $parsed"
    }
    if {![dict exists $parsed drc_rules]} {
        error "rules: $path has no drc_rules section"
    }
    set values [dict create]
    dict for {name value} [dict get $parsed drc_rules] {
        if {[string is double -strict $value]} {
            dict set values $name $value
        }
    }
    foreach name {grid M1_a M1_b Mn_a Mn_b V1_a V1_b V1_c V1_c1 Vn_a Vn_c Vn_c1 Cnt_a Cnt_b Cnt_c pSD_c Act_b} {
        if {![dict exists $values $name]} {
            error "rules: $path lacks the rule $name"
        }
    }

    # Site, pitch and rails of the kit's standard cells
    set lef [file join $folder libs.ref sg13g2_stdcell lef]
    set tech [read_text [file join $lef sg13g2_tech.lef] "technology LEF"]
    dict set values site_width [after $tech "LAYER Metal2" {PITCH\s+([0-9.]+)} "the Metal2 pitch"]
    set cells [read_text [file join $lef sg13g2_stdcell.lef] "cell LEF"]
    dict set values row_height [after $cells "SITE  CoreSite" {SIZE\s+[0-9.]+\s+BY\s+([0-9.]+)} "the CoreSite height"]
    set low [after $cells "PIN VSS" {RECT\s+\S+\s+(-[0-9.]+)} "the VSS rail"]
    dict set values rail_width [expr {-2.0 * $low}]

    # rppd sheet resistance, head resistance and width offsets
    set models [file join $folder libs.tech ngspice models]
    set corner [read_text [file join $models cornerRES.lib] "resistor corners"]
    dict set values rppd_sheet [after $corner ".LIB res_typ\n" {rsh_rppd\s*=\s*([0-9.]+)} "the typical rppd sheet resistance"]
    set model [read_text [file join $models resistors_mod.lib] "resistor models"]
    set offset [after $model ".subckt rppd " {weff=w\+([0-9.e+-]+)} "the rppd width offset"]
    set heads [after $model ".subckt rppd " {rzspec=([0-9.e+-]+)} "the rppd head resistance"]
    set inner [after $model ".model res_rppd " {xw=([0-9.e+-]+)} "the rppd model width offset"]
    dict set values rppd_head [expr {$heads * 1e6}]
    dict set values rppd_dw [expr {$offset * 1e6 + $inner}]
    return $values
}

# First match of a pattern after a marker
proc sutrak::rules::after {text marker pattern what} {
    set start [string first $marker $text]
    if {$start < 0 || ![regexp -start $start $pattern $text -> value]} {
        error "rules: the kit's files give no $what"
    }
    return $value
}

proc sutrak::rules::get {name} {
    variable values
    if {![dict exists $values $name]} {
        error "rules: unknown rule $name"
    }
    return [dict get $values $name]
}

proc sutrak::rules::grid {} {
    return [get grid]
}

# Snap to the manufacturing grid. A value within float error of a grid
# point stays on it, so up and down never move it a whole step.
proc sutrak::rules::snap {value {direction round}} {
    set grid [get grid]
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) < 1e-6} {
        set steps [expr {round($steps)}]
    }
    switch -- $direction {
        up      { set steps [expr {ceil($steps)}] }
        down    { set steps [expr {floor($steps)}] }
        default { set steps [expr {round($steps)}] }
    }
    return [format %.4f [expr {round($steps) * $grid}]]
}

# ----------------------------------------------------------------------
# Magic's own rule values
# ----------------------------------------------------------------------

proc sutrak::rules::magic {kind args} {
    if {[info commands ::magic::tech] eq ""} {
        error "rules: Magic's tech queries need Magic"
    }
    return [::magic::tech drc $kind {*}$args]
}

# Magic's tech file must be no stricter than the kit's deck on the wiring
# layers, or cells that pass the deck would fail in Magic's own DRC
proc sutrak::rules::check_magic {} {
    variable values
    set grid [dict get $values grid]
    foreach {layer width space} {m1 M1_a M1_b m2 Mn_a Mn_b m3 Mn_a Mn_b} {
        set pairs [list width [magic width $layer] $width \
            spacing [magic spacing $layer $layer] $space]
        foreach {kind own kit} $pairs {
            if {![string is double -strict $own]} {
                error "rules: Magic gives no $kind for $layer"
            }
            if {$own > [dict get $values $kit] + $grid / 2} {
                error "rules: Magic's $layer $kind $own exceeds the kit's $kit [dict get $values $kit]"
            }
            dict set values magic_${layer}_$kind $own
        }
    }
}
