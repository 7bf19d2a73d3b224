# ----------------------------------------------------------------------
# flow.tcl   sutrak demo block, place and route
# ----------------------------------------------------------------------

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set pdk_root  [setting PDK_ROOT /opt/pdk]
set tech_lef  [setting BLOCK_TECH_LEF \
    $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
set kit_lef   [setting BLOCK_KIT_LEF \
    $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]
set cell_lefs [setting BLOCK_LEFS {}]
set netlist   [setting BLOCK_NETLIST block/demo.v]
set fills     [setting BLOCK_FILLS {}]
set kit_fills [setting BLOCK_KIT_FILLS {}]
set out       [setting BLOCK_OUT build/block]
set threads   [setting BLOCK_THREADS 4]
set seed      [setting BLOCK_SEED 1]

# ----------------------------------------------------------------------
# Floorplan values
# ----------------------------------------------------------------------

# The four latches take 220 sites, the muxes 39 and 117, the two follower
# pairs 74 and the driver 53, so 503 in all. Row 0 holds a divider and the
# driver in 238 sites, so a row holds 250.
set site          sutrak_cml
set site_width    0.48
set row_height    26.46
set rows          3
set row_sites     250
set margin_x      4.80
set margin_y      4.20
set bias_track    2.35
set kit_site      CoreSite
set kit_height    3.78
set kit_claim     1.20

set core_width  [expr {$row_sites * $site_width}]
set core_height [expr {$kit_height + $rows * $row_height}]

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

if {[llength $cell_lefs] == 0} {
    error "BLOCK_LEFS names no cell LEF"
}
if {[llength $fills] == 0 || [llength $kit_fills] == 0} {
    error "BLOCK_FILLS and BLOCK_KIT_FILLS must both name fill cells"
}
foreach path [list $tech_lef $kit_lef {*}$cell_lefs $netlist] {
    if {![file readable $path]} {
        error "cannot read $path"
    }
}
set_thread_count $threads

read_lef $tech_lef
read_lef $kit_lef
foreach path $cell_lefs {
    read_lef $path
}
read_verilog $netlist
link_design demo

# ----------------------------------------------------------------------
# Floorplan and tracks
# ----------------------------------------------------------------------

# Rows are made by hand, because initialize_floorplan takes every site that
# the netlist uses as a multiple of one site, and 26.46 um is a multiple of
# 3.78 um only the other way round.
proc find_site {name} {
    foreach library [[ord::get_db] getLibs] {
        set site [$library findSite $name]
        if {$site ne "NULL"} {
            return $site
        }
    }
    error "no LEF defines the site $name"
}

proc microns {value} {
    return [expr {round($value * $::dbu)}]
}

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
$block setDieArea [odb::new_Rect [microns -$margin_x] [microns -$margin_y] \
    [microns [expr {$core_width + $margin_x}]] [microns [expr {$core_height + $margin_y}]]]
$block setCoreArea [odb::new_Rect 0 0 [microns $core_width] [microns $core_height]]

# Global placement takes its site from the first row, so the sutrak rows
# are made before the kit row. With the kit row first, every sutrak cell is
# more than six of its rows tall and is placed as a macro, and the cells are
# left stacked in the middle of the core.
for {set row 0} {$row < $rows} {incr row} {
    odb::dbRow_create $block ROW_$row [find_site $site] \
        0 [microns [expr {$kit_height + $row * $row_height}]] \
        [expr {$row % 2 ? "MX" : "R0"}] HORIZONTAL $row_sites [microns $site_width]
}

# The kit row is flipped, so its VSS rail is row 0's VEE rail
odb::dbRow_create $block KIT_ROW [find_site $kit_site] \
    0 0 MX HORIZONTAL $row_sites [microns $site_width]

# Cell pins sit at site centres, so vertical tracks are offset by half a
# pitch.
set half_pitch [expr {$site_width / 2}]
make_tracks Metal1 -x_offset $half_pitch -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset $half_pitch -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset $half_pitch -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset $half_pitch -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset $half_pitch -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42

# ----------------------------------------------------------------------
# Supplies and bias
# ----------------------------------------------------------------------

# The kit cells' VSS is VEE. Their taps tie VSS to the substrate that every
# sutrak cell ties to VEE, so a ground of their own would be shorted to VEE
# through it.
add_global_connection -net VCC      -pin_pattern {^VCC$}   -power
add_global_connection -net VEE      -pin_pattern {^VEE$}   -ground
add_global_connection -net VBIAS    -pin_pattern {^VBIAS$} -power
add_global_connection -net VDD_CMOS -pin_pattern {^VDD$}   -power
add_global_connection -net VEE      -pin_pattern {^VSS$}   -ground
global_connect

# The kit row's region claims that row for the CMOS domain's rails.
# pdngen gives a region every row that touches it and keeps the core's
# straps clear of it, so the region covers only the lower part of the kit
# row. The core's straps then still reach the VEE rail shared with row 0.
# The region steers pdngen alone and is removed before placement.
set kit_region [odb::dbRegion_create $block CMOS]
odb::dbBox_create $kit_region 0 0 [microns $core_width] [microns $kit_claim]

set_voltage_domain -name Core -power VCC -ground VEE -secondary_power VBIAS
set_voltage_domain -name CMOS -region CMOS -power VDD_CMOS -ground VEE

# Core grid

define_pdn_grid -name grid -voltage_domains Core -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins

# The bias track is centred 2.35 um from the VEE edge of a row, which is
# the lower edge in an R0 row and the upper edge in an MX row. A stripe's
# offset is that of its centre line, from the bottom of the core.
set bias_pitch [expr {2 * $row_height}]
add_pdn_stripe -grid grid -layer Metal3 -width 0.20 -nets VBIAS \
    -pitch $bias_pitch -offset [expr {$kit_height + $bias_track}]
add_pdn_stripe -grid grid -layer Metal3 -width 0.20 -nets VBIAS \
    -pitch $bias_pitch -offset [expr {$kit_height + 2 * $row_height - $bias_track}]

add_pdn_stripe -grid grid -layer Metal4 -width 1.20 -nets {VCC VEE} \
    -pitch 28.80 -spacing 1.20 -offset 2.88 -extend_to_boundary
add_pdn_stripe -grid grid -layer Metal4 -width 0.80 -nets VBIAS \
    -pitch 28.80 -offset 8.64 -extend_to_boundary

add_pdn_connect -grid grid -layers {Metal1 Metal4}
add_pdn_connect -grid grid -layers {Metal3 Metal4}

# Kit row grid

define_pdn_grid -name cmos -voltage_domains CMOS -pins Metal5
add_pdn_stripe -grid cmos -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid cmos -layer Metal4 -width 1.20 -nets VDD_CMOS \
    -pitch 28.80 -offset 12.00
add_pdn_stripe -grid cmos -layer Metal5 -width 0.80 -nets VDD_CMOS \
    -pitch $kit_height -offset 0.30 -extend_to_boundary

add_pdn_connect -grid cmos -layers {Metal1 Metal4}
add_pdn_connect -grid cmos -layers {Metal4 Metal5}

pdngen
odb::dbRegion_destroy $kit_region

# ----------------------------------------------------------------------
# Pins and placement
# ----------------------------------------------------------------------

# Every cell is placed by hand. Each divider's latches and follower pair
# abut, so that its loop nets carry no more wire than the divider benches
# allow for. Global placement spread the latches over all three rows and
# left up to 102 um on a loop net, and with the dividers fixed it
# diverged. The driver sits in row 0, over the buffer that drives its EN.
set row_y(kit) 0.0
for {set row 0} {$row < $rows} {incr row} {
    set row_y($row) [expr {$kit_height + $row * $row_height}]
}
set placement {
    ptmaster 0      0.00
    ptslave  0      26.40
    ptshift  0      52.80
    drive    0      88.80
    pick     1      14.40
    choose   1      40.32
    master   2      0.00
    slave    2      24.48
    shift    2      48.96
    enable   kit    100.80
}
foreach {name row x} $placement {
    if {[$block findInst $name] eq "NULL"} {
        error "the netlist has no instance $name"
    }
    set orientation [expr {$row eq "kit" || $row % 2 ? "MX" : "R0"}]
    place_inst -name $name -location [list $x $row_y($row)] -orientation $orientation -status FIRM
}

set_io_pin_constraint -pin_names {CLK CLK_N DA DA_N DB DB_N} -region left:*
set_io_pin_constraint -pin_names {PICK PICK_N CHOICE CHOICE_N LINE LINE_N} -region right:*
set_io_pin_constraint -pin_names {EN_IN} -region bottom:*
place_pins -hor_layers Metal3 -ver_layers Metal2 \
    -group_pins {CLK CLK_N} -group_pins {DA DA_N} -group_pins {DB DB_N} \
    -group_pins {PICK PICK_N} -group_pins {CHOICE CHOICE_N} -group_pins {LINE LINE_N}

detailed_placement
filler_placement [concat $fills $kit_fills]
check_placement

# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

proc elapsed {start} {
    return [expr {([clock milliseconds] - $start) / 1000.0}]
}

set_routing_layers -signal Metal2-Metal5
set start [clock milliseconds]
global_route -congestion_iterations 30
puts [format "global routing took %.1f s" [elapsed $start]]

file delete -force $out/route_drc.rpt
set start [clock milliseconds]
detailed_route -or_seed $seed -droute_end_iter 64 \
    -output_drc $out/route_drc.rpt -verbose 1
puts [format "detailed routing took %.1f s" [elapsed $start]]

# ----------------------------------------------------------------------
# Routing result
# ----------------------------------------------------------------------

if {![file exists $out/route_drc.rpt]} {
    error "detailed routing wrote no violation report"
}
set handle [open $out/route_drc.rpt]
set violations [regexp -all -line {^\s*violation type} [read $handle]]
close $handle
if {$violations > 0} {
    error "detailed routing ended with $violations violations, see $out/route_drc.rpt"
}
if {![design_is_routed]} {
    error "detailed routing left nets unrouted"
}

write_db  $out/demo.odb
write_def $out/demo.def
