==================
sutrak demo block
==================

The demo block is the routed block that signoff's routed check judges. It
holds two divide-by-2 stages, one of two sutrak_latch_1 cells and one of two
sutrak_ptlatch_1 cells, two sutrak_efpair_1 cells that take each stage's
output to B level, a sutrak_mux2_1 and a sutrak_mux4_1 whose selects those
follower pairs drive, and a sutrak_ocdrv_1 that drives the 2:1 mux output
off the block on open collectors. The driver's enable comes from the kit's
CMOS buffer sg13g2_buf_1. Three rows of the sutrak_cml site and one row of
the kit's CoreSite share one core.

block/flow.tcl places the cells of block/demo.v and OpenROAD routes them.
KLayout writes its GDS from the DEF, the cells' own GDS and the kit's
standard-cell GDS with block/def2gds.py, and block/lengths.tcl reports the
routed length of every differential pair.

The figures below come from ``make block`` and
``signoff run signoff/sutrak.toml --only routed`` at commit 9d5f0db, run in
the project's working tree on the cells that ``make check`` had built
there. The target writes build/block/demo.odb, demo.def, demo.gds and
lengths.txt. Runs of block/flow.tcl with BLOCK_THREADS set to 1, 2 and 3 on
the same commit wrote the same DEF byte for byte as ``make block``.


1 Circuit
=========

Each stage is a master and a slave latch. The master takes its data from the
slave's complementary outputs, and the slave is clocked by the swapped clock
pair, so each stage divides CLK by two. Both stages share one clock pair and
VBIAS. The latches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 20 12 12 12 12 9 9

   * - Instance
     - Cell
     - D
     - D_N
     - CLK
     - CLK_N
     - Q
     - Q_N
   * - master
     - sutrak_latch_1
     - OUT_N
     - OUT
     - CLK
     - CLK_N
     - MID
     - MID_N
   * - slave
     - sutrak_latch_1
     - MID
     - MID_N
     - CLK_N
     - CLK
     - OUT
     - OUT_N
   * - ptmaster
     - sutrak_ptlatch_1
     - PTOUT_N
     - PTOUT
     - CLK
     - CLK_N
     - PTMID
     - PTMID_N
   * - ptslave
     - sutrak_ptlatch_1
     - PTMID
     - PTMID_N
     - CLK_N
     - CLK
     - PTOUT
     - PTOUT_N

Each slave drives only its master's D pair and a follower pair, shift or
ptshift, which takes OUT and PTOUT to the B-level SEL and PTSEL. A
divider's loop cannot drive data pairs of the muxes beside its master at
50 GHz at slow, while a follower pair's input (2.42 fF at tt) is the
lightest in the library. The divided clocks therefore reach the muxes as
selects, and the muxes take their data from the A-level block inputs DA
and DB.

The 2:1 mux, pick, takes DA on its A inputs and DB on its B inputs, and
PTSEL drives its select pair, so PICK follows DB while PTOUT is high and
DA while it is low. With DA low and DB high, PICK is the PT stage's
divided clock.

The 4:1 mux, choose, takes DA and DB, each once as it is and once with its
pair swapped. SEL drives its S0 pair, which picks the complement, and
PTSEL drives its S1 pair, which picks DB. Its output CHOICE is given by
the two stages' outputs as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - PTOUT
     - OUT
     - Input
     - CHOICE
   * - 0
     - 0
     - A = DA, A_N = DA_N
     - DA
   * - 0
     - 1
     - B = DA_N, B_N = DA
     - DA_N
   * - 1
     - 0
     - C = DB, C_N = DB_N
     - DB
   * - 1
     - 1
     - D = DB_N, D_N = DB
     - DB_N

SEL carries the S0 pair of choose (23.0 fF at tt, from the Liberty), and
PTSEL the select pair of pick and the S1 pair of choose (10.1 fF each).

The driver, drive, takes PICK and PICK_N on its A-level inputs and drives
LINE and LINE_N, which must be returned to VCC through the line's
termination off the block (Vsw/I, 50 Ω at the driver's 5 mA). The buffer,
enable, takes the 1.2 V input EN_IN to the driver's EN. The driver's
instances are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 22 22

   * - Instance
     - Cell
     - Inputs
     - Outputs
     - Supply
   * - drive
     - sutrak_ocdrv_1
     - A = PICK, A_N = PICK_N, EN
     - Y = LINE, Y_N = LINE_N
     - VCC, VEE, VBIAS
   * - enable
     - sg13g2_buf_1
     - A = EN_IN
     - X = EN
     - VDD = VDD_CMOS, VSS = VEE

The buffer's VSS is VEE. The kit's cells tie VSS to the substrate through
their own taps, and every sutrak cell ties VEE to the same substrate, so a
separate ground would be joined to VEE through the substrate in any case.
The kit row's VSS rail is also the VEE rail of the sutrak row above it.

VBIAS is a block pin until sutrak_bias_1 exists. Fill cells are not in the
netlist, because filler_placement adds them.


2 Ports
=======

The block's pins are given in the table below. Coordinates are in µm from
the lower-left corner of the core, which is the lower-left corner of the kit
row. The VCC, VEE and VBIAS pins are their Metal4 straps, which reach the
upper die edge only, because the straps stop above the kit row's VDD_CMOS
rail (Section 4).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 18 42

   * - Pin
     - Direction
     - Layer
     - Edge
     - Place
   * - CLK, CLK_N
     - input
     - Metal3
     - left
     - y = 70.14 and 69.30
   * - DA, DA_N
     - input
     - Metal3
     - left
     - y = 49.98 and 49.14
   * - DB, DB_N
     - input
     - Metal3
     - left
     - y = 48.30 and 47.46
   * - EN_IN
     - input
     - Metal2
     - bottom
     - x = 101.04
   * - PICK, PICK_N
     - output
     - Metal3
     - right
     - y = 18.06 and 18.90
   * - CHOICE, CHOICE_N
     - output
     - Metal3
     - right
     - y = 39.90 and 40.74
   * - LINE, LINE_N
     - output, open collector
     - Metal3
     - right
     - y = 21.42 and 22.26
   * - VCC
     - inout
     - Metal4
     - top
     - straps at x = 2.88, 31.68, 60.48, 89.28 and 118.08
   * - VEE
     - inout
     - Metal4
     - top
     - straps at x = 5.28, 34.08, 62.88 and 91.68
   * - VBIAS
     - inout
     - Metal4
     - top
     - straps at x = 8.64, 37.44, 66.24 and 95.04
   * - VDD_CMOS
     - inout
     - Metal5
     - left, right
     - stripe at y = 0.30, 0.80 µm wide, across the die


3 Floorplan
===========

The core holds a kit row of CoreSite (3.78 µm) at the bottom and three
sutrak rows (26.46 µm, seven kit rows each) above it, all 250 sites of
0.48 µm wide. The kit row is flipped, so its VSS rail at y = 3.78 µm is the
VEE rail of sutrak row 0. Sutrak row 1 is flipped, so rows 0 and 1 share
the VCC rail at y = 30.24 µm, and rows 1 and 2 share the VEE rail at
y = 56.70 µm. The floorplan figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Item
     - Value
     - Note
   * - Die
     - 129.60 × 91.56 µm
     - 11866.2 µm²
   * - Core
     - 120.00 × 83.16 µm
     - 9979.2 µm², at the origin
   * - Margin
     - 4.80 µm left and right, 4.20 µm top and bottom
     - room for pins and strap ends
   * - Kit row
     - 250 CoreSite sites
     - MX at y = 0
   * - Sutrak rows
     - 3 of 250 sutrak_cml sites
     - R0 at y = 3.78, MX at y = 30.24, R0 at y = 56.70
   * - Cell area, sutrak rows
     - 6388.5 µm²
     - 503 of 750 sites, 67 % of the rows
   * - Cell area, kit row
     - 7.3 µm²
     - 4 of 250 sites
   * - Cell area, whole core
     - 6395.8 µm²
     - 64 % of the core
   * - Routing tracks
     - x pitch 0.48 µm, y pitch 0.42 µm
     - Metal1 to Metal5, x offset 0.24 µm

Note that the kit's technology LEF puts the Metal2 grid at offset 0, while
every cell pin sits at a site centre. The tracks are therefore offset by half
a pitch, which puts every pin on a track.

The rows are made by the flow itself and not by initialize_floorplan, which
requires every site in use to be a multiple of the site it is given, and
3.78 µm is no multiple of 26.46 µm.

The four latches take 220 sites, the 2:1 mux 39, the 4:1 mux 117, the two
follower pairs 74 and the driver 53, which leaves 247 of the 750 sutrak
sites to fill cells. Row 0 is the fullest, with the PT stage, its follower
pair and the driver in 238 of its 250 sites.


4 Supplies and bias
===================

pdngen draws two grids, one for the sutrak rows on VCC, VEE and VBIAS, and
one for the kit row on VDD_CMOS and VEE. The kit row's grid is bound to a
floorplan region that covers the lower 1.20 µm of the kit row. pdngen gives
a region every row that touches it and keeps the other grid's straps clear
of it, so a region over the whole kit row would also claim sutrak row 0 and
would stop the VEE straps short of the shared VEE rail. The region is
removed again before placement, and the site alone keeps the kit's cells in
the kit row. The supply and bias shapes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 60

   * - Net
     - Layer
     - Width
     - Shapes
   * - VCC, VEE
     - Metal1
     - 0.44 µm
     - followpins on every sutrak rail
   * - VDD_CMOS, VEE
     - Metal1
     - 0.44 µm
     - followpins on the kit row's rails at y = 0 and 3.78
   * - VBIAS
     - Metal3
     - 0.20 µm
     - over each sutrak row's track, 2.35 µm from the row's VEE edge, at
       y = 6.13, 54.35 and 59.05
   * - VCC, VEE
     - Metal4
     - 1.20 µm
     - straps at a pitch of 28.80 µm from y = 1.44 to the top die edge
   * - VBIAS
     - Metal4
     - 0.80 µm
     - straps at a pitch of 28.80 µm from y = 1.44 to the top die edge
   * - VDD_CMOS
     - Metal4
     - 1.20 µm
     - four stubs at x = 12.00, 40.80, 69.60 and 98.40, from the rail at
       y = 0 to the Metal5 stripe
   * - VDD_CMOS
     - Metal5
     - 0.80 µm
     - one stripe at y = 0.30 from the left to the right die edge

Every sutrak row's Metal3 VBIAS track is joined to the VBIAS straps by Via3
cuts. The VCC and VEE rails, the shared VEE rail at y = 3.78 µm included,
reach their straps through Via1 to Via3 stacks. The VDD_CMOS rail reaches
its stubs through Via1 to Via3 stacks and the stubs reach the stripe
through Via4. The Metal4 straps of the sutrak grid cross the kit row above
y = 1.44 µm and never touch the VDD_CMOS rail.


5 Placement
===========

Every cell of the netlist is placed by block/flow.tcl at a fixed place.
Each stage's master, slave and follower pair abut in one row, master at
the left, so that the stage's loop nets run only between neighbouring
cells and carry about the wire that the divider benches allow for
(Section 7). Global placement, which placed the cells at earlier commits,
spread the four latches over all three rows and left up to 102 µm on a
loop net. With the stages fixed it diverged, so it is not run.
detailed_placement then checks the placement and moves no cell.
filler_placement closes every gap with the fill cells of each row's own
site, sutrak_fill cells in the sutrak rows and the kit's sg13g2_fill cells
in the kit row, so the rails, the tap row and the VBIAS track run the full
width of every row. The kit's cells carry their own substrate and well taps,
so the kit row needs no tap cell. The instances are counted by cell below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cell
     - Count
     - Placed
   * - sutrak_latch_1
     - 2
     - master at x = 0.00 and slave at x = 24.48 in row 2
   * - sutrak_ptlatch_1
     - 2
     - ptmaster at x = 0.00 and ptslave at x = 26.40 in row 0
   * - sutrak_efpair_1
     - 2
     - ptshift at x = 52.80 in row 0, shift at x = 48.96 in row 2
   * - sutrak_mux2_1
     - 1
     - pick at x = 14.40 in row 1
   * - sutrak_mux4_1
     - 1
     - choose at x = 40.32 in row 1
   * - sutrak_ocdrv_1
     - 1
     - drive at x = 88.80 in row 0
   * - sg13g2_buf_1
     - 1
     - enable at x = 100.80 in the kit row
   * - sutrak_fill_8
     - 28
     - all three sutrak rows
   * - sutrak_fill_4
     - 5
     -
   * - sutrak_fill_2
     - 4
     -
   * - sutrak_fill_1
     - 3
     -
   * - sg13g2_fill_8
     - 30
     - kit row
   * - sg13g2_fill_4
     - 1
     -
   * - sg13g2_fill_2
     - 1
     -
   * - Total
     - 82
     -

The driver sits in row 0 over the buffer, so EN runs 2.82 µm, as measured
by lengths::routed of block/lengths.tcl on the same database.


6 Routing
=========

Signals are routed on Metal2 to Metal5, and the TopMetal layers are left
alone. Detailed routing runs with seed 1 and at most 64 iterations, and the
flow stops unless it ends with no violation and every net routed.

The flow reads the committed cell LEF and the kit's standard-cell LEF. A
sutrak signal pin holds only its Metal2 shapes, and the rest of the cell's
wiring is an obstruction, so pin access lands on Metal2. The buffer's pins
are on Metal1. The DEF names the same cells, whose GDS is taken whole from
build/gds/ and from the kit's standard-cell GDS.

The routing result is given below. Wire lengths and via counts are
those of the detailed router's final summary in build/block/flow.log.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Signal nets
     - 26
   * - Wire length, Metal2
     - 183 µm
   * - Wire length, Metal3
     - 1003 µm
   * - Wire length, Metal4
     - 172 µm
   * - Wire length, Metal5
     - 207 µm
   * - Wire length, Metal1
     - 0 µm
   * - Total wire length
     - 1568 µm
   * - Vias
     - 126, of which 2 Via1, 97 Via2, 19 Via3 and 8 Via4
   * - Violations after detailed routing
     - 0
   * - Global routing time
     - 0.1 s
   * - Detailed routing time
     - 17.2 s
   * - Whole ``make block``, wall time
     - 21.3 s

The pairs are routed as independent nets.


7 Pair lengths
==============

``block/lengths.tcl`` reads build/block/demo.odb and reports every pair of
signal nets named X and X_N. A net's length is the centre-line length of its
routed wire, vias excluded. The difference is the longer less the shorter,
and the ratio is the longer over the shorter. The worst pair has the largest
difference. The report is not gated, and a pair whose net is missing or
unrouted stops it with an error. The lengths written to
build/block/lengths.txt are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Pair
     - X (µm)
     - X_N (µm)
     - Difference (µm)
     - Ratio
   * - CHOICE
     - 58.50
     - 56.46
     - 2.04
     - 1.036
   * - CLK
     - 121.98
     - 128.58
     - 6.60
     - 1.054
   * - DA
     - 68.76
     - 69.48
     - 0.72
     - 1.010
   * - DB
     - 104.10
     - 103.98
     - 0.12
     - 1.001
   * - LINE
     - 22.08
     - 23.04
     - 0.96
     - 1.043
   * - MID
     - 26.88
     - 29.22
     - 2.34
     - 1.087
   * - OUT
     - 53.46
     - 57.06
     - 3.60
     - 1.067
   * - PICK
     - 123.36
     - 122.64
     - 0.72
     - 1.006
   * - PTMID
     - 29.22
     - 30.72
     - 1.50
     - 1.051
   * - PTOUT
     - 57.30
     - 59.10
     - 1.80
     - 1.031
   * - PTSEL
     - 76.56
     - 74.88
     - 1.68
     - 1.022
   * - SEL
     - 27.42
     - 35.10
     - 7.68
     - 1.280

The worst pair is SEL, whose two nets differ by 7.68 µm, and it also has
the largest ratio, 1.280. Both run from the latch stage's follower pair to
choose, SEL over 27.42 µm and SEL_N over 35.10 µm. CLK follows with
6.60 µm. The driver's outputs LINE and LINE_N differ by 0.96 µm. The
report's own tests are in block/test_lengths.tcl.

The divider benches load each stage's nets with the wire of the longer net
of each pair, at the 0.183 fF/µm that the flow's RC table
(platforms/ihp-sg13g2/setRC.tcl) gives Metal3, rounded up to a whole fF.
This is an estimate from the routed length, not an extraction of the
block. The loads are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Bench
     - Master's outputs
     - Slave's outputs
     - Follower pair's outputs
   * - latch_toggle, latch_toggle_efclock
     - 6 fF (MID, 29.22 µm)
     - 11 fF (OUT, 57.06 µm)
     - 7 fF (SEL, 35.10 µm)
   * - ptlatch_toggle
     - 6 fF (PTMID, 30.72 µm)
     - 11 fF (PTOUT, 59.10 µm)
     - 15 fF (PTSEL, 76.56 µm)


8 Sign-off
==========

signoff's routed check reads the database and the GDS. It counted 82
instances and passed all twelve of its items in 11 s. It found both latch
cells, both muxes, the follower pair cell, the driver and all four fill cells in
use as now drawn, no violation in the kit's KLayout deck, and a layout that
matches the block's netlist over the cells' schematics and the kit's buffer
(121 devices). The LVS reference of sutrak_mux4_1 is its schematic
xschem/sutrak_mux4_1.sch, three sutrak_mux2_1 sections. That cell has a
``[[cell]]`` entry in signoff/sutrak.toml for this reason. The block's timing, antennas and density are not checked
there, and neither are the voltages across the driver's output pair, which
depend on the off-block termination.
