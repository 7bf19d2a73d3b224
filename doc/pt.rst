=======================
sutrak PT-ratio study
=======================

In a pretracking (PT) latch each load is split into R_L1 at VCC and R_L2 at
the collector, and the latching pair's collectors are placed at the tap
between them. The PT ratio is pt = R_L1/(R_L1 + R_L2). While the latch holds,
its outputs swing only pt·Vsw, so the latching pair switches a smaller
voltage and the tracking pair starts from a level closer to its next state.
This datasheet gives the highest dividing frequency of two-latch dividers
over pt at two tail currents and two swings, measured on cells that the
synthesiser draws and signoff extracts, as study 3 of the sutrak architecture
(Section 8.2). Each result is given as fmax(pt)/fmax(1) at equal tail current
and swing, beside the verdicts of every divider row.


1 Points and cells
==================

The sweep covers pt of 0.5, 0.6, 0.7, 0.8, 0.9 and 1.0, tail currents of
2500 and 1250 µA and Vsw of 250 and 350 mV, which is 24 points. Each point
is a latch description written by studies/synth.py and drawn by the
synthesiser in build/studies/pt/cells. ``signoff extract`` matches each
layout against a schematic netlist written from the same description before
it writes the extracted netlist, so every point is simulated as drawn and
LVS-clean.

The latching and clock pairs keep the current per emitter of the library's
latch (2500 µA over 3 and 4 emitters, or 833 and 625 µA, from the hold and
toggle window study), and a pair at tail current I takes
Nx = ceil(I/(current per emitter)) emitters. The tracking pair and the tail
take the synthesiser's default ceil(I/I_pk) with I_pk = 2.5 mA. The emitter
counts and resistors are listed below.

.. list-table::
   :header-rows: 1

   * - Role
     - Instances
     - 2500 µA
     - 1250 µA
   * - Tracking pair
     - XQD, XQDN
     - Nx 1
     - Nx 1
   * - Latching pair
     - XQL, XQLN
     - Nx 3
     - Nx 2
   * - Clock pair
     - XQCLK, XQCLKN
     - Nx 4
     - Nx 2
   * - Tail
     - XQTAIL
     - Nx 1
     - Nx 1
   * - Emitter resistor
     - XRE, XREN in parallel
     - 2 x 400 Ω
     - 2 x 800 Ω
   * - Load, Vsw 250 mV
     - R_L1 + R_L2
     - 100 Ω
     - 200 Ω
   * - Load, Vsw 350 mV
     - R_L1 + R_L2
     - 140 Ω
     - 280 Ω

R_L1 is pt·Vsw/I and R_L2 is (1 - pt)·Vsw/I. At pt 1 the load is one
resistor and the latching pair's collectors are the outputs. The point at
2500 µA, 250 mV and pt 1 has the description of sutrak_latch_1, and the point
at 2500 µA, 350 mV and pt 0.7 that of sutrak_ptlatch_1.


2 Benches and verdicts
======================

Every point is run as a divide-by-2 of two latches with the toggle and hold
benches of the hold and toggle window study (studies/window/toggle.inc and
hold.inc). VBIAS comes from the reference branch of the signoff fixture, with
its ideal current of 2.5 mA·itail_scale, so a 1250 µA tail is biased as it
would be in the library, through its doubled emitter resistor on the shared
rail. Every output is loaded with 5 fF, and the clock is a sine at B level
of 200 mV single-ended amplitude, scaled by itail_scale. The 156 runs of each
point are listed below.

.. list-table::
   :header-rows: 1

   * - Runs
     - Bench
     - Corner
     - Steps per input period
   * - 2 to 150 GHz in 2 GHz steps (75 runs)
     - toggle
     - tt (typical models, 27 °C, 3.3 V)
     - 100
   * - 2 to 150 GHz in 2 GHz steps (75 runs)
     - toggle
     - slow (wcs, 85 °C, 3.135 V)
     - 100
   * - 50 GHz, once at tt and once at slow
     - toggle
     - tt, slow
     - 200
   * - 2 GHz, once on wcs and once on typical models
     - toggle
     - 125 °C, 3.135 V, itail_scale 0.85
     - 100
   * - Held steer, once on wcs and once on typical models
     - hold
     - 125 °C, 3.135 V, itail_scale 0.85
     - 1 ps step

A toggle run covers 10 settling and 30 counted input cycles. A hold run
sets D, holds from 250 ps, flips D at 450 ps and reads the steer
(Vq - Vqn)/(2 VCC - Vq - Vqn) at 760 ps. A toggle run divides
when the differential output crosses zero exactly once per input cycle and
every excursion between two crossings reaches half the stated swing, as the
divider rows of the sutrak architecture (Section 6.3) require. fmax is the
highest frequency up to which every point of the sweep divides, and is 0 GHz
when the 2 GHz point fails. The table also gives the count of failing points
up to 50 GHz and the smallest excursion of the points up to 50 GHz that
divide.

A point meets every divider row (meets_rows) when all the conditions below
hold.

.. list-table::
   :header-rows: 1

   * - Row
     - Condition
   * - CELL_divides at tt and slow
     - no failing point from 2 to 50 GHz at either corner
   * - Half-step repeat
     - the 50 GHz point divides at half the step at both corners
   * - divides_hot_CELL
     - the hot 2 GHz point divides on wcs and on typical models
   * - hold_hot_CELL
     - both hot steers, as rounded to four places, are at least 0.85

The ratio columns divide the fmax of a point by the fmax of the pt-1 point at
the same tail current and swing, at the same corner. The study refuses a
ratio whose pt-1 point was not measured or has an fmax of 0 GHz.


3 Run and checks
================

The study's figures come from ``make pt-study``, which ran
``python3 studies/pt/pt.py --jobs 3`` at commit 9488295. Drawing and
extracting the 24 cells took 0.3 min of wall time and 0.5 CPU-minutes. The
3,744 ngspice runs took 32.1 min of wall time and 83.4 CPU-minutes, three at
once with one ngspice thread each, on a machine with 8 cores that was shared
with other work. One run found its operating point only with the second
solver setting of the hold and toggle window study (gmin 1e-9,
pt_i2500_vsw250_pt060 at the hot 2 GHz point on typical models). The
results are in studies/pt/pt.csv, whose first line names the command and
commit, and ``make pt-plot`` draws fmax(pt)/fmax(1) against pt into
build/studies/pt/pt.svg. ``make pt-study PT_JOBS=4`` was run again on a clean
clone at commit 720c624, with no build folder, and wrote every row of the
table unchanged (18.8 min of wall time and 74.7 CPU-minutes, four at once on
8 cores).

Two points carry the descriptions of library cells and check the study's
benches against signoff. The extracted netlists of pt_i2500_vsw250_pt100 and
pt_i2500_vsw350_pt070 equal those of sutrak_latch_1 and sutrak_ptlatch_1 in
build/extracted but for the cell name. The study
gives both points the figures that the sutrak cells datasheet reports from
signoff, as listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - pt_i2500_vsw250_pt100
     - sutrak_latch_1
     - pt_i2500_vsw350_pt070
     - sutrak_ptlatch_1
   * - fmax, tt and slow
     - 68 and 54 GHz
     - 68 and 54 GHz
     - 58 and 46 GHz
     - 58 and 46 GHz
   * - Hot steer, typical and wcs
     - 0.9694 and 0.9676
     - 0.969 and 0.968
     - 0.9609 and 0.9574
     - 0.961 and 0.957
   * - Hot 2 GHz excursion, typical and wcs
     - 200.8 and 213.1 mV
     - 200.8 and 213.1 mV
     - 274.0 and 290.4 mV
     - 274.0 and 290.4 mV

The tail current of the 1250 µA cells was checked by ``make pt-tail`` at
commit c796990, a DC operating point of both pt-1 latches at 250 mV on the
fixture's VBIAS at tt, transparent with D high. The 2500 µA latch draws
2.435 mA from its supply and swings 243.2 mV, and the 1250 µA latch draws
1.327 mA and swings 265.8 mV. Both swings agree with the supply current
times R_L within 0.5 mV. The 1250 µA latch draws 6 % more than its stated
tail current, where the 2500 µA latch draws 2.6 % less, because its tail
device runs at half the current density of the reference device and so
needs less Vbe. The swings
of the 1250 µA points are therefore about 6 % above their stated value,
while the divide rule keeps the floor at half the stated swing.

The 50 GHz verdict at half the step agrees with the study's step at 47 of 48
corner points. The exception is pt_i2500_vsw350_pt050 at tt, which fails with
a smallest excursion of 173.9 mV against a floor of 175 mV and divides at
half the step. ``python3 studies/pt/pt.py --edges --jobs 3`` at commit
c796990 then reran the last dividing and the first failing point of every
sweep at half the step (90 runs, build/studies/pt/edges.csv). Every last
dividing point still divides, and every first failing point of the pt-1
sweeps still fails. Three first failing points divide at half the step, each
less than 3.5 mV above its floor: pt_i2500_vsw350_pt050 at 50 GHz (tt),
pt_i1250_vsw250_pt060 at 52 GHz (tt) and pt_i1250_vsw250_pt080 at 44 GHz
(slow). The fmax of these three points is therefore at least one step higher
at half the step. This raises their ratios to at least 0.806, 0.929 and
0.957, which changes no conclusion of Section 4.

tests/test_pt.py, run by ``tclsh tests/run.tcl``, holds the study's cases.
One of them draws and extracts the library latch's description as a study
cell and compares it byte for byte with build/extracted/sutrak_latch_1.spice.


4 Results
=========

The ratios at tt are given below, each with its fmax in parentheses.

.. list-table::
   :header-rows: 1

   * - pt
     - 2500 µA, 250 mV
     - 2500 µA, 350 mV
     - 1250 µA, 250 mV
     - 1250 µA, 350 mV
   * - 0.5
     - 0.000 (0 GHz)
     - 0.774 (48 GHz)
     - 0.821 (46 GHz)
     - 0.840 (42 GHz)
   * - 0.6
     - 0.000 (0 GHz)
     - 0.903 (56 GHz)
     - 0.893 (50 GHz)
     - 0.920 (46 GHz)
   * - 0.7
     - 0.882 (60 GHz)
     - 0.935 (58 GHz)
     - 0.964 (54 GHz)
     - 0.960 (48 GHz)
   * - 0.8
     - 0.912 (62 GHz)
     - 0.935 (58 GHz)
     - 0.964 (54 GHz)
     - 0.960 (48 GHz)
   * - 0.9
     - 0.941 (64 GHz)
     - 0.935 (58 GHz)
     - 0.929 (52 GHz)
     - 0.960 (48 GHz)
   * - 1.0
     - 1.000 (68 GHz)
     - 1.000 (62 GHz)
     - 1.000 (56 GHz)
     - 1.000 (50 GHz)

The ratios at slow are given below in the same form.

.. list-table::
   :header-rows: 1

   * - pt
     - 2500 µA, 250 mV
     - 2500 µA, 350 mV
     - 1250 µA, 250 mV
     - 1250 µA, 350 mV
   * - 0.5
     - 0.000 (0 GHz)
     - 0.000 (0 GHz)
     - 0.000 (0 GHz)
     - 0.900 (36 GHz)
   * - 0.6
     - 0.000 (0 GHz)
     - 0.880 (44 GHz)
     - 0.870 (40 GHz)
     - 0.950 (38 GHz)
   * - 0.7
     - 0.852 (46 GHz)
     - 0.920 (46 GHz)
     - 0.913 (42 GHz)
     - 1.000 (40 GHz)
   * - 0.8
     - 0.889 (48 GHz)
     - 0.960 (48 GHz)
     - 0.913 (42 GHz)
     - 1.000 (40 GHz)
   * - 0.9
     - 0.926 (50 GHz)
     - 0.960 (48 GHz)
     - 0.913 (42 GHz)
     - 0.950 (38 GHz)
   * - 1.0
     - 1.000 (54 GHz)
     - 1.000 (50 GHz)
     - 1.000 (46 GHz)
     - 1.000 (40 GHz)

No PT point divides faster than the pt-1 point of its current and swing at
either corner. The closest are pt 0.7 and 0.8 at 1250 µA and 350 mV, which
equal the pt-1 point at slow (40 GHz) and reach 0.960 of it at tt. Across
swings the result is the same. The fastest PT point at 1250 µA (pt 0.7 or
0.8 at 250 mV, 54 and 42 GHz) stays below pt 1 at 250 mV (56 and 46 GHz). A
ratio of 0 means that the 2 GHz point fails. There the output crosses zero
34 to 107 times in 30 input cycles, so the latch toggles more than once on a
slow clock edge. At tt, 17 of the 18 PT sweeps that divide at 2 GHz end on an
excursion under half the stated swing, and pt 0.9 at 1250 µA and 350 mV ends
on 20 crossings in 30 cycles. Note that the floor is half the stated swing
at every pt, while a PT latch holds only pt·Vsw.

Only two points meet every divider row, both at pt 1 and 2500 µA:
pt_i2500_vsw250_pt100 and pt_i2500_vsw350_pt100. The rows that the other
points miss are listed below. A sweep that fails at 50 GHz fails there at
half the step too, except at pt_i2500_vsw350_pt050 at tt.

.. list-table::
   :header-rows: 1

   * - Tail, Vsw
     - pt
     - Rows missed
   * - 2500 µA, 250 mV
     - 0.9
     - hot 2 GHz divide on typical models (56 crossings)
   * - 2500 µA, 250 mV
     - 0.8
     - slow sweep at 50 GHz, hot 2 GHz divide on typical models
   * - 2500 µA, 250 mV
     - 0.7
     - slow sweep from 48 GHz, hot 2 GHz divide on both model sets
   * - 2500 µA, 250 mV
     - 0.5, 0.6
     - 2 GHz and further points of both sweeps (pt 0.5: 5 at tt and 18 at slow, pt 0.6: 1 and 6), hot 2 GHz divide and hot steer on both model sets (wcs and typical: 0.757 and 0.744 at pt 0.6, 0.254 and 0.177 at pt 0.5)
   * - 2500 µA, 350 mV
     - 0.8, 0.9
     - slow sweep at 50 GHz
   * - 2500 µA, 350 mV
     - 0.7
     - slow sweep from 48 GHz
   * - 2500 µA, 350 mV
     - 0.6
     - slow sweep from 46 GHz, hot 2 GHz divide on both model sets
   * - 2500 µA, 350 mV
     - 0.5
     - 2 GHz and 40 to 50 GHz at slow, 50 GHz at tt at the study's step only, hot 2 GHz divide on both model sets
   * - 1250 µA, 250 mV
     - 1.0
     - slow sweep from 48 GHz
   * - 1250 µA, 250 mV
     - 0.7 to 0.9
     - slow sweep from 44 GHz
   * - 1250 µA, 250 mV
     - 0.6
     - slow sweep from 42 GHz, hot 2 GHz divide on both model sets, hot steer on typical models (0.8453)
   * - 1250 µA, 250 mV
     - 0.5
     - 48 and 50 GHz at tt, 2 GHz and 36 to 50 GHz at slow, hot 2 GHz divide and hot steer on both model sets (0.672 and 0.655)
   * - 1250 µA, 350 mV
     - 1.0
     - slow sweep from 42 GHz
   * - 1250 µA, 350 mV
     - 0.6 to 0.9
     - tt sweep from 48 or 50 GHz, slow sweep from 40 or 42 GHz
   * - 1250 µA, 350 mV
     - 0.5
     - tt sweep from 44 GHz, slow sweep from 38 GHz, hot 2 GHz divide on typical models

At 2500 µA the PT latch holds its state at the hot point from pt 0.7 at
250 mV and from pt 0.5 at 350 mV. The only PT point that divides up to
50 GHz at slow is pt 0.9 at 250 mV, and it toggles more than once at the hot
2 GHz point on typical models. At 1250 µA no point of any PT ratio divides at 50 GHz at slow, so the
lower current cannot meet ptlatch_divides at this sizing, while the hot rows
hold from pt 0.7 at 250 mV and from pt 0.6 at 350 mV.

The 67-GHz static frequency divider paper (Section IV, Figs. 9 and 11)
measured its PT divider 10 to 17 % faster than its conventional one at
switching currents of 1.0 to 1.3 mA. That gain is not reproduced here. At
1250 µA, which the fixture's VBIAS turns into about 1.33 mA at tt, pt 0.6
reaches 0.893 and 0.920 of fmax(1) at tt (250 and 350 mV) and 0.870 and
0.950 at slow, and the best PT point of either swing reaches 0.964 at tt and
1.000 at slow. The schematic probe of the design review of the sutrak plan
(third round), with ideal loads and the same emitter counts, found pt 0.6 at
350 mV (68 and 58 GHz) level with pt 1 at 250 mV (66 and 58 GHz). On the
extracted cells the same two points reach 46 and 38 GHz against 56 and
46 GHz. The drawn PT latch therefore loses about a third of its schematic
fmax at both corners, where the conventional latch loses 15 % at tt and 21 %
at slow.


5 The library's PT latch
========================

No point under pt 1 meets every divider row, so sutrak_ptlatch_1 is not
re-chosen. It keeps pt 0.7, Vsw 350 mV and a 2500 µA tail, and
ptlatch_divides stays on the pending list of the signoff configuration with
the study's reason. The study ran with three latching emitters and four in
each clock device. At that point it gave 58 GHz at tt and 46 GHz at slow and
failed 48 and 50 GHz at slow, as ptlatch_toggle then did. The library's
latches have since taken two latching emitters and unequal clock devices
(the cells datasheet, Section 4), which this study does not sweep. The
closest point, pt 0.9 at 250 mV and 2500 µA,
divides at every gated point of both sweeps but fails the hot 2 GHz divide
on typical models, so moving to it would trade ptlatch_divides for
divides_hot_ptlatch.


6 Wiring share
==============

The wiring share of the library's two latches was measured on the capacitance
of Q, Q_N and the emitter nodes of the tracking pair (TRACK) and the latching
pair (HOLD). A 1 A AC current is driven into one node at a time at 1 GHz, at
tt, with the latch transparent and D high on the fixture's VBIAS, and the
node's capacitance is Im(I/V)/ω. The devices' share is read on the xschem
schematic, and the total on the netlist that ``signoff extract`` writes, so
the wiring is their difference. The drawn column sums the extracted
capacitors on the net, each coupling capacitor counted whole. The figures
below come from ``make wiring-share`` (``python3 studies/wiring/wiring.py
sutrak_latch_1 sutrak_ptlatch_1``) at commit 0290e2b, written to
studies/wiring/wiring.csv.

.. list-table::
   :header-rows: 1

   * - Cell
     - Net
     - Devices (fF)
     - Wiring (fF)
     - Total (fF)
     - Wiring share
     - Drawn (fF)
   * - sutrak_latch_1
     - Q
     - 21.78
     - 8.25
     - 30.02
     - 27.5 %
     - 8.43
   * - sutrak_latch_1
     - Q_N
     - 22.00
     - 7.00
     - 29.00
     - 24.1 %
     - 8.46
   * - sutrak_latch_1
     - TRACK
     - 7.20
     - 0.27
     - 7.46
     - 3.6 %
     - 3.83
   * - sutrak_latch_1
     - HOLD
     - 25.19
     - 5.60
     - 30.79
     - 18.2 %
     - 5.61
   * - sutrak_ptlatch_1
     - Q
     - 18.28
     - 8.61
     - 26.89
     - 32.0 %
     - 8.46
   * - sutrak_ptlatch_1
     - Q_N
     - 18.41
     - 7.35
     - 25.76
     - 28.5 %
     - 8.49
   * - sutrak_ptlatch_1
     - TRACK
     - 3.53
     - -0.83
     - 2.70
     - -30.8 %
     - 3.83
   * - sutrak_ptlatch_1
     - HOLD
     - 24.61
     - 5.60
     - 30.21
     - 18.5 %
     - 5.61

On HOLD, the off side's emitter node in this state, the probed wiring equals
the drawn sum within 0.2 %, and tests/test_wiring.py repeats that comparison
on sutrak_latch_1 and refuses it doubled, halved or with its sense swapped.
TRACK carries the conducting tracking device's emitter, whose collector
(Q_N) follows it with a gain of several, so the 3.83 fF drawn on it, much of
it coupling to Q_N and D, counts at (1 - gain) and the probe reads little or
even negative wiring. Q and Q_N read up to 1.5 fF below their drawn sums for
the same reason. The wiring is therefore a quarter to a third of the output
nodes' capacitance.

The same sizes divide as listed below on the schematic and on the
extraction, with the divider runs of Section 2 (studies/wiring/speeds.csv,
from the same run).

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic fmax, tt / slow
     - Extracted fmax, tt / slow
     - Extracted failures to 50 GHz, tt / slow
   * - sutrak_latch_1
     - 82 / 62 GHz
     - 68 / 54 GHz
     - 0 / 0
   * - sutrak_ptlatch_1
     - 72 / 56 GHz
     - 58 / 46 GHz
     - 0 / 2

The wiring costs the conventional latch 17 % of its fmax at tt and 13 % at
slow, and the PT latch 19 % and 18 %. On the schematic the PT latch divides
at every gated point at slow, so its two failures at slow come from the
wiring.
