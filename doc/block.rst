==================
sutrak demo block
==================

The demo block is the routed block that signoff's routed check judges. It
holds two divide-by-2 stages, one of two sutrak_latch_1 cells and one of two
sutrak_ptlatch_1 cells, a sutrak_mux2_1 that selects between their
outputs, a sutrak_mux4_1 that selects among their outputs and complements,
two sutrak_efpair_1 cells that shift the selects to B level, and a
sutrak_ocdrv_1 that drives the 2:1 mux output off the block on open
collectors. The driver's enable comes from the kit's CMOS buffer
sg13g2_buf_1. Three rows of the sutrak_cml site and one row of the kit's
CoreSite share one core.
OpenROAD places and routes block/demo.v with block/flow.tcl, KLayout writes
its GDS from the DEF, the cells' own GDS and the kit's standard-cell GDS
with block/def2gds.py, and block/lengths.tcl reports the routed length of
every differential pair.

The figures below come from one run on commit ce7de76, in a separate
clone and held to four of the machine's eight cores by ``taskset -c 0-3``.
``make -j4 all`` built every cell and schematic, ``make block`` placed and
routed the block with the default 4 threads, and
``signoff run signoff/sutrak.toml --only routed`` then passed the routed
check. Other jobs kept the machine busy during the run, so the times in
Section 6 are those of a loaded machine. The target writes
build/block/demo.odb, demo.def, demo.gds and lengths.txt. Runs of
``make block`` with BLOCK_THREADS set to 1, 2 and 3 on the same commit and
cores wrote the same DEF byte for byte. ``.ci/run`` has not been run on
this netlist.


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

The 2:1 mux, pick, takes OUT on its A inputs and PTOUT on its B inputs, so
its output PICK follows the PT stage while SELA is high. SELA and SELA_N
are A-level block inputs, and the follower pair, shift, turns them into the
B-level SEL and SEL_N that the mux's select pair needs.

The 4:1 mux, choose, takes both stages' outputs, each once as it is and
once with its pair swapped. SEL drives its S0 pair, which picks the
complement, and PTSEL drives its S1 pair, which picks the PT stage. Its
output CHOICE is given by the selects as listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - PTSELA
     - SELA
     - Input
     - CHOICE
   * - 0
     - 0
     - A = OUT, A_N = OUT_N
     - OUT
   * - 0
     - 1
     - B = OUT_N, B_N = OUT
     - OUT_N
   * - 1
     - 0
     - C = PTOUT, C_N = PTOUT_N
     - PTOUT
   * - 1
     - 1
     - D = PTOUT_N, D_N = PTOUT
     - PTOUT_N

PTSELA and PTSELA_N are A-level block inputs like SELA, and a second
follower pair, ptshift, shifts them to the B-level PTSEL and PTSEL_N. A
B-level input pair would have saved the 37 sites and the current of
that follower pair, but the block's two selects would then need different
levels. With both at A level, the two selects are driven alike, from any
A-level output such as a latch's Q.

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
     - y = 41.58 and 40.74
   * - SELA, SELA_N
     - input
     - Metal3
     - left
     - y = 39.90 and 39.06
   * - PTSELA, PTSELA_N
     - input
     - Metal3
     - left
     - y = 38.22 and 37.38
   * - EN_IN
     - input
     - Metal2
     - bottom
     - x = 58.80
   * - OUT, OUT_N
     - output
     - Metal3
     - right
     - y = 36.54 and 37.38
   * - PTOUT, PTOUT_N
     - output
     - Metal3
     - right
     - y = 33.18 and 34.02
   * - PICK, PICK_N
     - output
     - Metal3
     - right
     - y = 43.26 and 44.10
   * - CHOICE, CHOICE_N
     - output
     - Metal3
     - right
     - y = 46.62 and 47.46
   * - LINE, LINE_N
     - output, open collector
     - Metal3
     - right
     - y = 51.66 and 52.50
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
3.78 µm is no multiple of 26.46 µm. Global placement takes its site height
from the first row in the database, so the sutrak rows are made before the
kit row. With the kit row first, every sutrak cell counts as a macro of more
than six rows, and global placement left all of them stacked in the middle
of the core.

The four latches take 220 sites, the 2:1 mux 39, the 4:1 mux 117, the two
follower pairs 74 and the driver 53, which leaves 247 of the 750 sutrak
sites to fill cells.

The row width and count were chosen in trials at earlier commits, when
each latch was 67 sites wide, and none of them has been repeated with the
55-site latches. In the two-row block, detailed placement failed at 160
sites a row before the driver was added, and at 240 sites with it. Both
times it could not fit the last latch beside those that global placement
had left in the middle. The 240-site floorplan failed for the committed
driver LEF and passed for a copy of the same file at another path, so the placement
depends on more than the netlist and the floorplan, and the 250-site rows
were chosen to keep some margin.

The 4:1 mux's 117 sites were placed by adding a row rather than by
widening the two rows. At commit 80d764d of a working branch, two rows of
300 sites (92 % full with the 67-site latches) failed detailed placement
on slave and ptslave. With two rows of 350 sites (79 %) that commit placed
and routed with 2247 µm of signal wire, against 2059 µm for its three rows
of 250, whose core of 120.00 × 83.16 µm is also closer to square than the
168.00 × 56.70 µm of two such rows. Only the two row values were changed
in these trials.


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

Global and detailed placement put the 2:1 mux, master and ptslave in row 0
(149 sites), ptshift, ptmaster and the 4:1 mux in row 1 (209 sites), and
shift, slave and the driver in row 2 (145 sites). The buffer sits just
right of the middle of the kit row.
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
     - master at x = 62.40 in row 0, slave at x = 62.40 in row 2
   * - sutrak_ptlatch_1
     - 2
     - ptslave at x = 88.80 in row 0, ptmaster at x = 23.04 in row 1
   * - sutrak_mux2_1
     - 1
     - pick at x = 43.68 in row 0
   * - sutrak_mux4_1
     - 1
     - choose at x = 49.44 in row 1
   * - sutrak_efpair_1
     - 2
     - ptshift at x = 5.28 in row 1, shift at x = 44.64 in row 2
   * - sutrak_ocdrv_1
     - 1
     - drive at x = 88.80 in row 2
   * - sg13g2_buf_1
     - 1
     - enable at x = 63.36 in the kit row
   * - sutrak_fill_8
     - 28
     - all three sutrak rows
   * - sutrak_fill_4
     - 3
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
     - 80
     -

The driver sits in row 2, at the top of the core, so EN climbs past both
lower rows and runs 98.40 µm from the buffer, as measured by
lengths::routed of block/lengths.tcl on the same database. EN is a static
enable, so its length is not constrained.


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
     - 702 µm
   * - Wire length, Metal3
     - 1323 µm
   * - Wire length, Metal4
     - 267 µm
   * - Wire length, Metal5
     - 44 µm
   * - Wire length, Metal1
     - 0 µm
   * - Total wire length
     - 2337 µm
   * - Vias
     - 157, of which 2 Via1, 123 Via2, 28 Via3 and 4 Via4
   * - Violations after detailed routing
     - 0
   * - Global routing time
     - 0.1 s
   * - Detailed routing time
     - 12.0 s
   * - Whole ``make block``, wall time
     - 15.9 s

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
     - 72.54
     - 54.06
     - 18.48
     - 1.342
   * - CLK
     - 158.82
     - 174.48
     - 15.66
     - 1.099
   * - LINE
     - 44.34
     - 44.46
     - 0.12
     - 1.003
   * - MID
     - 68.04
     - 66.66
     - 1.38
     - 1.021
   * - OUT
     - 162.78
     - 155.22
     - 7.56
     - 1.049
   * - PICK
     - 118.62
     - 117.30
     - 1.32
     - 1.011
   * - PTMID
     - 85.38
     - 87.30
     - 1.92
     - 1.022
   * - PTOUT
     - 164.40
     - 168.66
     - 4.26
     - 1.026
   * - PTSEL
     - 70.38
     - 63.48
     - 6.90
     - 1.109
   * - PTSELA
     - 25.44
     - 26.28
     - 0.84
     - 1.033
   * - SEL
     - 67.68
     - 60.96
     - 6.72
     - 1.110
   * - SELA
     - 84.84
     - 86.64
     - 1.80
     - 1.021

The worst pair is CHOICE, whose two nets differ by 18.48 µm, and it also
has the largest ratio, 1.342. CHOICE runs only from choose in row 1 to its
pin on the right edge. Its wire climbs on Metal2 to y = 52.92 µm and comes
back down to the pin at y = 46.62 µm, which is 12.60 µm of vertical wire
more than the direct path, while CHOICE_N runs straight up to its pin at
y = 47.46 µm. CLK, which reaches all four latches across the three rows,
follows with 15.66 µm. The driver's outputs LINE and LINE_N differ by
0.12 µm. The report's own tests are in block/test_lengths.tcl.


8 Sign-off
==========

signoff's routed check reads the database and the GDS. It counted 80
instances and passed all twelve of its items in 10 s. It found both latch
cells, both muxes, the follower pair cell, the driver and all four fill cells in
use as now drawn, no violation in the kit's KLayout deck, and a layout that
matches the block's netlist over the cells' schematics and the kit's buffer
(121 devices). The LVS reference of sutrak_mux4_1 is its schematic
xschem/sutrak_mux4_1.sch, three sutrak_mux2_1 sections. That cell has a
``[[cell]]`` entry in signoff/sutrak.toml for this reason, ahead of its
characterisation. The block's timing, antennas and density are not checked
there, and neither are the voltages across the driver's output pair, which
depend on the off-block termination.
