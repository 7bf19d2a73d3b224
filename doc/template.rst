===============
sutrak template
===============

Every sutrak cell is drawn on one fixed-pitch differential template, whose
rules are set out in the sutrak architecture, Section 4. This datasheet gives
the template's numbers as the current build draws them. They are fixed with
the first release and do not change after it.

Coordinates are in µm from the lower-left corner of the cell's abutment box.
The layout figures come from ``make`` at the commit that last changed this document,
which writes the cell views (build/mag/NAME.mag and build/lef/NAME.lef) and
the site LEF. Where a figure is measured on GDS or reported by sign-off, it
comes from ``signoff run signoff/sutrak.toml`` on that build.


1 Site
======

The site below is written by ``make`` into build/lef/sutrak_cml.lef, which
is committed as lef/sutrak_cml.lef. The rule reader takes its width and row height from the kit's LEF files, and
the row count is the library value ``rows`` in cells/library.tcl.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Item
     - Value
     - Origin
   * - Site name
     - sutrak_cml
     - library value ``site``
   * - Width
     - 0.48 µm
     - Metal2 pitch in the kit's technology LEF
   * - Row height
     - 3.78 µm
     - CoreSite height in the kit's standard-cell LEF
   * - Rows, k
     - 7
     - library value ``rows``
   * - Height, H = k × 3.78 µm
     - 26.46 µm
     - site LEF, and the SIZE of every cell LEF
   * - Class and symmetry
     - CORE, Y
     - site LEF (cells are CORE with symmetry X Y)

The height is set by the latch. Its tail, hold and track rows of npn13G2 are
stacked on the axis, and the load resistors sit above the track row
(Section 3). In the GDS written by sign-off, the load resistors reach 21.72 µm
in sutrak_latch_1 and 23.75 µm in sutrak_ptlatch_1, whose R_L1 and R_L2 are
stacked, below the VCC rail's lower edge at 26.24 µm. One row less would put
the VCC rail across the pretracking latch's upper load, so k = 7.


2 Rails, tap row and bias track
===============================

The horizontal items below are read from the cell .mag that ``make`` writes,
and both latches draw them identically. All but the tap contact area run the
full cell width.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 40

   * - Item
     - Layer
     - Bottom
     - Top
     - Set by
   * - VEE rail
     - Metal1
     - -0.22
     - 0.22
     - width of the kit's VSS rail (0.44 µm), centred on the lower edge
   * - VCC rail
     - Metal1
     - 26.24
     - 26.68
     - same width, centred on the upper edge
   * - Tap row
     - Activ (ptap)
     - -0.15
     - 0.15
     - half height Cnt_a/2 + Cnt_c (0.15 µm)
   * - Tap contacts
     - Cont
     - -0.08
     - 0.08
     - one 0.16 µm cut (Cnt_a) centred in every site
   * - VBIAS track
     - Metal3
     - 2.25
     - 2.45
     - width Mn_a (0.20 µm), centred at 2.35 µm

The tap row sits under VEE and ties the substrate in every cell, so no tap
cell is needed. Its cuts sit at the site centres, so the cuts of two cells
that share a VEE rail in flipped rows coincide whatever their widths. A cell
whose tap pSD alone would miss the pSD area rule (pSD.k) has no tap row,
which today is sutrak_fill_1 only. Where a cell is too narrow for the Metal3
area rule (Mn_d), its piece of the VBIAS track is made taller, which gives
sutrak_fill_1 a track from 2.20 to 2.50 µm.

The VBIAS track is centred at the height of the tail device's base contact,
which reaches it through a Via1 and Via2 stack on the axis. Its LEF pin is a
power pin, and the track joins its neighbour by abutment.


3 Device rows and axis
======================

Each latch is one section, wide enough for its widest device row and rounded
up to an odd number of sites, so the axis lies in the middle of the centre
site, as the section property of the .mag records. The two latches draw the
same rows. The clock device on CLK_N has two emitters in sutrak_latch_1,
which is 51 sites (24.48 µm) wide with the axis at x = 12.24 µm, and three
in sutrak_ptlatch_1, which is 55 sites (26.40 µm) wide with the axis at
x = 13.20 µm. Apart from that the latches differ only in their loads.

Every device role of a latch has its own emitter count, the description's
nx key (tracking pair, latching pair, each clock device and tail). A wider npn13G2
only grows sideways, by 1.85 µm an emitter, so the rows and the height stay
as they are at one emitter. In each row the pair sits one substrate ring
beside the clock device, sharing the tie strip with it, so the pair's
distance from the axis follows the clock device and its own emitter count.
A KLayout comparison of the kit's npn13G2 PCell GDS with its mirror image
found no difference for 1 to 6 emitters, so an on-axis device with an even
count stays one device instead of two mirrored halves. symcheck checks that
every on-axis device is its own image. The placements below are read from the GDS that ``make`` writes.
x is the centre of each device.

.. list-table::
   :header-rows: 1
   :widths: 12 12 38 38

   * - Row
     - Device origin y
     - On the axis (x = a)
     - Beside the axis
   * - Tail
     - 3.49
     - tail source, 1 emitter, base on VBIAS
     - none
   * - Hold
     - 9.70
     - clock device on CLK_N, 2 emitters (sutrak_latch_1) or 3 (sutrak_ptlatch_1)
     - latching pair, 2 emitters, at x = 4.59 and 19.89 (sutrak_latch_1) or 4.625 and 21.775 (sutrak_ptlatch_1)
   * - Track
     - 15.91
     - clock device on CLK, 1 emitter
     - tracking pair, 1 emitter, at x = a - 5.80 and a + 5.80
   * - Loads
     - 20.18 (and 22.21 for R_L1 of sutrak_ptlatch_1)
     - none
     - load resistors above each output

The tail's emitter resistor halves sit below the tail row at y = 0.82, under
the latching pair.

The mux (sutrak_mux2_1) is drawn on the same stack. Its A pair takes the
tracking pair's place, its B pair the latching pair's, and its select pair
the clock pair's, so S_N's device feeds the A pair and S's device the B
pair. The description's nx key names the roles data (both pairs), select
and tail. Every device has one emitter, so the mux is 39 sites (18.72 µm)
wide with its axis at x = 9.36 µm, and its rows lie at the latches' heights.
The pairs sit at x = 3.56 and 15.16 µm.

The emitter-follower pair (sutrak_efpair_1) has nothing on its axis but the
rails. Each side is one column of devices, drawn from that side's own ef_nx
and ef_sink entries, with every npn13G2 of the column centred 3.255 µm from
the axis so that its ring stays one Activ space clear of its image. The
current sink sits on the first row (y = 3.49 µm) with its base on the VBIAS
track, its series collector resistor above it at y = 7.76 µm, and the
follower on top at y = 12.94 µm with its collector wired straight up to VCC.
The sink's emitter resistor lies beside it, 7.59 µm from the axis. A pull-down
sink ("resistor") takes the series resistor's place and has no sink device.
The cell is 37 sites (17.76 µm) wide with its axis at x = 8.88 µm.

The open-collector driver (sutrak_ocdrv_1) keeps its tail, its diode and its
enable resistor on the axis and lays its foot switch in two mirrored halves
along the bottom. Each half is one sg13_lv_nmos from Magic's generator, 22
fingers of 4 µm with the gate contacts on top, placed at y = 0.79 µm between
the tap row and the tail, with every source strip run straight down to VEE
and the drains joined by one Metal2 bar that crosses the axis. The enable
resistor sits between the halves at y = 0.82 µm, so that its top head lies
level with the gate contacts and one Metal1 bar joins them. The tail is
placed at y = 8.96 µm, clear of the switch, and reaches the VBIAS track
through a Metal3 stub on the axis. Its emitter resistor halves lie beside it
at y = 5.83 µm, 5.28 µm from the axis, between its emitter and the drain
bar. The diode (y = 15.17 µm) has its base and collector joined on each side
by a Metal2 bridge, which also takes the output pair's emitters, and the
pair sits beside it at 6.725 µm from the axis. A Metal1 bridge in the same
place made Magic's SPICE writer hang in signoff's extraction, so the bridge
is on Metal2. The cell is 53 sites (25.44 µm) wide with its axis at
x = 12.72 µm.

The first device row is the tail row. Its substrate ring starts at
y = 0.36 µm, one Activ space above the tap row, and the rings of all seven
npn13G2 merge into one Activ region up to 19.49 µm (measured on the GDS
written by sign-off).

Template tracks run through the centre of every site, so the axis is a track
and the others are counted from it. Note that the kit's technology LEF gives
Metal2 an offset of 0.0. In a row whose origin lies on that track grid, the
axis and every pin therefore fall half a pitch between the router's Metal2
tracks, so the routed block needs its Metal2 tracks offset by half a pitch
from the row origin.


4 Pins
======

The port rectangles below are the pin labels of the .mag that ``make``
writes. They are the same in both latches about the axis. x is given from
the axis a, 12.24 µm in sutrak_latch_1 and 13.20 µm in sutrak_ptlatch_1, and
W is the cell width, 24.48 and 26.40 µm. Every Metal2 pin is 0.20 µm
wide.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 22 10 10 18

   * - Pin
     - Layer
     - Track
     - x
     - Bottom
     - Top
     - Direction
   * - VEE
     - Metal1
     - rail
     - 0 to W
     - -0.22
     - 0.22
     - inout, ground
   * - VCC
     - Metal1
     - rail
     - 0 to W
     - 26.24
     - 26.68
     - inout, power
   * - VBIAS
     - Metal3
     - bias track
     - 0 to W
     - 2.25
     - 2.45
     - inout, power
   * - CLK_N
     - Metal2
     - axis
     - a - 0.10 to a + 0.10
     - 7.23
     - 8.56
     - input
   * - CLK
     - Metal2
     - axis
     - a - 0.10 to a + 0.10
     - 10.68
     - 14.77
     - input
   * - D
     - Metal2
     - axis - 1
     - a - 0.58 to a - 0.38
     - 11.85
     - 13.95
     - input
   * - D_N
     - Metal2
     - axis + 1
     - a + 0.38 to a + 0.58
     - 11.85
     - 13.95
     - input
   * - Q_N
     - Metal2
     - axis - 1
     - a - 0.58 to a - 0.38
     - 16.89
     - 18.82
     - output
   * - Q
     - Metal2
     - axis + 1
     - a + 0.38 to a + 0.58
     - 16.89
     - 18.82
     - output

D and D_N map to each other under the latch's mirror map, as do Q and Q_N,
and each pair sits on the two tracks beside the axis. CLK and CLK_N each map
to themselves and are stacked on the axis track. They run between the
on-axis devices, because an on-axis device's Metal2 emitter pad blocks the
axis track and both neighbours at its height. CLK_N runs from just above the
crossing box to the hold row's clock device, and CLK from above that device
to the track row's clock device. CLK_N's stripe is the shorter by 2.76 µm, so
a Metal2 bar 2.96 µm long and 0.20 µm wide (a - 1.48 to a + 1.48, centred
at y = 7.895 µm) crosses it, and the two pins carry equal wire and equal cuts.
The bar is part of the CLK_N pin in the LEF.

The mux's pins are listed below in the same way, with a = 9.36 µm and
W = 18.72 µm. Its rails and bias track are those of the latches.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 22 10 10 18

   * - Pin
     - Layer
     - Track
     - x
     - Bottom
     - Top
     - Direction
   * - S
     - Metal2
     - axis
     - a - 0.10 to a + 0.10
     - 4.47
     - 8.46
     - input
   * - S_N
     - Metal2
     - axis
     - a - 0.10 to a + 0.10
     - 10.68
     - 14.67
     - input
   * - B
     - Metal2
     - axis - 1
     - a - 0.58 to a - 0.38
     - 4.47
     - 6.54
     - input
   * - B_N
     - Metal2
     - axis + 1
     - a + 0.38 to a + 0.58
     - 4.47
     - 6.54
     - input
   * - A
     - Metal2
     - axis - 1
     - a - 0.58 to a - 0.38
     - 11.64
     - 13.95
     - input
   * - A_N
     - Metal2
     - axis + 1
     - a + 0.38 to a + 0.58
     - 11.64
     - 13.95
     - input
   * - Y_N
     - Metal2
     - axis - 1
     - a - 0.58 to a - 0.38
     - 17.96
     - 18.82
     - output
   * - Y
     - Metal2
     - axis + 1
     - a + 0.38 to a + 0.58
     - 17.96
     - 18.82
     - output

A, B and Y each map to their complement, and S and S_N each to itself. The
B pair's bases are fed from B and B_N in the gap above the tail, where the
latch has its crossing box, so no net of the mux crosses the axis and the
mux has no crossing box. S starts just above the tail's Metal2 emitter pad,
at the height that makes its stripe as long as S_N's (3.99 µm each), so the
select pins need no bar.

The pins of sutrak_efpair_1 are listed below, with a = 8.88 µm. A and A_N
map to each other, as do Y and Y_N, so each pair sits on the two tracks
beside the axis, the input under the follower's base and the output above
its emitter.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 22 10 10 18

   * - Pin
     - Layer
     - Track
     - x
     - Bottom
     - Top
     - Direction
   * - A
     - Metal2
     - axis - 1
     - a - 0.58 to a - 0.38
     - 10.64
     - 11.80
     - input
   * - A_N
     - Metal2
     - axis + 1
     - a + 0.38 to a + 0.58
     - 10.64
     - 11.80
     - input
   * - Y
     - Metal2
     - axis - 1
     - a - 0.58 to a - 0.38
     - 13.61
     - 16.72
     - output
   * - Y_N
     - Metal2
     - axis + 1
     - a + 0.38 to a + 0.58
     - 13.61
     - 16.72
     - output


The pins of sutrak_ocdrv_1 are listed below, with a = 12.72 µm. A and A_N
map to each other, as do Y and Y_N, so each pair sits on the two tracks
beside the axis, the inputs under the pair's bases and the outputs above
its collectors. The left pair device takes A and pulls Y_N down, so Y_N's
stripe is on the left. EN maps to itself and lies on the axis, on the
enable resistor's bottom head.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 22 10 10 18

   * - Pin
     - Layer
     - Track
     - x
     - Bottom
     - Top
     - Direction
   * - A
     - Metal2
     - axis - 1
     - a - 0.58 to a - 0.38
     - 10.515
     - 13.625
     - input
   * - A_N
     - Metal2
     - axis + 1
     - a + 0.38 to a + 0.58
     - 10.515
     - 13.625
     - input
   * - EN
     - Metal2
     - axis
     - a - 0.10 to a + 0.10
     - 0.865
     - 4.485
     - input
   * - Y_N
     - Metal2
     - axis - 1
     - a - 0.58 to a - 0.38
     - 16.945
     - 20.155
     - output
   * - Y
     - Metal2
     - axis + 1
     - a + 0.38 to a + 0.58
     - 16.945
     - 20.155
     - output


5 Edges and crossing box
========================

No wire ends on a cell side except the VEE and VCC rails and the VBIAS track.
In the LEF written by ``make``, the nearest other Metal1 or Metal2 shape lies
1.99 µm from a side in sutrak_latch_1 (the output trunk's via pad) and
1.34 µm in sutrak_ptlatch_1 (the latching collector's wire to the tap between
R_L1 and R_L2). On the GDS written by ``make``, the nearest device layers are
the latching pair's pSD at 0.455 µm and its Activ ring at 0.655 µm in both.
In sutrak_mux2_1 the nearest other Metal1 or Metal2 shape of the LEF lies
1.74 µm from a side (the output trunk's wires and via pads), and the pairs'
Activ rings lie 0.41 µm from it on the GDS. In sutrak_ocdrv_1 the switch's
outer source strips, which run down to the VEE rail, lie 0.48 µm from a
side and its Activ 0.46 µm. signoff's abutment check reports no violation on side-by-side
junctions in 7 rows of 26.46 µm, where above and below each cell meets itself
and a sample of the others.

Note that the tap row's pSD, which Magic adds around the tap Activ on GDS
output, reaches 0.03 µm past each side and merges with the neighbour's.

The latch's cross-coupled outputs must cross the axis, and they do so inside
one crossing box, written into the .mag as a property by ``make``.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - Box
     - Left
     - Right
     - Bottom
     - Top
     - Nets
   * - sutrak_crossing_0
     - a - 1.24
     - a + 1.24
     - 5.10
     - 7.02
     - Q, Q_N

Inside the box Q_N crosses the axis on Metal1 and Q on Metal2. Q_N takes a
short Metal2 bridge, so each net has two Via1 cuts in the box.

A pair that runs between two sections leaves its section on one side, so it
cannot be its own mirror image there. In sutrak_mux4_1 (three mux sections
with their axes at a = 9.36, 28.08 and 46.80 µm) every such route is on
Metal3, with upright Via2 cuts onto the Metal2 pin stripes, and runs in
crossing boxes that cover only Metal3 and Via2. The devices, the Metal1 and
the Metal2 under a box stay under rule 1. The boxes below are written into
the .mag by ``make``.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 12 12 12 22

   * - Box
     - Section
     - Left
     - Right
     - Bottom
     - Top
     - Nets
   * - 0
     - 0
     - 8.78
     - 18.72
     - 12.41
     - 18.24
     - Y0, Y0_N
   * - 1
     - 1
     - 18.72
     - 28.66
     - 12.41
     - 13.18
     - Y0, Y0_N
   * - 2, 3, 4
     - 2
     - 37.44
     - 48.34
     - 5.12
     - 18.24
     - Y1, Y1_N
   * - 5
     - 1
     - 27.50
     - 37.44
     - 5.12
     - 5.89
     - Y1, Y1_N
   * - 6, 7
     - 0, 2
     - a - 0.10
     - a + 0.10 or the section's side
     - 7.14
     - 7.43
     - S0
   * - 8, 9
     - 0, 2
     - a - 0.10
     - a + 0.10 or the section's side
     - 11.34
     - 11.63
     - S0_N

Boxes 2 to 4 are three rectangles, the top band, the turn right of the third
axis and the return along the bottom, which together leave the third
section's S0 and S0_N cuts outside. On the height of the template, the
first-stage outputs leave their stripes at y = 17.62 and 18.10 µm, level with
the top row's collectors, and reach the second stage's A places at 12.56
and 13.04 µm, between the track and hold rows. Y1 and Y1_N reach the B places
at 5.27 and 5.75 µm, and the S0 lines run at 7.29 and 11.49 µm. Every
Metal3 route keeps more than 2.6 µm from the VBIAS track (2.25 to 2.45 µm).

The first-stage outputs keep their side, because the second stage takes Y0_N
on its A place left of its axis and Y0 on its A_N place. Y0_N's route is then
Y0's moved two tracks left and 0.48 µm down, so the two routes have the same
length and cuts. Y1 turns right of the third section's axis, clear of the S0
lines, and Y1_N runs inside it one track and 0.48 µm in at each end, which
again gives both the same length. Feeding Y0 to the A place and Y0_N to the
A_N place instead would make the two routes of a pair differ by 1.92 µm,
which rule 3 refuses (case symcheck_pair_pin_order).

S0 and S0_N join the first and third sections on Metal3 across the second
section, which is symmetric about its own axis. In the outer sections a
mirrored dummy stub would have to end on the cell side, where the edge rule
forbids a wire, so the lines there run in boxes of their own.

In a .mag, Magic draws a via in place of the metal under and over it, while
the GDS draws the metal through. symcheck therefore takes each metal level
with the cuts that land on it, so two vias at different heights on mirrored
stripes leave the Metal2 symmetric and only the cuts, here inside their boxes,
differ.


6 Cells
=======

The two latches, the mux, the emitter-follower pair and the driver of the
first group are one section each, and sutrak_mux4_1 is three mux sections of
39 sites side by side. Widths are read
from the LEF that ``make`` writes, and areas are the area_um2 figure that the
lvs check of ``signoff run signoff/sutrak.toml`` reports.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 16 16 18

   * - Cell
     - PT ratio
     - Sites
     - Width
     - Height
     - Area
   * - sutrak_latch_1
     - 1
     - 51
     - 24.48 µm
     - 26.46 µm
     - 647.74 µm²
   * - sutrak_ptlatch_1
     - 0.7
     - 55
     - 26.40 µm
     - 26.46 µm
     - 698.54 µm²
   * - sutrak_mux2_1
     - none
     - 39
     - 18.72 µm
     - 26.46 µm
     - 495.33 µm²
   * - sutrak_mux4_1
     - none
     - 117
     - 56.16 µm
     - 26.46 µm
     - 1,485.99 µm²
   * - sutrak_efpair_1
     - none
     - 37
     - 17.76 µm
     - 26.46 µm
     - 469.93 µm²
   * - sutrak_ocdrv_1
     - none
     - 53
     - 25.44 µm
     - 26.46 µm
     - 673.14 µm²

The fill cells carry only the rails, the tap row and the VBIAS track, so a
filled row is continuous. They are 1, 2, 4 and 8 sites wide (0.48, 0.96,
1.92 and 3.84 µm) and are LEF class CORE SPACER. A fill cell wider than one
site is a row of one-site sections, each with its axis on its own site's
Metal2 track, because a section must be an odd number of sites wide.


7 Peak-fT current
=================

A device that carries a current I has Nx = ceil(I/I_pk) emitters. I_pk is
measured by ``sh studies/ipk/run.sh``, which runs ngspice 45 on a one-emitter
npn13G2 (Nx = 1) in the kit's typical HBT model at Vce = 0.9 V and 27 °C and
writes studies/ipk/ipk.csv. Its results are given below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Figure
     - Value
     - Method
   * - I_pk
     - 2.512 mA
     - peak of \|h21\| × f at 10 GHz on a 41-point log grid from 0.1 to 10 mA
   * - I_pk, fitted
     - 2.46 mA
     - vertex of a parabola in ln(Ic) through the grid peak and its neighbours
   * - fT at I_pk
     - 341.1 GHz
     - \|h21\| × f at 10 GHz

The library uses I_pk = 2500 µA (``i_pk_ua`` in cells/library.tcl), so a
2.5 mA tail is a one-emitter device.
