==================
sutrak demo block
==================

The demo block is the routed block that signoff's routed check judges. It
holds two divide-by-2 stages, one of two sutrak_latch_1 cells and one of two
sutrak_ptlatch_1 cells, in two rows of the sutrak_cml site. OpenROAD places
and routes block/demo.v with block/flow.tcl, KLayout writes its GDS from the
DEF and the cells' own GDS with block/def2gds.py, and block/lengths.tcl
reports the routed length of every differential pair.

The figures below come from ``make block``,
which writes build/block/demo.odb, demo.def, demo.gds and lengths.txt, and
from ``signoff run signoff/sutrak.toml --only routed`` on that build. The run
used the default of 4 threads on an 8-core machine. The DEF is the same with
1, 4 and 8 threads.


1 Circuit
=========

Each stage is a master and a slave latch. The master takes its data from the
slave's complementary outputs, and the slave is clocked by the swapped clock
pair, so each stage divides CLK by two. Both stages share one clock pair and
VBIAS. The instances are listed below.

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
   * - OUT, OUT_N
     - output
     - Metal3
     - right
     - y = 26.46 and 27.30
   * - PTOUT, PTOUT_N
     - output
     - Metal3
     - right
     - y = 28.14 and 28.98
   * - VCC
     - inout
     - Metal4
     - top, bottom
     - straps at x = 2.88 and 31.68
   * - VEE
     - inout
     - Metal4
     - top, bottom
     - straps at x = 5.28 and 34.08
   * - VBIAS
     - inout
     - Metal4
     - top, bottom
     - straps at x = 8.64 and 37.44


3 Floorplan
===========

The core holds two rows of 120 sites. The second row is flipped, so both
rows share the VCC rail at y = 26.46 µm. The floorplan figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Item
     - Value
     - Note
   * - Die
     - 67.20 × 61.32 µm
     - 4120.7 µm²
   * - Core
     - 57.60 × 52.92 µm
     - 3048.2 µm², at the origin
   * - Margin
     - 4.80 µm left and right, 4.20 µm top and bottom
     - room for pins and strap ends
   * - Rows
     - 2 of 120 sites
     - R0 at y = 0, MX at y = 26.46
   * - Cell area
     - 1981.3 µm²
     - 65 % of the core
   * - Routing tracks
     - x pitch 0.48 µm, y pitch 0.42 µm
     - Metal1 to Metal5, x offset 0.24 µm

Note that the kit's technology LEF puts the Metal2 grid at offset 0, while
every cell pin sits at a site centre. The tracks are therefore offset by half
a pitch, which puts every pin on a track. initialize_floorplan snaps the core
to whole sites from the origin, so the core starts at the origin and the die
is grown by the margins afterwards.

Two latches take 78 of a row's 120 sites. Detailed placement failed on a
96-site row, where it could not fit a second latch beside one that global
placement had left in the middle.


4 Supplies and bias
===================

pdngen draws the supply and bias grid listed below. Every row's Metal3 VBIAS
track is joined to both VBIAS straps by Via3 cuts, and the VCC and VEE rails
reach their straps through Via1 to Via3 stacks.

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
     - two straps each, pitch 28.80 µm
   * - VBIAS
     - Metal4
     - 0.80 µm
     - two straps, pitch 28.80 µm


5 Placement
===========

Global and detailed placement put one stage in each row, and
filler_placement closes every gap with sutrak_fill cells, so the rails, the
tap row and the VBIAS track run the full width of both rows. The instances
are counted by cell below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Cell
     - Count
     - Placed
   * - sutrak_latch_1
     - 2
     - row 0, x = 6.24 and 24.96
   * - sutrak_ptlatch_1
     - 2
     - row 1, x = 6.24 and 24.96
   * - sutrak_fill_8
     - 8
     - both rows
   * - sutrak_fill_4
     - 4
     - both rows
   * - sutrak_fill_1
     - 4
     - both rows
   * - Total
     - 20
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
     - 10
   * - Wire length, Metal2
     - 144 µm
   * - Wire length, Metal3
     - 426 µm
   * - Wire length, Metal1, Metal4 and Metal5
     - 0 µm
   * - Total wire length
     - 571 µm
   * - Vias
     - 56, all Via2
   * - Violations after detailed routing
     - 0
   * - Global routing time
     - 0.1 s
   * - Detailed routing time
     - 1.2 to 1.9 s over five runs
   * - ``make block`` from the cell views
     - 4.6 s wall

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
     - 118.56
     - 117.84
     - 0.72
     - 1.006
   * - MID
     - 23.04
     - 21.12
     - 1.92
     - 1.091
   * - OUT
     - 60.12
     - 61.92
     - 1.80
     - 1.030
   * - PTMID
     - 21.12
     - 23.04
     - 1.92
     - 1.091
   * - PTOUT
     - 65.22
     - 59.52
     - 5.70
     - 1.096

The worst pair is PTOUT, whose two nets differ by 5.70 µm. The report's own
tests are in block/test_lengths.tcl.


8 Sign-off
==========

signoff's routed check reads the database and the GDS. It found both row
cells and the fill cells in the block as now drawn, no violation in the
kit's KLayout deck, and a layout that matches the block's netlist over the
cells' schematics (48 devices). The block's timing, antennas and density are
not checked there.
