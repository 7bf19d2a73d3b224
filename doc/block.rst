==================
sutrak demo block
==================

The demo block is the routed block that signoff's routed check judges. It
holds two divide-by-2 stages, one of two sutrak_latch_1 cells and one of two
sutrak_ptlatch_1 cells, a sutrak_mux2_1 that selects between their
outputs, and a sutrak_efpair_1 that shifts the select to B level, in two
rows of the sutrak_cml site. OpenROAD places
and routes block/demo.v with block/flow.tcl, KLayout writes its GDS from the
DEF and the cells' own GDS with block/def2gds.py, and block/lengths.tcl
reports the routed length of every differential pair.

The figures below come from the run of ``.ci/run`` on a clean clone of
commit f81b8e3, whose ``make check`` builds the block with the default 4
threads and then runs ``signoff run signoff/sutrak.toml``. The target writes
build/block/demo.odb, demo.def, demo.gds and lengths.txt. A run of
``make block BLOCK_THREADS=2`` on the same flow and netlist wrote the same
DEF. Runs with 1 and 8 threads were not made for this netlist.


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

The mux, pick, takes OUT on its A inputs and PTOUT on its B inputs, so its
output PICK follows the PT stage while SELA is high. SELA and SELA_N are
A-level block inputs, and the follower pair, shift, turns them into the
B-level SEL and SEL_N that the mux's select pair needs.

VBIAS is a block pin until sutrak_bias_1 exists. Fill cells are not in the
netlist, because filler_placement adds them.


2 Ports
=======

The block's pins are given in the table below. Coordinates are in µm from
the lower-left corner of the core. The supply and bias pins are the ends of
their Metal4 straps at the upper and lower die edges.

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
     - y = 26.46 and 25.62
   * - SELA, SELA_N
     - input
     - Metal3
     - left
     - y = 23.10 and 22.26
   * - OUT, OUT_N
     - output
     - Metal3
     - right
     - y = 26.46 and 27.30
   * - PTOUT, PTOUT_N
     - output
     - Metal3
     - right
     - y = 19.74 and 20.58
   * - PICK, PICK_N
     - output
     - Metal3
     - right
     - y = 29.82 and 30.66
   * - VCC
     - inout
     - Metal4
     - top, bottom
     - straps at x = 2.88, 31.68, 60.48 and 89.28
   * - VEE
     - inout
     - Metal4
     - top, bottom
     - straps at x = 5.28, 34.08, 62.88 and 91.68
   * - VBIAS
     - inout
     - Metal4
     - top, bottom
     - straps at x = 8.64, 37.44, 66.24 and 95.04


3 Floorplan
===========

The core holds two rows of 200 sites. The second row is flipped, so both
rows share the VCC rail at y = 26.46 µm. The floorplan figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Item
     - Value
     - Note
   * - Die
     - 105.60 × 61.32 µm
     - 6475.4 µm²
   * - Core
     - 96.00 × 52.92 µm
     - 5080.3 µm², at the origin
   * - Margin
     - 4.80 µm left and right, 4.20 µm top and bottom
     - room for pins and strap ends
   * - Rows
     - 2 of 200 sites
     - R0 at y = 0, MX at y = 26.46
   * - Cell area
     - 4369.1 µm²
     - 86 % of the core
   * - Routing tracks
     - x pitch 0.48 µm, y pitch 0.42 µm
     - Metal1 to Metal5, x offset 0.24 µm

Note that the kit's technology LEF puts the Metal2 grid at offset 0, while
every cell pin sits at a site centre. The tracks are therefore offset by half
a pitch, which puts every pin on a track. initialize_floorplan snaps the core
to whole sites from the origin, so the core starts at the origin and the die
is grown by the margins afterwards.

The four latches take 268 sites, two in each row, the mux 39 and the
follower pair 37, which leaves 56 of the 400 sites to fill cells. Detailed placement of the four
latches alone failed at 160 sites a row, because it could not fit the second
pair of latches beside those that global placement had left in the middle.


4 Supplies and bias
===================

pdngen draws the supply and bias grid listed below. Every row's Metal3 VBIAS
track is joined to all four VBIAS straps by Via3 cuts, and the VCC and VEE
rails reach their straps through Via1 to Via3 stacks.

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
     - followpins on every rail
   * - VBIAS
     - Metal3
     - 0.20 µm
     - over each row's track, 2.35 µm from the row's VEE edge
   * - VCC, VEE
     - Metal4
     - 1.20 µm
     - four straps each, pitch 28.80 µm
   * - VBIAS
     - Metal4
     - 0.80 µm
     - four straps, pitch 28.80 µm


5 Placement
===========

Global and detailed placement put a sutrak_ptlatch_1 and a sutrak_latch_1
side by side in each row, where the two abut, the mux beside them in row 0
and the follower pair above the mux in row 1. The two latches of each stage
are stacked within one site of each other, one in each row. filler_placement closes every
gap with sutrak_fill cells, so the rails, the tap row and the VBIAS track
run the full width of both rows. The instances are counted by cell below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cell
     - Count
     - Placed
   * - sutrak_ptlatch_1
     - 2
     - ptslave at x = 9.12 in row 0, ptmaster at x = 9.60 in row 1
   * - sutrak_latch_1
     - 2
     - master at x = 41.28 in row 0, slave at x = 41.76 in row 1
   * - sutrak_mux2_1
     - 1
     - pick at x = 73.44 in row 0
   * - sutrak_efpair_1
     - 1
     - shift at x = 73.92 in row 1
   * - sutrak_fill_8
     - 6
     - both rows
   * - sutrak_fill_4
     - 1
     -
   * - sutrak_fill_2
     - 1
     -
   * - sutrak_fill_1
     - 2
     -
   * - Total
     - 16
     -


6 Routing
=========

Signals are routed on Metal2 to Metal5, and the TopMetal layers are left
alone. Detailed routing runs with seed 1 and at most 64 iterations, and the
flow stops unless it ends with no violation and every net routed.

The flow reads the committed cell LEF. A signal pin there holds only its
Metal2 shapes, and the rest of the cell's wiring is an obstruction, so pin
access lands on Metal2. The DEF names the same cells, whose GDS is taken
whole from build/gds/.

The routing result is given below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Signal nets
     - 16
   * - Wire length, Metal2
     - 324 µm
   * - Wire length, Metal3
     - 644 µm
   * - Wire length, Metal4
     - 104 µm
   * - Wire length, Metal1 and Metal5
     - 0 µm
   * - Total wire length
     - 1072 µm
   * - Vias
     - 71, of which 59 Via2 and 12 Via3
   * - Violations after detailed routing
     - 0
   * - Global routing time
     - 0.1 s
   * - Detailed routing time
     - 4.0 s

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
   * - CLK
     - 129.24
     - 122.82
     - 6.42
     - 1.052
   * - MID
     - 21.60
     - 34.74
     - 13.14
     - 1.608
   * - OUT
     - 74.04
     - 90.60
     - 16.56
     - 1.224
   * - PICK
     - 28.14
     - 31.86
     - 3.72
     - 1.132
   * - PTMID
     - 33.78
     - 20.64
     - 13.14
     - 1.637
   * - PTOUT
     - 99.36
     - 114.12
     - 14.76
     - 1.149
   * - SEL
     - 33.48
     - 27.18
     - 6.30
     - 1.232
   * - SELA
     - 104.46
     - 106.68
     - 2.22
     - 1.021

The worst pair is OUT, whose two nets differ by 16.56 µm. PTMID has the
largest ratio, 1.637. OUT and PTOUT run to the mux as well as to their own
latches and the block's pins. The report's own tests are in block/test_lengths.tcl.


8 Sign-off
==========

signoff's routed check reads the database and the GDS. It counted 16
instances and passed all ten of its items in 6.8 s. It found both latch
cells, the mux, the follower pair and all four fill cells in use as now
drawn, no violation in the kit's KLayout deck, and a layout that matches the
block's netlist over the cells' schematics (67 devices). The block's timing,
antennas and density are not checked there. The check is part of the whole
run, whose verdict is SIGNOFF OPEN on the arcs and spec items of the
pending list.
