===============================
sutrak hold and toggle window
===============================

A sutrak latch holds its state through its latching pair and divides through
the same pair's hysteresis, so the emitter counts of the latching and clock
pairs are bounded from both sides. Too little current density in the clock
pair or too few latching emitters lose the held state at the hot point or
toggle more than once per cycle on a slow sinusoidal clock, and the hot point
at 85 % of the tail current is where that toggling is worst. Too many latching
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

Seven ngspice runs are taken at every point. Each bench feeds VBIAS from the
reference branch of the signoff fixture, with its ideal current of
2.5 mA·itail_scale drawn from ground, and loads every latch output with
5 fF. The hot point of the hold_hot and divides_hot rows is 125 °C, 3.135 V
and itail_scale 0.85, and those rows hold at both corners, so it is run on
wcs and on typical models. The runs are listed below.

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
   * - steer_hot_tt, steer_hot_tt_min
     - held steer of one latch
     - typical models, 125 °C, 3.135 V, itail_scale 0.85
     - steer_hot_tt ≥ 0.85
   * - div2_tt
     - two-latch divider, 2 GHz
     - typical models, 27 °C, 3.3 V, itail_scale 1
     - divides
   * - div2_slow
     - two-latch divider, 2 GHz
     - hbt, res and cap wcs, 85 °C, 3.135 V, itail_scale 1
     - divides
   * - div2_hot_tt
     - two-latch divider, 2 GHz
     - as steer_hot_tt
     - divides
   * - div2_hot_slow
     - two-latch divider, 2 GHz
     - as steer_hot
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
760 ps, which is 300 ps after the flip. The _min figure is its smallest value
from 450 to 760 ps, and the _set figure is the value at 440 ps, before the
flip.

The divider is the loop of benches/latch_toggle.sp on a differential sine
clock at B level (middle VCC - 0.995 V, 200 mV·itail_scale single-ended), with
the slave started holding a 1. At the hot point the clock amplitude is
therefore 170 mV, as in latch_hot. Each run covers 10 settling and 30 counted
input cycles at 100 steps per period. The waveform is judged by judge() of
benches/divide.py with the point's Vsw as the stated swing. A point divides
with exactly one zero crossing per input cycle and every excursion at least
half the stated swing, and the table records the count of crossings and the
smallest excursion.

A point is inside the window when both hot steers, as rounded to four places
in the table, are at least 0.85 and all five divider runs divide.


3 Run
=====

The figures of this datasheet come from ``make window-study``, which ran
``python3 studies/window/window.py --jobs 4`` at commit d13991f. The run took
9 min 12 s of wall time and 37 CPU-minutes for 2,016 ngspice runs, four at
once on a machine with 8 cores. The results are in studies/window/window.csv,
whose first line names the command and commit. ``make window-plot`` draws
build/studies/window/window.svg from that table.

Every deck raises the DC iteration limit (itl1) from 100 to 500 and gmin from
1e-12 to 1e-10, because single hot operating points failed every stepping
method at the defaults. Which runs fail moves with every setting tried, so a
run whose log reports no operating point is taken again with gmin 1e-9 and
then with gmin 1e-10 and noopiter. One run of this study needed the second
setting (Vsw 250 mV, pt 1, latching Nx 5, clock Nx 5, div2_hot_slow). On
four runs that converge either way, gmin 1e-10 moved the steer by 1e-6 and
the smallest excursion by less than 0.2 µV. Against the previous run at
commit 2888aa7, the four runs per point that both studies take agree in every
verdict. Three steers moved by 0.0001, one failing 50 GHz run lost one of its
25 crossings and no excursion moved by more than 1.0 mV.

Note that every run except 188 of the 288 div2_tt runs prints the HBT model's
message that its temperature limiting function received NaN, and 22 runs warn
of a singular matrix during gmin stepping, before the operating point
converges. These are not taken as errors, while any line that ngspice prints
as an error, a failed measurement or an aborted or too-small-step run fails
the study.


4 Results
=========

The points inside the window are given below. No PT point is inside at either
swing.

.. list-table::
   :header-rows: 1

   * - Vsw
     - pt
     - Latching Nx
     - Clock Nx
   * - 250 mV
     - 1
     - 3
     - 3 to 6
   * - 250 mV
     - 1
     - 4
     - 2 to 6
   * - 350 mV
     - 1
     - 2
     - 2 to 6
   * - 350 mV
     - 1
     - 3
     - 1 to 6
   * - 350 mV
     - 1
     - 4
     - 4 to 6

The count of points inside each panel and the constraints that bound it are
given below.

.. list-table::
   :header-rows: 1

   * - Vsw
     - pt
     - Inside
     - Bounding constraints
   * - 250 mV
     - 1
     - 9
     - From below the 2 GHz run at the hot point on typical models, which fails with two latching emitters at every clock Nx and with three at clock Nx 1 and 2. From above the 50 GHz run, which fails with five or more latching emitters.
   * - 250 mV
     - 0.7
     - 0
     - The 50 GHz run divides only with three or fewer latching emitters. The hot 2 GHz run at wcs divides only with five or more latching emitters, and on typical models only with six and clock Nx 4 or more.
   * - 250 mV
     - 0.6
     - 0
     - No point divides at 50 GHz at slow. The hot steer on typical models is at most 0.841, and at wcs it reaches 0.85 only with six latching and four or more clock emitters.
   * - 250 mV
     - 0.5
     - 0
     - The hot steer is at most 0.699, and no point divides at 50 GHz at slow.
   * - 350 mV
     - 1
     - 14
     - From below the hot 2 GHz runs, which fail with one latching emitter at every clock Nx and with two at clock Nx 1. From above the 50 GHz run, which fails with five or more latching emitters and with four at clock Nx 3 or less.
   * - 350 mV
     - 0.7
     - 0
     - The 50 GHz run divides only with three or fewer latching emitters, where the hot 2 GHz run on typical models fails at every clock Nx. With four latching emitters and clock Nx 4 or more both hot runs divide, but the smallest 50 GHz excursion is 164.3 mV against a floor of 175 mV.
   * - 350 mV
     - 0.6
     - 0
     - The 50 GHz run divides only with three or fewer latching emitters, and none of those points divides at 2 GHz at the hot point. Both hot runs divide only with five latching emitters and clock Nx 5 or more, or six and clock Nx 3 or more.
   * - 350 mV
     - 0.5
     - 0
     - The 50 GHz run divides only with two or fewer latching emitters, where the hot steer is at most 0.804. The hot 2 GHz run on typical models divides at no point.

The hot 2 GHz runs removed 21 points from the window of the previous run, and
every one of them fails div2_hot_tt. The run at wcs fails at 17 of them and
passes at four (Vsw 250 mV, pt 1, latching and clock Nx 2 and 6, and 3 and 2;
Vsw 350 mV, pt 0.7, 3 and 5, and 3 and 6). No point of the sweep fails the
hot run at wcs and passes it on typical models, so the typical run is the
binding one. A failing hot run most often crosses zero 60, 90, 120 or 180
times in 30 cycles, which is two to six crossings per cycle. At 60 crossings
with excursions of nearly the full swing, as in the extracted cells of
Section 6, the output toggles at the input frequency. The steer on typical models is
higher than at wcs at every conventional point and never decides a window
verdict, but at Vsw 250 mV and pt 0.6 it stays below 0.85 where the wcs steer
passes.

The latching pair sets both edges of the window, and the clock pair moves the
steer most. At Vsw 250 mV and pt 1 with one latching emitter the steer at wcs
rises from 0.796 at clock Nx 1 to 0.907 at clock Nx 6. The 2 GHz runs at tt
and at slow (27 and 85 °C, full tail) agree at every point but two, where the
run at slow fails. A PT ratio below 1 lowers the held steer and needs more
latching emitters to divide at 2 GHz at the hot point, which the 50 GHz run
does not allow at any PT ratio swept.

The probe point of the design review's second round (Vsw 250 mV, pt 1,
latching Nx 2, clock Nx 3) read a steer of 0.95 there with ideal loads, and
reads 0.957 here with rppd loads. It is now outside the window, because both
hot 2 GHz runs fail (90 crossings on typical models, 64 at wcs).


5 Conventional latch
====================

The points of the conventional latch with the largest hot steer margin that
still divide at 50 GHz at slow are listed below. All of them are inside the
window. The margin is taken on the smaller of the two hot steers, and the
smallest 50 GHz excursion is given against its floor of half the stated
swing.

.. list-table::
   :header-rows: 1

   * - Vsw
     - Latching Nx
     - Clock Nx
     - steer_hot
     - steer_hot_tt
     - Hot 2 GHz excursion, typical
     - 50 GHz excursion
     - Floor
   * - 250 mV
     - 4
     - 6
     - 0.9731
     - 0.9744
     - 202.6 mV
     - 183.5 mV
     - 125 mV
   * - 250 mV
     - 4
     - 5
     - 0.9722
     - 0.9736
     - 201.4 mV
     - 181.5 mV
     - 125 mV
   * - 250 mV
     - 3
     - 6
     - 0.9704
     - 0.9717
     - 202.7 mV
     - 226.9 mV
     - 125 mV
   * - 250 mV
     - 3
     - 5
     - 0.9694
     - 0.9708
     - 201.4 mV
     - 225.8 mV
     - 125 mV
   * - 350 mV
     - 4
     - 6
     - 0.9821
     - 0.9858
     - 303.4 mV
     - 197.0 mV
     - 175 mV
   * - 350 mV
     - 3
     - 6
     - 0.9815
     - 0.9853
     - 303.5 mV
     - 281.8 mV
     - 175 mV
   * - 350 mV
     - 4
     - 5
     - 0.9812
     - 0.9850
     - 300.6 mV
     - 189.1 mV
     - 175 mV
   * - 350 mV
     - 2
     - 6
     - 0.9802
     - 0.9843
     - 304.7 mV
     - 329.3 mV
     - 175 mV

Four latching emitters give the largest steer but sit one step below the
50 GHz edge, since five fail there at every clock Nx. Three latching emitters
cost at most 0.003 of steer and add 43 mV (Vsw 250 mV) and 85 mV (Vsw
350 mV) to the smallest 50 GHz excursion. At Vsw 250 mV two latching emitters
no longer divide at the hot point on typical models at any clock Nx, so three
is the lower edge there. Note that latching Nx 3 with clock Nx 3 is marginal (Section 7), so
clock Nx 4 or more is needed for margin.


6 Extracted cells
=================

window.py also takes a given latch netlist and subcircuit name, whose pins are
joined by name to the benches, in place of the generated schematic. Three
extracted cells were run this way at commit d13991f, each by
``python3 studies/window/window.py --netlist NETLIST --cell CELL --swing-mv
VSW --pt PT`` with its own --table. The cells are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Vsw
     - pt
     - Latching Nx
     - Clock Nx
     - Netlist
   * - sutrak_latch_1
     - 250 mV
     - 1
     - 2
     - 3
     - signoff extract of the latch sizing descriptions, not yet committed
   * - sutrak_ptlatch_1, candidate A
     - 350 mV
     - 0.7
     - 3
     - 3
     - signoff extract of a PT latch candidate
   * - sutrak_ptlatch_1, candidate B
     - 350 mV
     - 0.7
     - 2
     - 5
     - signoff extract of a PT latch candidate

The figures of the three cells are given below. A divider entry gives the
verdict, the count of zero crossings in 30 cycles and the smallest excursion.

.. list-table::
   :header-rows: 1

   * - Figure
     - sutrak_latch_1
     - PT candidate A
     - PT candidate B
   * - steer_hot (min, set)
     - 0.9565 (0.9544, 0.9729)
     - 0.9527 (0.9505, 0.9751)
     - 0.9508 (0.9484, 0.9670)
   * - steer_hot_tt (min, set)
     - 0.9592 (0.9573, 0.9739)
     - 0.9571 (0.9550, 0.9772)
     - 0.9544 (0.9520, 0.9695)
   * - 2 GHz at tt
     - divides, 30, 253.9 mV
     - divides, 30, 349.5 mV
     - divides, 30, 354.6 mV
   * - 2 GHz at slow
     - divides, 30, 261.1 mV
     - divides, 30, 359.0 mV
     - divides, 30, 363.4 mV
   * - 2 GHz hot, typical
     - fails, 60, 197.6 mV
     - fails, 39, 127.5 mV
     - fails, 60, 191.6 mV
   * - 2 GHz hot, wcs
     - divides, 30, 209.9 mV
     - divides, 30, 288.6 mV
     - divides, 30, 285.8 mV
   * - 50 GHz at slow
     - divides, 30, 220.1 mV
     - fails, 30, 149.9 mV
     - divides, 30, 214.6 mV
   * - Window
     - outside
     - outside
     - outside

All three cells fail the 2 GHz divide at the hot point on typical models, so
none meets divides_hot_latch or divides_hot_ptlatch at tt. Candidate A also
misses the 50 GHz floor of 175 mV. The schematic points with the same swing,
PT ratio and emitter counts fail both hot 2 GHz runs, as listed below, so the
extracted cells divide better at wcs than their schematics but still fail on
typical models.

.. list-table::
   :header-rows: 1

   * - Figure
     - Vsw 250 mV, pt 1, Nx 2 and 3
     - Vsw 350 mV, pt 0.7, Nx 3 and 3
     - Vsw 350 mV, pt 0.7, Nx 2 and 5
   * - steer_hot, steer_hot_tt
     - 0.9565, 0.9592
     - 0.9527, 0.9571
     - 0.9509, 0.9544
   * - 2 GHz hot, typical
     - fails, 90, 83.6 mV
     - fails, 90, 109.8 mV
     - fails, 90, 94.5 mV
   * - 2 GHz hot, wcs
     - fails, 64, 2.7 mV
     - fails, 75, 0.4 mV
     - fails, 90, 117.6 mV
   * - 50 GHz at slow
     - divides, 30, 244.9 mV
     - divides, 30, 216.7 mV
     - divides, 30, 248.6 mV

The one-emitter sutrak_latch_1 of the previous run was not run again.

Both latch descriptions now take three latching and four clock emitters,
the conventional latch at 250 mV and the PT latch at 350 mV and pt 0.7.
Their extracted cells, as ``make char`` writes them into build/extracted/,
were run by ``python3 studies/window/window.py --netlist
build/extracted/CELL.spice --cell CELL --swing-mv VSW --pt PT`` with their
own --table, with the results below.

.. list-table::
   :header-rows: 1

   * - Figure
     - sutrak_latch_1
     - sutrak_ptlatch_1
   * - steer_hot, steer_hot_tt
     - 0.9676, 0.9694
     - 0.9574, 0.9609
   * - 2 GHz at tt and at slow
     - divides, 256.5 and 263.7 mV
     - divides, 351.9 and 361.4 mV
   * - 2 GHz hot, typical and wcs
     - divides, 200.8 and 213.1 mV
     - divides, 274.0 and 290.4 mV
   * - 50 GHz at slow
     - divides, 30, 178.8 mV
     - fails, 30, 149.2 mV
   * - Window
     - inside
     - outside

The conventional latch is inside the window on its extracted cell. The
study's point with three and three emitters changed its hot verdict at half
the time step, so the clock pair takes four. No PT point of the study is
inside the window, and the PT latch keeps the point that meets every row
but speed. Its 50 GHz point at slow leaves 149.2 mV against the 175 mV
floor, while two latching emitters, fast enough there, toggle at the input
frequency at the hot point on typical models. The hot divide and the 50 GHz
point at slow therefore close the window for the PT latch.

Both library latches have since taken two latching emitters and one emitter
in the clock device under the tracking pair. The clock device under the
latching pair has two emitters in sutrak_latch_1 and three in
sutrak_ptlatch_1, unequal clock devices that this study does not sweep
(the cells datasheet, Section 4).


7 Checks and limits
===================

tests/test_window.py, run by ``tclsh tests/run.tcl``, holds the study's
cases. They cover a missing, garbled or out-of-window steer figure, an error
line in the log, a failing ngspice run, the retry of a run without an
operating point (taken on the second setting, refused after the third, never
retried for another error), missing and garbled waveforms, the stated swing
passed to the divide rule (150 mV excursions pass at 250 mV and fail at
350 mV), the window column at either steer of 0.849, 0.85 and 0.851 and with
only div2_hot_tt or only div2_hot_slow failing, a row or a judgement missing
any of the seven results, the generated latches against the xschem netlists
at the swing and PT ratio of their descriptions and the schematics' emitter
counts, a given netlist that is missing, lacks the named cell or lacks a pin,
the plot's smaller steer in each order, and the plot's refusal of a table
with a missing column, a garbled value, a window flag that its figures
contradict or no line naming its run.

Both hot 2 GHz runs of every point inside the window, and the typical run of
three failing points near its edge, were rerun by hand from the study's own
decks at half the time step. Every verdict held but one. Vsw 250 mV, pt 1,
latching Nx 3, clock Nx 3 divides on typical models at the study's step and
gives 33 crossings at half and at a quarter of it, so that point is marginal.
At the other points inside the window the smallest excursion moved by at most
0.5 mV. The extracted cells' failures on typical
models hold at half the step (60, 43 and 60 crossings). Three 50 GHz points
near their floor were rerun the same way after the previous run (commit
2888aa7), and their smallest excursion moved by at most 1.2 mV with no
verdict changed.

The study was run on schematic latches at the unit tail and on the three
extracted cells above. Other tail currents, the vce and swing rows, and the
hold rows of the PT latch were not run here. Vsw 350 mV is the top of the
allowed swing range, where the on-side upper device's base-collector junction
is closest to forward bias.
