====================
sutrak swing study
====================

Every sutrak cell sets its single-ended swing through its load resistor,
R_L = Vsw/I_tail, at a fixed tail current. A smaller swing gives a smaller
RC at the output and a shorter delay, but it also leaves the latching pair
less voltage to hold with and the pairs less voltage to switch the tail
fully. The library started at the paper's 250 mV, and this datasheet
re-chooses Vsw from a sweep of 150 to 350 mV on extracted cells, as study 1
of the sutrak architecture (Section 8.2). The hot rows of the specification
must still hold at the chosen value.


1 Cells under test
==================

Each point is the library's own description of sutrak_latch_1 and
sutrak_mux2_1 with only swing_mv changed. studies/swing/swing.py reads both
descriptions through tclsh, and studies/synth.py writes the point's
descriptions and schematics, draws the cells with the synthesiser and runs
``signoff extract``, which matches each layout against its schematic before
it writes the netlist. The sizes are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tail
     - Emitters
     - Loads
   * - swing_latch_VSW
     - 2.5 mA, one emitter
     - tracking 1, latching 3, clock 4
     - R_L = Vsw/2.5 mA, pt 1
   * - swing_mux_VSW
     - 2.5 mA, one emitter
     - data 1, select 1
     - R_L = Vsw/2.5 mA

The load is 60, 80, 100, 120 and 140 Ω at Vsw 150, 200, 250, 300 and
350 mV. The netlists of the 250 mV point equal those of sutrak_latch_1 and
sutrak_mux2_1 in build/extracted line for line once the subcircuit name is
replaced (compared with diff after the run of Section 3).


2 Benches
=========

Every bench feeds VBIAS from the reference branch of the signoff fixture.
The delay decks read it from the signoff configuration, and the latch pair
benches carry the same lines. Data inputs are at
level A and swing the point's own Vsw below VCC. The clock and select pairs
are at level B, high at VCC - 0.87 V as in the signoff levels, and also swing
the point's own Vsw, because the follower pair that drives them passes the
library's swing. The runs of one point are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Runs
     - Corners
     - Bench
   * - Latch D to Q, rise and fall
     - 4
     - tt, slow
     - transparent latch, CLK high
   * - Mux A to Y, rise and fall
     - 4
     - tt, slow
     - S low, B held at A's first state, as in mux2_delay
   * - Latch pair divide, 2 to 150 GHz in 2 GHz steps
     - 150
     - tt, slow
     - latch pair of studies/pair.py, 5 fF loads, 200 mV sine clock
   * - 50 GHz at half the step
     - 2
     - tt, slow
     - as above, 200 steps a period
   * - Hot hold steer and hot 2 GHz divide
     - 4
     - 125 °C, 3.135 V, itail_scale 0.85, wcs and typical models
     - as above
   * - Hot 2 GHz divide at half the step
     - 2
     - as above
     - as above, 200 steps a period

A point therefore takes 166 ngspice runs, each on one thread.

The delay decks follow benches/mux2_delay.sp. Every differential pair is
balanced until 20 ps, so that the operating point stands for the average
heating of a toggling cell, and the state is set at 30 ps. The moving input
ramps from 0 to 100 % in 10 ps from 150 ps, which is the 6 ps slew (20 to
80 %) of the tables' middle entry, each output carries 6 fF, and the run
stops at 250 ps with a largest step of 0.5 ps. The delay is taken from the input's
differential zero crossing to the output's. The same run gives the true
output's crossing of its own middle level, which is the characteriser's
measure, and the settled differential output 5 ps before the edge and
before the stop. The swing ratio of a cell is the smallest of those four
settled levels over Vsw. A run is refused when ngspice reports an error, a
figure is missing, garbled or printed twice, the input or the output does
not settle at least half the swing away from zero on each side in the
direction of its edge, or a delay lies outside the 100 ps after the edge.

The latch pair runs are those of studies/pair.py, judged by benches/divide.py
with the point's Vsw as the stated swing. A point divides when the output
crosses zero once per input cycle and every excursion reaches half the
stated swing.


3 Run
=====

The figures of this datasheet come from ``make swing-study``, which ran
``python3 studies/swing/swing.py --jobs 3`` at commit 6f4929a. It drew and
extracted 10 cells and took 830 ngspice runs, three at once on a machine
with 8 cores, in 6.8 min of wall time and 16.5 CPU-minutes. The results are
in studies/swing/swing.csv, whose first line names the command and commit.
The two earlier full runs, at commits 1599998 and f46f0a1, gave the same
value in every column that they share. ``make swing-study`` was run again on
a clean clone at commit 720c624, with no build folder, and wrote every row
of the table unchanged (5.0 min of wall time and 14.5 CPU-minutes).


4 Results
=========

The figures against Vsw are given below. The latch and the mux are
mirror-symmetric and their operating points balanced, so rise and fall
agree within 0.0011 ps, and the rise is given. A divider entry gives the
verdict and its smallest excursion.

.. list-table::
   :header-rows: 1

   * - Figure
     - 150 mV
     - 200 mV
     - 250 mV
     - 300 mV
     - 350 mV
   * - Latch D to Q, tt
     - 3.624 ps
     - 4.162 ps
     - 4.586 ps
     - 4.962 ps
     - 5.339 ps
   * - Latch D to Q, slow
     - 4.322 ps
     - 4.936 ps
     - 5.445 ps
     - 5.896 ps
     - 6.362 ps
   * - Mux A to Y, tt
     - 2.131 ps
     - 2.130 ps
     - 2.290 ps
     - 2.449 ps
     - 2.589 ps
   * - Mux A to Y, slow
     - 2.866 ps
     - 2.692 ps
     - 2.790 ps
     - 2.950 ps
     - 3.107 ps
   * - Latch swing ratio, tt and slow
     - 0.856, 0.811
     - 0.948, 0.944
     - 0.969, 1.001
     - 0.971, 1.014
     - 0.972, 1.018
   * - Mux swing ratio, tt and slow
     - 0.750, 0.633
     - 0.917, 0.868
     - 0.960, 0.973
     - 0.965, 1.002
     - 0.967, 1.010
   * - Latch pair fmax, tt and slow
     - 66, 46 GHz
     - 70, 54 GHz
     - 68, 54 GHz
     - 66, 52 GHz
     - 62, 50 GHz
   * - Failures up to 50 GHz, tt and slow
     - 0, 2
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Smallest excursion up to 50 GHz, tt and slow
     - 128.7, 85.8 mV
     - 187.2, 142.5 mV
     - 225.2, 178.8 mV
     - 252.8, 195.2 mV
     - 274.0, 196.0 mV
   * - 50 GHz at half the step, slow
     - fails, 51.8 mV
     - 145.2 mV
     - 181.8 mV
     - 198.2 mV
     - 199.3 mV
   * - Hot steer, wcs and typical
     - 0.7772, 0.7600
     - 0.9348, 0.9318
     - 0.9676, 0.9694
     - 0.9764, 0.9800
     - 0.9790, 0.9833
   * - Hot 2 GHz, wcs and typical
     - fails, 14.5 and 10.5 mV
     - 163.4, 153.3 mV
     - 213.1, 200.8 mV
     - 267.6, 251.4 mV
     - 319.7, 300.0 mV
   * - Hot 2 GHz at half the step, wcs and typical
     - fails, 14.5 and 10.2 mV
     - 163.4, 153.3 mV
     - 213.1, 200.7 mV
     - 267.6, 251.3 mV
     - 319.6, 299.9 mV
   * - Divider and hot rows
     - not met
     - met
     - met
     - met
     - met
   * - Rule
     - fails
     - fails (mux swing at slow)
     - chosen
     - qualifies
     - fails (excursion at slow)

The latch's delay falls with the load resistor at both corners, by 9.3 %
from 250 to 200 mV and by 21 % from 250 to 150 mV. The mux's delay falls
only down to 200 mV, and at slow it rises again below that. Its select pair
has one emitter and does not steer the whole tail on a select swing of
200 mV or less, so current stays in the unselected data pair and takes swing
off the output. With S and S_N kept 250 mV apart, the 200 mV mux swings 0.938
(tt) and 0.919 (slow) of Vsw with delays of 2.085 and 2.560 ps, against 0.917
and 0.868 with a 200 mV select. Those two runs were the study's own Vsw
200 mV mux decks (mux_tt_rise and mux_slow_rise) with only S and S_N
changed, run by ``ngspice -b run.sp`` at commit f46f0a1.

At 150 mV the latch pair no longer holds at the hot point (steer 0.76 on
typical models) and fails at 48 and 50 GHz at slow, so it meets none of the
divider rows. From 200 mV up every row holds. fmax peaks at 200 mV (70 GHz
at tt) and falls towards 350 mV as the load resistor grows. No point reaches
the 100 GHz of the latch_fmax stretch row.


5 Choice rule
=============

A point qualifies when all of the following hold.

* Its latch pair meets every divider row (no failure up to 50 GHz at tt
  and at slow, the 50 GHz point divides at half the step, and both hot
  2 GHz points divide), and both hot 2 GHz points also divide at half the
  step.
* Both hot steers are at least 0.90, which is 0.05 inside the 0.85 of the
  hold_hot rows.
* Each swing ratio of both cells at tt and at slow is within 0.90 to 1.10,
  which is 0.05 inside the 0.85 to 1.15 of the swing rows.
* Every smallest excursion of the divide points (up to 50 GHz at tt and at
  slow, the 50 GHz runs at half the step and the four hot 2 GHz runs)
  reaches 0.6 Vsw, against the half swing that the divide rule asks for.

Of the qualifying points, the one with the lowest latch D to Q at slow (the
larger of rise and fall) is taken. A qualifying point whose delay is within
2 % of that lowest one counts as equally fast, and the largest swing among
them is taken for its hold and noise margin.

The latch's D to Q ranks the points because the library's speed is set by
its latch loops (the dividers and the mux-latch). The rule asks for margin
rather than the bare row bounds because the hold and toggle window study
found the hold and the 2 GHz divide closest to failing at the hot point,
because the design review of the sutrak plan (second round, row 33) found
verdicts near the half-swing floor that turn on the time step, and because
the swing ratio here is read in a transient rather than at the DC point of
the swing rows, which reads up to 1.8 % higher (Section 6). The swing rows
are gated at tt and at slow only, while mux2_dc reads 4 % less swing at
125 °C and 3.135 V than at the tt corner (0.928 against 0.967, ``signoff sim
signoff/sutrak.toml mux2_dc --corner tt`` at commit a6cb9ef). A margin of
0.05 covers both, and the hot steer takes the same margin.

The rule chooses 250 mV, so the library keeps its swing. 200 mV would be
9.3 % faster in the latch and 3.5 % faster in the mux at slow, and it meets
every other condition (steer 0.9318, smallest excursion 142.5 mV against
120 mV), but the mux's swing at slow is 0.868, 0.018
above the swing row's 0.85 and 0.032 short of the rule's 0.90. The margins
of 250 mV against the rows and the rule are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - 250 mV
     - Row
     - Rule
   * - Hot steer, wcs and typical
     - 0.9676, 0.9694
     - 0.85
     - 0.90
   * - Latch swing ratio, tt and slow
     - 0.9694, 1.0006
     - 0.85 to 1.15
     - 0.90 to 1.10
   * - Mux swing ratio, tt and slow
     - 0.9600, 0.9734
     - 0.85 to 1.15
     - 0.90 to 1.10
   * - Smallest excursion up to 50 GHz, tt and slow
     - 225.2, 178.8 mV
     - 125 mV
     - 150 mV
   * - 50 GHz at half the step, tt and slow
     - 226.3, 181.8 mV
     - 125 mV
     - 150 mV
   * - Hot 2 GHz, wcs and typical
     - 213.1, 200.8 mV
     - 125 mV
     - 150 mV
   * - Hot 2 GHz at half the step, wcs and typical
     - 213.1, 200.7 mV
     - 125 mV
     - 150 mV

The closest margin of 250 mV to the rule is the smallest excursion at slow,
28.8 mV above 0.6 Vsw and 53.8 mV above the row's floor. Of the ratios, the
mux's swing at tt is closest, 0.060 above the rule's 0.90. 300 mV qualifies
too, but it is 8.3 % slower in the latch at slow, and 350 mV misses the
excursion margin at 50 GHz at slow (196.0 mV against 210 mV).

The choice turns on the swing margin. The run at commit f46f0a1 held the swing
ratios to the rows' bare bounds and chose 200 mV with the same figures. A
mux whose select pair switches fully on 200 mV would also move the choice
to 200 mV. The select pair's emitter count was not swept here.


6 Checks
========

The 250 mV point is drawn from the library's own descriptions, so its
figures at tt and slow must agree with the library's characterised and
signed-off figures at the same slew and load. tests/test_swing.py holds that
comparison, against the Liberty for the latch's own-middle crossing and
against signoff's benches for the rest. The figures compared are given
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Study, 250 mV
     - Library
     - Apart
     - Allowed
   * - Latch D to Q rise, Q's middle, tt and slow
     - 4.8636, 5.7617 ps
     - 4.8744, 5.7724 ps
     - -0.22, -0.19 %
     - 1 %
   * - Latch D to Q fall, Q's middle, tt and slow
     - 4.3866, 5.2075 ps
     - 4.3970, 5.2212 ps
     - -0.24, -0.26 %
     - 1 %
   * - Mux A to Y, tt and slow
     - 2.2902, 2.7903 ps
     - 2.2902, 2.7903 ps
     - 0.00, 0.00 %
     - 1 %
   * - Latch swing ratio, tt and slow
     - 0.9694, 1.0006
     - 0.9728, 1.0081
     - -0.35, -0.74 %
     - 3 %
   * - Mux swing ratio, tt and slow
     - 0.9600, 0.9734
     - 0.9669, 0.9913
     - -0.72, -1.81 %
     - 3 %

The latch's library figures are the (6 ps, 6 fF) entries of Q's D arc in
lib/sutrak_tt.lib and lib/sutrak_slow.lib, which ``make char`` at commit
a6cb9ef rebuilds unchanged. The mux's are a_rise_ps and a_fall_ps of
``signoff sim signoff/sutrak.toml mux2_delay --corner CORNER`` and the swing
ratios are those of latch_dc and mux2_dc, run the same way on the extracted
cells of that build. The remaining difference of the latch comes from its
clock pair, which the characteriser holds high from the start while the
study balances it for the operating point. The study's own 250 mV rise deck
with CLK held high from the start gives 4.8744 ps at tt, equal to the
Liberty (``ngspice -b run.sp`` at commit 6f4929a, CLK and CLK_N changed
only), and moves the differential D to Q by 0.2 %. The single-ended rise of Q is
0.48 ps slower than its fall, so a swapped edge fails the comparison, and
the test also refuses the study's figures with rise and fall swapped or
doubled. The differential D to Q lies between the two single-ended crossings
at every point (4.387 < 4.586 < 4.864 ps at 250 mV, tt), and it is read by
the same measurement code as the mux's A to Y, which matches mux2_delay.
The test also runs the current decks on the library's extracted cells at tt
and compares them with the same figures. Every case of tests/test_swing.py
passed in ``tclsh tests/run.tcl`` at commit 090d439 (42 cases).

The other cases of tests/test_swing.py cover the delay log (a missing,
garbled or doubled figure, a missing crossing with and without ngspice's
error line, a rise log read as a fall and the other way round, a settled
level just inside and just past half the swing on each side, and a delay
just inside and past its window), the smallest settled level on either
edge and side, a missing delay or hot run, and the rule just inside and
just past each bound (each hot steer at 0.9000 and 0.8999, each swing ratio
at 0.90, 0.8999, 1.10 and 1.1001, each excursion at 0.6 Vsw and 0.1 mV
under it, a missing excursion, a divider row or hot half-step run not met).
The choice is tested with the faster point at the lower and at the higher
swing, each just inside and just past the 2 % band, with the fastest point
failing the rule, with no point qualifying, and with a point missing or
doubled. The committed table is read back, and the rule must give its rule
and chosen columns again.


7 Limits
========

The study sweeps the swing at the unit tail with the library's emitter
counts. The vce rows, the PT latch, the follower pair and the driver were
not run at other swings. At 350 mV the on-side upper device's
base-collector junction is closest to forward bias, and a smaller swing
lowers the largest Vce of an upper pair (Vbe + Vsw, off). The swing ratio is read from the delay
runs, not from the DC swing benches. The latch pair's divider figures use
the benches' fixed 200 mV sine clock at every point.
