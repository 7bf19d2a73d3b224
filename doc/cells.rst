=============
sutrak cells
=============

The first group of the library holds two CML latches on the sutrak_cml
template, a conventional latch (sutrak_latch_1) and a pretracking latch
(sutrak_ptlatch_1). Both run from one 3.3 V supply with a 2.5 mA tail fed
from the shared VBIAS rail, and both are transparent while CLK is high.
Every npn13G2 of both cells has one emitter at present, which the latch
sizing work will change.


1 Pins and levels
=================

Both latches have the pins listed below. The levels are those of the
signoff configuration, at a supply VCC.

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
the output's own swing. Every delay deck takes its operating point with D
equal to D_N, so the self-heating of the devices stands for a toggling cell
rather than one held state.

The grid and counts are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Input slews (20 to 80 %)
     - 3, 6 and 12 ps
   * - Output loads, on Q and Q_N each
     - 2, 6 and 15 fF
   * - Setup and hold
     - bisected 6 times in a window from -15 to 17 ps, whose ends must fail and pass
   * - Pin capacitance
     - charge over the swing, over both edges and both states of the other pair
   * - Static power
     - every voltage source, in each state of D and CLK
   * - Runs
     - 1,380 ngspice transients and operating points for both latches at both corners

The PT latch loses its state while holding, so it has no setup or hold to
bisect, and the characteriser leaves it out of the Liberty and the Verilog
until the latch sizing work. The Liberty gives no internal power, because a
CML cell draws its tail current whatever it does.

Where signoff's own charge-over-swing figure disagrees with the pin
capacitance of CLK and CLK_N, a small-signal AC analysis averaged over the
swing stands in (tests/char.tcl). It lies within 15 % of the characteriser's
figure at both corners.


3 Measured figures
==================

The figures come from the commit and run that the generated file names.
Delays and constraints are the Liberty's middle grid point (slew 6 ps, load
6 fF), and the highest divided clock is the fmax of the toggle bench, which
is 0 GHz where the 2 GHz point already fails.

.. include:: cells_tables.rst
