=============
sutrak cells
=============

The first group of the library holds two CML latches and a 2:1 CML mux on
the sutrak_cml template, a conventional latch (sutrak_latch_1), a
pretracking latch (sutrak_ptlatch_1) and the mux (sutrak_mux2_1). All three
run from one 3.3 V supply with a 2.5 mA tail fed from the shared VBIAS rail.
Both latches are transparent while CLK is high. The conventional latch swings
250 mV. The PT latch swings 350 mV while transparent and holds
pt·Vsw = 245 mV (pt 0.7). The mux gives Y = S ? B : A with a 250 mV swing,
and every device of it has one emitter, the peak-fT density of the unit
tail. The emitter-follower pair (sutrak_efpair_1) shifts an A-level pair
down by one Vbe to B level, where it can drive a latch's clock pair or a
mux's select pair. The open-collector driver (sutrak_ocdrv_1) takes an
A-level pair off the chip into a 50 ohm termination at VCC, with a 250 mV
swing from a 5 mA tail, and its outputs go to high impedance while its
1.2 V CMOS enable EN is low.

The emitter counts of each device role are given below. The two clock
devices differ, so that a latch holds through a slow clock crossing
(Section 4).

.. list-table::
   :header-rows: 1

   * - Role (nx key)
     - sutrak_latch_1
     - sutrak_ptlatch_1
   * - Tracking pair (track)
     - 1
     - 1
   * - Latching pair (hold)
     - 2
     - 2
   * - Clock device on CLK, under the tracking pair (clock)
     - 1
     - 1
   * - Clock device on CLK_N, under the latching pair (hold_clock)
     - 2
     - 3
   * - Tail (tail)
     - 1
     - 1


Every A-level signal of the library swings Vsw = 250 mV below VCC, set by
R_L = 100 Ω on the 2.5 mA unit tail, and B-level signals swing the same
amount below VCC - 0.87 V. The value was re-chosen by the swing study
(doc/swing.rst), which swept Vsw from 150 to 350 mV in 50 mV steps on
latches and muxes that the synthesiser drew and signoff extracted at each
point with the emitter counts of that commit (three latching emitters and
four in each clock device). The study takes the lowest latch
D to Q at slow among the swings whose latch pair meets every divider and hot
row, whose hot steers and swing ratios stay 0.05 inside their rows, and
whose divide excursions all reach 0.6·Vsw. 250 mV is that swing, with a hot
steer of 0.968 and a smallest 50 GHz excursion at slow of 178.8 mV. At
200 mV the latch is 9.3 % faster (4.16 against 4.59 ps at tt) and every
divider and hot row holds, but the mux's one-emitter select pair no longer
steers the whole tail on a 200 mV select, so its swing at slow falls to
0.868 of Vsw, 0.018 above the row's floor. Note that the 0.05 margins were
set after a first run with the rows' bare bounds, which chose 200 mV. At
150 mV the latch pair loses its hot hold (steer 0.78 and 0.76) and two gated points
at slow, and at 350 mV the 50 GHz excursion at slow falls inside the
margin. The figures come from ``python3 studies/swing/swing.py --jobs 3``
at commit 6f4929a.


1 Pins and levels
=================

Both latches have the pins listed below. The levels are those of
signoff/levels.toml at a supply VCC, which char/levels.tcl writes from the
cell descriptions and cells/library.tcl. Every input is driven with the
smallest swing that a cell with on-chip outputs states (now 250 mV), and
an output's levels follow its own description.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Low and high
   * - D, D_N
     - input
     - A
     - VCC - 0.25 V and VCC
   * - CLK, CLK_N
     - input
     - B
     - VCC - 1.12 V and VCC - 0.87 V
   * - Q, Q_N
     - output
     - A
     - VCC - Vsw and VCC (pt x Vsw while the PT latch holds)
   * - VBIAS
     - input
     - bias
     - the unit tail's reference, about 1.43 V at tt
   * - VCC, VEE
     - supply
     - rails
     - 3.3 V and 0 V

The mux has the pins listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Low and high
   * - A, A_N, B, B_N
     - input
     - A
     - VCC - 0.25 V and VCC
   * - S, S_N
     - input
     - B
     - VCC - 1.12 V and VCC - 0.87 V
   * - Y, Y_N
     - output
     - A
     - VCC - Vsw and VCC
   * - VBIAS, VCC, VEE
     - as the latches'
     -
     -

The follower pair has the pins listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Low and high
   * - A, A_N
     - input
     - A
     - VCC - 0.25 V and VCC
   * - Y, Y_N
     - output
     - B
     - one Vbe at 2.5 mA below the input (VCC - 1.18 V and VCC - 0.94 V at tt)
   * - VBIAS, VCC, VEE
     - as the latches'
     -
     -

The driver has the pins listed below. Its outputs must be returned to VCC
or below through an external load, so that the output pair keeps its Vce
under one Vbe.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Low and high
   * - A, A_N
     - input
     - A
     - VCC - 0.25 V and VCC
   * - EN
     - input
     - C
     - 0 V and 1.2 V (the kit's CMOS cells)
   * - Y, Y_N
     - three-state output, open collector
     - A, into 50 ohms at VCC
     - VCC - Vsw and VCC while EN is high, high impedance while EN is low
   * - VBIAS, VCC, VEE
     - as the latches'
     -
     -

The true and complement pins of a pair must switch together. Liberty and the
Verilog models name only the true pins in their arcs, and the complement pins
carry their own capacitance.


2 Characterisation
==================

char/ writes ngspice decks around the netlist that ``signoff extract``
writes, runs one deck per job on one ngspice thread with make spreading the
jobs over the cores, and reads every printed value back. A missing, garbled
or non-finite value stops it. Delays run from an input's middle level to the
output's middle between its settled values, and slews run from 20 to 80 % of
the output's own swing. Every delay deck takes its operating point with each
differential input at the middle of its swing (D equal to D_N, and A, B and
S equal to their complements), so the self-heating of the devices stands for
a toggling cell rather than one held state. The state is then set, and the
edge is measured within 250 ps.

The mux's A and B arcs are measured with the unselected input low and high,
and each table entry is the slower of the two, with that state's slew. S
moves Y only while A and B differ, so S is measured on both edges with A low
and B high and the other way round. As in a standard library's mux2, S has
one arc for each of these states, carrying its when, and one arc without a
when that holds the slower entry of the two.

In the emitter-follower pair (sutrak_efpair_1) Y follows A and Y_N follows
A_N, one Vbe lower. A and A_N are moved together, and the Liberty gives A
one positive-unate arc to Y and one negative-unate arc to Y_N. A falling
output is pulled down by its 2.5 mA sink alone, so its fall is slower than
its rise, and the two edges are kept apart everywhere. Because the pair is
made to drive a latch's clock pair, each corner also
has two decks that move A at the middle slew into 30 fF on each output.
Their delay and slew are datasheet figures and are not in the Liberty.

A lumped load stands for a real input only where it gives the same
differential crossing, and an input's charge is neither linear nor the
same on both edges. The datasheet therefore also gives each cell's drive
into the extracted cell that it is made to drive. The efpair's Y and Y_N
drive CLK and CLK_N of an extracted sutrak_latch_1 whose D is held high,
and each latch's Q and Q_N drive D and D_N of a latch of its own kind held
transparent (CLK high from the start). The Q and Q_N of the latch driven
carry only their extracted wiring. These decks move the driver's input at
the middle slew from a balanced operating point, as every delay deck does,
and measure each output single-ended and the delay to the crossing of Y
and Y_N (or Q and Q_N). The latches have a pair of lumped decks at the
Liberty's middle point (slew 6 ps, 6 fF) with the same measurements, which
repeat the Liberty's D to Q figures, and the efpair's 30 fF decks measure
the crossing too. All of these are datasheet figures only.

The driver's decks load Y and Y_N with the 50 ohm terminations of its
fixture besides the table's load. Y follows A and Y_N follows A_N while EN
is high. The enable and disable arcs run from EN's middle (0.6 V) to the
point where the moving output crosses its middle, single-ended, and the
enable tables are taken 10 ns after the cell was disabled, the disable
tables 10 ns after it was enabled, so that the switch gates have settled.
EN has its own slews of 20, 60 and 180 ps. The capacitance of Y and Y_N
is measured with the driver off, as a three-state output's must be.

The grid and counts are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Input slews (20 to 80 %)
     - 3, 6 and 12 ps
   * - Output loads, on each output of the pair
     - 2, 6 and 15 fF
   * - Setup and hold
     - bisected 6 times in a window from -15 to 17 ps, whose ends must fail and pass
   * - Pin capacitance
     - charge over the swing, over both edges and two states of the other pairs (the efpair has none)
   * - Static power
     - every voltage source, in each state of D and CLK, of A, B and S, or of the efpair's A
   * - Drive into a clock pair (efpair)
     - slew 6 ps, 30 fF on Y and Y_N and CLK and CLK_N of sutrak_latch_1, both edges
   * - Drive into a latch's D (latches)
     - slew 6 ps, 6 fF on Q and Q_N and D and D_N of a transparent latch of the same kind, both edges
   * - Runs
     - 1,846 ngspice transients and operating points, 1,396 for both latches, 282 for the mux, 58 for the efpair and 110 for the driver, at both corners

The Liberty gives no internal power, because a CML cell draws its tail
current whatever it does. A setup or hold limit may be negative, so the
Verilog models carry one $setuphold check each.

Where signoff's own charge-over-swing figure disagrees with the pin
capacitance of CLK and CLK_N, a small-signal AC analysis averaged over the
swing stands in (tests/char.tcl). It lies within 15 % of the characteriser's
figure at both corners.

Signoff's charge over swing also reads the mux's S pins low at tt and every
mux input low at slow (``signoff run signoff/sutrak.toml --only arcs`` at
commit 32fc135). It takes the standing current at the end of its run off the
whole run, and an input of the mux draws 12 to 14 uA of base current on one
side of the edge only. The small-signal analysis stands in again, and it
lies within 3 % of the characteriser's figure on every mux input at both
corners (the char_ac_mux cases of tests/char.tcl at the same commit).

A follower's base draws about Ic/beta on both sides of an edge, so the
efpair's charge over the edge loses nothing to a one-sided base current.
Its A and A_N figures lie within 0.2 % of the small-signal figure at both
corners (the char_ac_ef cases), and signoff's own charge over swing reads
6 % above them at tt and 11 % above at slow, within its bound
(tests/char.tcl alone, run through the head of tests/run.tcl, and
``signoff run signoff/sutrak.toml --only liberty,arcs,logic`` at commit
c3b8f2a). The drive into 30 fF is simulated
a second time by tests/char.tcl (char_ef_drive_tt and char_ef_drive_slow),
from its own sources and loads at a tenth of the maximum step, with delay
and slew read from the waveforms. Every delay agrees within 0.002 ps and
every slew within 0.005 ps, against an allowed 0.03 ps, and the rise and
fall figures lie far enough apart that swapped edges fail.

The drive into the latch's clock pair is simulated a second time by
tests/drive.tcl (drive_second_tt and drive_second_slow) from a deck written
apart, with the efpair and the latch instantiated by hand, at a tenth of the
maximum step, and Y's delay and the crossing read from the waveforms.
Every figure agrees within 0.0053 ps against an allowed 0.03 ps (figures.txt
in build/tests/drive/second_tt and second_slow). The comparison also
requires Y's rise and fall to lie more than twice the allowance apart, so
that swapped edges can fail. Into sutrak_latch_1's clock pair the
characteriser puts them only 0.0045 ps apart at tt and 0.0275 ps at slow,
and the second simulation 0.0024 and 0.0176 ps, so the comparison refuses
the second simulation as well as the cases that compare a copy of char's
folder with char's own figures. drive_second_tt,
drive_second_slow, drive_same and drive_just_under are therefore listed
misses (tests/misses.txt), and drive_doubled, drive_halved, drive_swapped
and drive_just_over pass without showing a refusal by the allowance alone.
drive_missing_log to drive_no_crossing refuse a log that is missing,
garbled or lacks the crossing. drive_lumped_liberty holds the
latches' lumped decks to the Liberty's middle point within 0.001 ps.


3 Measured figures
==================

The figures come from the commit and run that the generated file names.
Delays and constraints are the Liberty's middle grid point (slew 6 ps, load
6 fF), and the highest divided clock is the fmax of the toggle bench, which
is 0 GHz where the 2 GHz point already fails. The efpair's output levels and
follower current are those that the bench efpair_dc prints, and its drive
into 30 fF comes from the characteriser's drive decks of the same commit,
as does every cell's drive into the cell that it drives.

The toggle benches clock the divider with a sine at the stated B levels of
CLK and CLK_N, VCC - 1.12 V to VCC - 0.87 V, so 125 mV a pin in opposite
phase, and run each frequency from clock start phases of 0, 90, 180 and
270 degrees with the loop preset; a frequency divides only if it divides
from every phase. benches/toggle.py runs each frequency and phase as an
ngspice run of its own, four at a time, and goes on above 50 GHz only while
every point divides. latch_toggle_efclock clocks the conventional latch pair
through an extracted sutrak_efpair_1 from an A-level sine of the same
amplitude through 50 Ω, as a library user would, and its row
latch_divides_efclock allows no failure from 2 to 50 GHz.

The highest divided clock holds with the demo block's load on the divider,
which the toggle benches carry. The slave's outputs drive a follower pair,
and the follower pair drives the select pairs of the muxes. Each net also
carries the wire of its routed length in the block, as the demo block
datasheet lists in Section 7. A divider whose slave also drives mux data
pairs divides to a lower clock. With three such pairs, 5 fF of wire and a
200 mV clock, the latch pair divided only to 44 GHz at slow (latch_toggle at
commit beaba57).

Into a transparent latch of its own kind, a latch's Q rises 8.2 %
(sutrak_latch_1) and 10.1 % (sutrak_ptlatch_1) later than into 6 fF at tt,
its fall moves by at most 2.2 %, and the crossing of Q and Q_N comes 3 to
5 % later at both corners. The D pins draw their base current on one side
of the edge only, which a lumped capacitor leaves out.

.. include:: cells_tables.rst


4 Hold and division at the hot point
====================================

A latch must keep its state and divide at 125 °C and 3.135 V with its tail
current at the low end of the bias_current row (itail_scale 0.85), at tt and
at slow. The benches latch_hot and ptlatch_hot run at that point. The clock
swing and the sine amplitude are scaled by itail_scale too, because a clock
in use comes from a stage on the same bias.

Each bench holds one latch and a two-latch divider in one 20 ns transient.
The held latch takes its operating point with D equal to D_N, since the
self-heating of the npn13G2 would otherwise remember the state it started
in. D is then set, the clock goes to hold at 250 ps and D flips at 450 ps.
The figure steer, (Vq - Vqn)/(2 VCC - Vq - Vqn), is read at the pins 300 ps
after the flip. A latch that holds reads close to 1, and one that loses its
state reads negative. The divider is driven by a 2 GHz differential sine
that spans the stated B levels of CLK and CLK_N (VCC - 1.12 V to
VCC - 0.87 V), vsw_input / 2 = 125 mV single-ended about their middle and
106 mV once scaled, for 40 input periods. ``benches/divide.py --points 2
--cell CELL`` judges the last 30 by the divide rule of the toggle benches.
The output must cross zero exactly once per input cycle, and every
excursion must reach half of the stated swing, which divide.py reads from
the run's vsw_CELL parameter (250 mV for the conventional latch, 350 mV for
the PT latch). The figure failures is 1 when the output is not fin/2, and
excursion_2ghz_mv is the smallest excursion.

A sine of this amplitude crosses the balanced clock slowly. With two equal
clock devices both latches of a divider would be partly transparent at
once near each crossing, and the slave's new output would run round the
loop. The clock device under the latching pair therefore has more emitters
than the one under the tracking pair, which has one: two in sutrak_latch_1
and three in sutrak_ptlatch_1. By the emitter ratio the latching side takes
about two thirds of the tail (three quarters in the PT latch) at a balanced
clock, so a latch holds there and turns transparent only once its CLK leads
CLK_N by an offset. The two latches of a divider, clocked the other way
round, are then not transparent together near a crossing.

The larger device also loads CLK_N and slows the divider at the top of
the gated band. sutrak_latch_1 therefore has two, one more than the device
under its tracking pair, with which it holds and divides at the hot point
(table below) and divides up to 50 GHz at slow (Section 3).

The figures below come from ``signoff sim signoff/sutrak.toml latch_hot
ptlatch_hot --corner tt,slow --at temp=125 --at vdd=3.135 --at
itail_scale=0.85`` on the extracted cells, for sutrak_latch_1 on the cell
of commit 9d5f0db and for sutrak_ptlatch_1 at commit ce7de76. Both latches
meet all four rows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - steer (at least 0.85)
     - failures (at most 0)
     - Zero crossings in 30 input cycles
     - Smallest excursion
   * - sutrak_latch_1
     - tt
     - 0.959
     - 0
     - 30
     - 195.2 mV
   * - sutrak_latch_1
     - slow
     - 0.955
     - 0
     - 30
     - 207.2 mV
   * - sutrak_ptlatch_1
     - tt
     - 0.958
     - 0
     - 30
     - 265.5 mV
   * - sutrak_ptlatch_1
     - slow
     - 0.954
     - 0
     - 30
     - 280.2 mV

signoff judges steer only as the bench prints it, so tests/steer.tcl runs the
hold part of latch_hot on the schematic sutrak_latch_1 at slow and the hot point, and
forms the same ratio from the currents through the two loads. Each load
carries the collector currents of the latching and tracking devices on its
output and the base current of the latching device whose base is on it. The pin
figure and the current figure both read 0.955057, equal to the six places
printed, against an allowed 0.002 (``tclsh tests/run.tcl`` at commit
9d5f0db), and the test refuses the figure doubled and with its sign
swapped. The latching pair's collector currents alone give 0.980, because
the tracking pair keeps a small share of the tail while holding and the on
device's base current is drawn through the other load.


5 Mux delay mismatch
====================

The A path and the B path of the mux are not images of each other, because
the A pair sits in the tracking pair's row and the B pair in the latching
pair's. Their delay difference is what the mux2_mismatch row bounds
(0.3 ps), and each mux is balanced to 0.25 ps so that a 4:1 tree stays
within its own 0.5 ps.

The bench mux2_delay drives each input pair with a 6 ps (20 to 80 %) edge
into 6 fF on Y and Y_N. It takes its operating point with A, B and S each
equal to its complement, then selects the input and moves it at 150 ps.
Each delay runs from the input's differential crossing to that of Y and
Y_N, and mismatch_ps is the larger difference of A to Y and B to Y over the
rising and the falling edge. The figures below come from the run of
``.ci/run`` on a clean clone of commit c333751 (``signoff run``, extracted
cell).

.. list-table::
   :header-rows: 1

   * - Corner
     - A to Y, rise and fall
     - B to Y, rise and fall
     - mismatch_ps (at most 0.3)
   * - tt
     - 2.2902 and 2.2902 ps
     - 2.2896 and 2.2896 ps
     - 0.0006 ps
   * - slow
     - 2.7903 and 2.7903 ps
     - 2.7891 and 2.7891 ps
     - 0.0012 ps

tests/mux2.tcl runs mux2_delay at tt a second time at half its 0.5 ps
maximum step and requires every delay and the mismatch to agree within
0.01 ps. It refuses a run whose figures are doubled or whose mismatch has
its sign changed. A swap of the rising and falling edges cannot be seen on
this cell, whose two edges agree to 1e-5 ps, so that case is a listed miss
(tests/misses.txt, mux2_step_edge). The bench's A to Y delay at tt also lies
within 0.02 ps of the characteriser's figure at the same slew and load
(2.28 and 2.29 ps, section 3), which is a second simulation of the Liberty's
data arcs.

Note that the netlist that signoff extracts carries wire capacitance but no
wire resistance, and the bench drives the inputs from ideal sources. The
mismatch therefore leaves out the resistance of the collector wires to Y,
and the 0.1 fF by which B's input capacitance exceeds A's (8.17 against
8.07 fF at tt in the Liberty).


6 Follower pair
===============

Each follower carries 2.5 mA, the unit tail current, from a sink that is a
unit tail source, so the sink shares the VBIAS rail and the 0.5 V emitter
drop of every other tail, and one emitter keeps each device at the peak-fT
density. The pair is sized for 30 fF on each output, more than any input of
the library that it drives (at tt the Liberty gives 23.4 fF on the 4:1
mux's S0_N and 14.4 fF on a latch's CLK_N). A falling output is
pulled down by the sink alone, and a 6 ps edge into 30 fF needs about
0.75 mA, well inside the 2.5 mA, so the fall is not limited by the sink.
Into 30 fF the pair delays A by 1.57 and 1.75 ps (rise and fall) at tt and
1.93 and 2.11 ps at slow, with output slews near 6.2 ps, which is no slower
than the input edge (``make char``, the efpair's drive decks).

Into the clock pins of an extracted sutrak_latch_1 (Y on CLK and Y_N on
CLK_N, 11.0 and 14.4 fF in the Liberty at tt) the same edges are faster than
into 30 fF. At tt Y rises in 0.82 ps (-47.8 %) and falls in 0.82 ps
(-53.3 %), and Y and Y_N cross 0.79 ps after a rising A and 1.00 ps after a
falling A. At slow Y is 44 to 50 % faster and the crossings come 1.03 and
1.28 ps after A. The two clock pins differ, so the crossing after a falling
A comes about 0.2 ps later than after a rising one, which a latch driven
alone by the pair sees as a shift of its clock's duty cycle. The 30 fF
figure is pessimistic for every edge. The tables of section 3 give every
figure.

The sink sits under a stack of two devices only, so its collector carries a
series rppd that drops V_S = 0.7 V at the stated current (library value
v_s_mv). Without it the sink would take the missing Vbe and pass the 1.6 V
limit when hot at the high supply. The table below gives the sink at that
point and the output levels, from ``signoff run`` (efpair_dc, extracted
cell) in the run named in section 3.

.. list-table::
   :header-rows: 1

   * - Corner, at 125 °C and 3.465 V
     - Y high
     - Y low
     - Follower current
     - Largest Vce (the sink's)
   * - tt
     - 2.595 V (VCC - 0.870 V)
     - 2.351 V (VCC - 1.114 V)
     - 2.47 mA
     - 1.419 V
   * - slow
     - 2.567 V (VCC - 0.898 V)
     - 2.323 V (VCC - 1.142 V)
     - 2.45 mA
     - 1.316 V

A description may give a follower a plain rppd pull-down instead (ef_sink
"resistor"), sized to drop v_pd_mv (2.3 V) at the stated current. Its
current then follows the supply, and no cell of the library uses it.

tests/efpair.tcl compares the output high level at tt with A less a hand
Vbe at the sink current. The hand figure starts from the kit model's Vbe at
1 mA and 27 °C (studies/ipk/) and adds nf·Vt·ln(2.5), the high-injection
term, the emitter-resistance drop and the self-heating shift, each from the
model card (0.941 V in all). The simulation gives 0.940 V, within the 10 mV
allowed, and the test refuses a doubled Vbe and a level of A plus Vbe.


7 Open-collector driver
=======================

The driver is an npn13G2 output pair (two emitters each) over a
diode-connected one-emitter npn13G2 and a two-emitter tail on VBIAS. The
tail's emitter resistor returns to VEE through an sg13_lv_nmos foot switch
whose gate is driven from EN. With EN high the tail carries 5 mA, which
gives the library's 250 mV swing into a 50 ohm termination at VCC on each
output. With EN low the switch is off, the tail, the diode and the pair
carry only the switch's leakage, and Y and Y_N are high impedance.

The diode takes one Vbe off the tail at any current, so the tail sits in an
ordinary three-high stack. A series rppd in its place would drop its share
only at full current, and a tail that switches passes through every partial
current. The switch lies in two mirrored halves under the output pair, and
the tail, the diode and the enable resistor sit on the axis.

The switch's on-resistance adds to the tail's emitter resistor, so the
drawn resistor is V_Re/I less the switch's typical on-resistance. The
library gives the switch 650 ohm·µm at EN = 1.2 V, rounded up from about
630 ohm·µm that the kit's typical model gave for 100 to 150 µm in 20
fingers with 20 mV across the switch (a short run that is not kept), and
asks for at most 4 % of R_E, below the 5 % that the design allows, to leave
room for the model's spread. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Switch
     - 2 × 22 fingers of 4 µm, L = 0.13 µm (176 µm)
   * - On-resistance, typical
     - 3.69 Ω, 3.8 % of R_E
   * - Emitter resistor R_E
     - 96.3 Ω, two parallel rppd halves of 192.6 Ω (w 1.03 µm, l 0.5 µm)
   * - Enable resistor
     - 2 kΩ rppd (w 0.5 µm, l 3.66 µm) into about 290 fF of gate
   * - Area
     - 25.44 × 26.46 µm (53 sites), 673.14 µm²

An EN edge must not disturb the other tails on the shared VBIAS rail. The
driver slows its own enable edge instead of filtering the tail's base,
because a base filter would carry the tail's base current and move the tail
with beta. The 2 kΩ enable resistor and the switch's gate capacitance form a
time constant near 0.6 ns. With 20 ps EN edges and 16 unit tails on the
rail, the fixture's bare reference branch keeps the neighbouring tail within
0.35 % at tt, where the design review's schematic of the first topology
moved it by 13 % (row 29 of the sutrak design review). The cost is an
enable and disable time of 0.4 to 0.5 ns with 20 ps EN edges. A kit CMOS
cell on EN, such as the sg13g2_buf_1 of the demo block, gives a slower edge
and longer enable and disable times than the table below. The Liberty
covers EN slews of 20 to 180 ps, over which its enable time at tt grows
from 420 to 432 ps into the smallest load.

The figures below come from ``signoff run`` in ``make check`` at commit
37ff27b on the extracted cell (benches ocdrv_dc, ocdrv_off and ocdrv_en).
The enable and disable times run from EN at 0.6 V to the differential
output at half its enabled value. The current into each output pin is the
largest over both input states and the other pin at either level, and the
per-pin figures (leak_y_na and leak_yn_na, added to the bench after that
commit) were read with ``signoff sim signoff/sutrak.toml ocdrv_off`` on the
same extracted cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
   * - Swing into 50 Ω, over 250 mV (swing_ocdrv)
     - 0.965
     - 0.949
   * - Tail current
     - 4.85 mA
     - 4.83 mA
   * - Current into Y and into Y_N, off, pin at VCC or VCC - 0.5 V (ocdrv_off_leak)
     - 5.83 and 5.83 nA
     - 8.33 and 8.33 nA
   * - Supply current, off (ocdrv_off_icc)
     - 5.8 nA
     - 8.3 nA
   * - Output capacitance, off (ocdrv_off_cout)
     - 6.78 fF
     - 7.47 fF
   * - Neighbouring tail, EN rising and falling (ocdrv_en_disturb)
     - 0.35 % and 0.06 %
     - 0.29 % and 0.06 %
   * - Enable and disable time, 20 ps EN edges
     - 417 and 493 ps
     - 487 and 507 ps
   * - Largest Vce during 20 ps EN edges and slow ones (ocdrv_en_vce)
     - 1.543 and 1.522 V
     - 1.484 and 1.459 V
   * - Power, on and off, with the fixture's bias branch
     - 16.41 and 0.374 mW
     - 15.58 and 0.357 mW

The largest Vce in DC (vce_ocdrv) is 1.594 V, at tt, 125 °C and 3.465 V,
where EN stands just high enough for the tail to pass 1 µA. It is 6 mV
inside the 1.6 V limit. Fully on, the tail sits at 0.854 V at tt and 3.3 V.
The stretch row ocdrv_en_vce runs only at tt and slow. Outside the rows,
``signoff sim signoff/sutrak.toml ocdrv_en --schematic --at
temp=125,vdd=3.465`` put the tail at up to 1.77 V for about 42 ps of a
20 ps rising EN edge, at up to 30 µA, on the reference schematic.

tests/ocdrv.tcl simulates two of these figures a second time in decks of
its own, on the reference schematic's netlist at tt. The output capacitance
taken as charge over swing in a transient (5.435 and 5.437 fF on the two
edges) agrees with the bench's small-signal figure (5.431 fF) within 0.1 %,
and the neighbouring tail's step read through its emitter resistors
(0.550 % rising, 0.009 % falling) agrees with the bench's collector reading
within 0.3 %. A doubled, halved or sign-swapped figure and swapped edges
fail. tests/char_driver.tcl repeats the enable and disable times from its
own waveform deck on the extracted netlist, within 1 ps of the Liberty at
both corners.


8 4:1 mux
=========

sutrak_mux4_1 is a tree of three mux sections of sutrak_mux2_1's size side
by side, each with its own 2.5 mA tail on VBIAS. The first-stage sections on
the outside select A or B and C or D on S0, and the second stage between
them selects on S1, so Y = S1 ? (S0 ? D : C) : (S0 ? B : A). No stack is
more than three devices high. The cell is 117 sites (56.16 × 26.46 µm,
1,485.99 µm²). The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - A, A_N, B, B_N, C, C_N, D, D_N
     - input
     - A (VCC - 250 mV to VCC)
   * - S0, S0_N, S1, S1_N
     - input
     - B (VCC - 1.12 V to VCC - 0.87 V)
   * - Y, Y_N
     - output
     - A
   * - VBIAS, VCC, VEE
     - supply
     - as for every cell

The second stage takes each first-stage output pair with its complement on
the true data pin, so every route between sections keeps its side and both
nets of a pair have the same length (the sutrak template, Section 5). Its
output is therefore the complement of the selected pair, and Y sits left of
its axis. S0 drives two select pairs and carries about twice a mux's select
capacitance.

The figures below come from ``signoff sim signoff/sutrak.toml`` with the
benches mux4_dc and mux4_delay on the cell extracted at commit 2d060fd.
mux4_dc takes the swing and the largest Vce in every state of the six input
pairs, and mux4_delay drives each data pair with a 6 ps edge from a balanced
operating point, with the selects set to pass it, into 6 fF on Y and Y_N.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
   * - A to Y, rise and fall
     - 5.28 and 5.28 ps
     - 6.44 and 6.44 ps
   * - B to Y, rise and fall
     - 5.29 and 5.28 ps
     - 6.44 and 6.44 ps
   * - C to Y, rise and fall
     - 5.62 and 5.62 ps
     - 6.80 and 6.80 ps
   * - D to Y, rise and fall
     - 5.62 and 5.62 ps
     - 6.80 and 6.80 ps
   * - Largest spread over the four inputs (mux4_mismatch, at most 0.5 ps)
     - 0.34 ps
     - 0.36 ps
   * - Swing over 250 mV, 125 °C, 3.135 and 3.465 V (from signoff sim)
     - not run
     - 0.964 and 0.974
   * - Largest Vce, 125 °C, 3.135 and 3.465 V (from signoff sim)
     - not run
     - 1.120 and 1.179 V

In the signoff run of ``make check`` at commit 461675a, swing_mux4 was met
at both corners with 0.966 to 0.990 (the smallest at tt), and vce_mux4 at
all eight points with 0.868 to 1.240 V (the largest at tt, 125 °C and
3.465 V).

Each first-stage section is balanced within 0.01 ps (A against B and C
against D). The spread comes from the second stage's two inputs. Y1 turns
right of the C and D section's axis to pass the S0 lines and reaches the
second stage's lower pair, so its Metal3 route is about 35 µm long against
about 25 µm for Y0, and C and D reach Y 0.34 ps later at tt and 0.36 ps
later at slow. The fan-out of S0 into two sections does not enter the data
delays. A route of equal length for Y0 would bring the spread near zero at
the cost of the same 0.34 ps on A and B, and is not drawn.
