===============================
sutrak hold and toggle window
===============================

A sutrak latch holds its state through its latching pair and divides through
the same pair's hysteresis, so the emitter counts of the latching and clock
pairs are bounded from both sides. Too little current density in the clock
pair or too few latching emitters lose the held state at the hot point or
toggle more than once per cycle on a slow sinusoidal clock. Too many latching
emitters slow the latch until a two-latch divider no longer divides at
50 GHz. This datasheet maps that window on schematic latch pairs at the unit
tail, as study 2 of the sutrak architecture (Section 8.2), and gives the
points from which the nx of both latch descriptions can be chosen.


1 Latch under test
==================

Each point is a latch written by studies/window/window.py with the topology
of the xschem latches. The tracking pair and the tail run at peak-fT density,
and the latching and clock pairs are swept independently. The devices are
listed below.

.. list-table::
   :header-rows: 1

   * - Role
     - Instances
     - Device
     - Nx or value
   * - Tracking pair
     - XQD, XQDN
     - npn13G2
     - 1
   * - Latching pair
     - XQL, XQLN
     - npn13G2
     - 1 to 6
   * - Clock pair
     - XQCLK, XQCLKN
     - npn13G2
     - 1 to 6
   * - Tail
     - XQTAIL
     - npn13G2
     - 1 (2.5 mA unit tail)
   * - Emitter resistor
     - XRE, XREN in parallel
     - rppd
     - 2 x 400 Ω (0.50 x 0.51 µm each)
   * - Loads, pt = 1
     - XRL, XRLN
     - rppd
     - R_L = Vsw / 2.5 mA
   * - Loads, pt < 1
     - XRL1, XRL2, XRL1N, XRL2N
     - rppd
     - R_L1 = pt·R_L at VCC, R_L2 = (1 - pt)·R_L at the collector

In the PT latch the latching pair's collectors are placed at the taps P and
P_N between R_L1 and R_L2. Every rppd is sized by the synthesiser's own
procedures (rppd_size and rppd_ohms, run in tclsh by studies/window/sizes.tcl).
A point with the swing, PT ratio and emitter counts of a drawn latch is
therefore identical to that latch's xschem netlist, which a test checks for
both latches. The load sizes are given in the table below, width by length in
µm.

.. list-table::
   :header-rows: 1

   * - Vsw
     - pt
     - R_L1
     - R_L2
   * - 250 mV
     - 1
     - 100 Ω, 1.99 x 0.50
     - none
   * - 250 mV
     - 0.7
     - 70 Ω, 2.85 x 0.50
     - 30 Ω, 6.66 x 0.50
   * - 250 mV
     - 0.6
     - 60 Ω, 3.33 x 0.50
     - 40 Ω, 4.99 x 0.50
   * - 250 mV
     - 0.5
     - 50 Ω, 3.99 x 0.50
     - 50 Ω, 3.99 x 0.50
   * - 350 mV
     - 1
     - 140 Ω, 1.42 x 0.50
     - none
   * - 350 mV
     - 0.7
     - 98 Ω, 2.03 x 0.50
     - 42 Ω, 4.75 x 0.50
   * - 350 mV
     - 0.6
     - 84 Ω, 2.37 x 0.50
     - 56 Ω, 3.56 x 0.50
   * - 350 mV
     - 0.5
     - 70 Ω, 2.85 x 0.50
     - 70 Ω, 2.85 x 0.50

The sweep covers Vsw of 250 and 350 mV, pt of 1, 0.7, 0.6 and 0.5, and
latching and clock Nx from 1 to 6, which is 288 points.


2 Figures
=========

Four ngspice runs are taken at every point. Each bench feeds VBIAS from the
reference branch of the signoff fixture, with its ideal current of
2.5 mA·itail_scale drawn from ground, and loads every latch output with
5 fF. The runs are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Corner
     - Pass
   * - steer_hot, steer_hot_min
     - held steer of one latch
     - hbt, res and cap wcs, 125 °C, 3.135 V, itail_scale 0.85
     - steer_hot ≥ 0.85
   * - div2_tt
     - two-latch divider, 2 GHz
     - typical models, 27 °C, 3.3 V, itail_scale 1
     - divides
   * - div2_slow
     - two-latch divider, 2 GHz
     - hbt, res and cap wcs, 85 °C, 3.135 V, itail_scale 1
     - divides
   * - div50_slow
     - two-latch divider, 50 GHz
     - as div2_slow
     - divides

The held-steer bench takes its operating point with D equal to D_N and the
clock high, so the devices heat as in a toggling cell. D is set at 50 ps,
the clock goes to hold at 250 ps and D flips at 450 ps. The clock is high at
VCC - 0.87 V and low 0.25 V·itail_scale below that, and D swings the stated
Vsw. The steer is (Vq - Vqn)/(2 VCC - Vq - Vqn), read from the pins at
760 ps, which is 300 ps after the flip. steer_hot_min is its smallest value
from 450 to 760 ps, and steer_hot_set is the value at 440 ps, before the
flip.

The divider is the loop of benches/latch_toggle.sp on a differential sine
clock at B level (middle VCC - 0.995 V, 200 mV·itail_scale single-ended), with
the slave started holding a 1. Each run covers 10 settling and 30 counted
input cycles at 100 steps per period. The waveform is judged by judge() of
benches/divide.py with the point's Vsw as the stated swing. A point divides
with exactly one zero crossing per input cycle and every excursion at least
half the stated swing, and the table records the count of crossings and the
smallest excursion.

A point is inside the window when steer_hot, as rounded to four places in the
table, is at least 0.85 and all three divider runs divide.


3 Run
=====

The figures of this datasheet come from ``make window-study``, which ran
``python3 studies/window/window.py --jobs 4`` at commit 2888aa7. The run
took 6 min 24 s of wall time and 25 CPU-minutes for 1,152 ngspice runs, four
at once on a machine with 8 cores shared with other work. The results are in
studies/window/window.csv, whose first line names the command and commit.
``make window-plot`` draws build/studies/window/window.svg from that table.

Every deck raises the DC iteration limit (itl1) from 100 to 500, because one
hot operating point of the first run (Vsw 350 mV, pt 0.6, latching Nx 1,
clock Nx 2) failed every stepping method at the default. Note that every
hot run and 676 of the 864 divider runs print the HBT model's message that
its temperature limiting function received NaN, and 11 runs warn of a
singular matrix during gmin stepping, before the operating point converges.
The hot probe's runs print the same NaN message. These are not taken as
errors, while any line that ngspice prints as an error, a failed measurement
or an aborted or too-small-step run fails the study.


4 Results
=========

The window is given below for each swing and PT ratio as the clock Nx that
pass at each latching Nx.

.. list-table::
   :header-rows: 1

   * - Vsw
     - pt
     - Points inside
     - Latching Nx: clock Nx
   * - 250 mV
     - 1
     - 15
     - 2: 3 to 6; 3: 2 to 6; 4: 1 to 6
   * - 250 mV
     - 0.7
     - 1
     - 3: 6
   * - 250 mV
     - 0.6
     - 0
     - none
   * - 250 mV
     - 0.5
     - 0
     - none
   * - 350 mV
     - 1
     - 18
     - 1: 4 to 6; 2: 1 to 6; 3: 1 to 6; 4: 4 to 6
   * - 350 mV
     - 0.7
     - 7
     - 2: 5 and 6; 3: 2 to 6
   * - 350 mV
     - 0.6
     - 3
     - 3: 4 to 6
   * - 350 mV
     - 0.5
     - 0
     - none

The latching pair sets both edges of the window. The 2 GHz runs bound it from
below, because one or two latching emitters toggle several times at a slow
clock crossing, and the 50 GHz run bounds it from above. At pt 1 the 50 GHz
run divides with at most four latching emitters at either swing, and at
350 mV four need a clock Nx of 4 or more. The clock pair moves the steer most.
At Vsw 250 mV and pt 1 with one latching emitter the steer rises from 0.796
at clock Nx 1 to 0.907 at clock Nx 6, and with two latching emitters a clock
Nx of 3 or more is also what makes the 2 GHz runs divide. The 2 GHz runs at
tt and at slow agree at every point but two, where the run at slow fails.

A PT ratio below 1 lowers the held steer and narrows the window at both
swings. No PT point at 250 mV holds as well as the conventional latch, and
the one inside (pt 0.7, latching Nx 3, clock Nx 6) reads 0.883. The constraints
that close the empty panels are given below.

.. list-table::
   :header-rows: 1

   * - Vsw
     - pt
     - Closing constraint
   * - 250 mV
     - 0.6
     - No point divides at 50 GHz at slow. The hot steer reaches 0.85 only with six latching emitters and four or more clock emitters (0.850 to 0.857).
   * - 250 mV
     - 0.5
     - The hot steer is at most 0.699, and no point divides at 50 GHz at slow.
   * - 350 mV
     - 0.5
     - The hot hold and the 2 GHz runs need four or more latching emitters, and the 50 GHz run divides with two or fewer, where the steer is at most 0.804.

The probe point of the design review's second round (Vsw 250 mV, pt 1,
latching Nx 2, clock Nx 3) read a steer of 0.95 there with ideal loads, and
reads 0.957 here with rppd loads. The points with one emitter everywhere read
0.796 (Vsw 250 mV) against 0.77 in the review.


5 Conventional latch
====================

The points of the conventional latch with the largest hot steer that still
divide at 50 GHz at slow are listed below, with the smallest 50 GHz excursion
against its floor of half the stated swing.

.. list-table::
   :header-rows: 1

   * - Vsw
     - Latching Nx
     - Clock Nx
     - steer_hot
     - steer_hot_min
     - 50 GHz excursion
     - Floor
   * - 250 mV
     - 4
     - 6
     - 0.9731
     - 0.9714
     - 183.5 mV
     - 125 mV
   * - 250 mV
     - 3
     - 6
     - 0.9704
     - 0.9682
     - 226.9 mV
     - 125 mV
   * - 250 mV
     - 2
     - 6
     - 0.9629
     - 0.9600
     - 249.6 mV
     - 125 mV
   * - 350 mV
     - 4
     - 6
     - 0.9821
     - 0.9806
     - 197.0 mV
     - 175 mV
   * - 350 mV
     - 3
     - 6
     - 0.9815
     - 0.9797
     - 281.8 mV
     - 175 mV
   * - 350 mV
     - 2
     - 6
     - 0.9802
     - 0.9775
     - 329.3 mV
     - 175 mV

Four latching emitters give the largest steer but sit one step below the
50 GHz edge, since five fail there at every clock Nx. Three latching emitters
cost at most 0.003 of steer and add 43 mV (Vsw 250 mV) and 85 mV (Vsw
350 mV) to the smallest 50 GHz excursion. At 350 mV the four-emitter point (clock Nx 6) clears its floor by
22 mV, and with clock Nx 4 only by 3.4 mV.


6 Extracted sutrak_latch_1
==========================

window.py also takes a given latch netlist and subcircuit name, whose pins are
joined by name to the benches, in place of the generated schematic. The drawn
sutrak_latch_1, with one emitter in every device, was run from
build/extracted/sutrak_latch_1.spice (``signoff extract signoff/sutrak.toml
sutrak_latch_1``) by ``python3 studies/window/window.py --netlist
build/extracted/sutrak_latch_1.spice --cell sutrak_latch_1 --swing-mv 250
--pt 1`` at commit 71f3733. Its figures are given below beside the schematic
point with the same emitter counts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Extracted
     - Schematic (Nx 1 everywhere)
   * - steer_hot (steer_hot_min)
     - 0.7963 (0.7895)
     - 0.7964 (0.7883)
   * - 2 GHz at tt
     - fails, 91 crossings, 104.5 mV
     - fails, 120 crossings, 106.5 mV
   * - 2 GHz at slow
     - fails, 120 crossings, 111.0 mV
     - fails, 158 crossings, 46.0 mV
   * - 50 GHz at slow
     - divides, 30 crossings, 213.8 mV
     - divides, 30 crossings, 223.7 mV

The extracted cell lies outside the window on the hot hold and both 2 GHz
runs, as its schematic does.


7 Checks and limits
===================

tests/test_window.py, run by ``tclsh tests/run.tcl``, holds the study's
cases. They cover a missing, garbled or out-of-window steer figure, an error
line in the log, a failing ngspice run, missing and garbled waveforms, the
stated swing passed to the divide rule (150 mV excursions pass at 250 mV and
fail at 350 mV), the window column at a steer of 0.849, 0.85 and 0.851, the
generated latches against the xschem netlists at the swing and PT ratio of
their descriptions and the schematics' emitter counts, a given netlist that
is missing, lacks the named cell or lacks a pin, and the plot's refusal of a
table with a missing column, a garbled value, a window flag that its figures
contradict or no line naming its run.

Three 50 GHz points near their floor (Vsw 350 mV, pt 1, 4 and 4; Vsw 250 mV,
pt 1, 4 and 1; Vsw 250 mV, pt 0.7, 3 and 6) were rerun by hand from the
study's own decks at half the time step. The smallest excursion moved by at
most 1.2 mV and no verdict changed.

The study was run on schematic latches at the unit tail only. Extracted cells
with the chosen nx, other tail currents, the vce and swing rows, and the
hold rows of the PT latch were not run here. Vsw 350 mV is the top of the
allowed swing range, where the on-side upper device's base-collector
junction is closest to forward bias.
