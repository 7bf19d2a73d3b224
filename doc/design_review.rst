====================
sutrak design review
====================

The design review of the plan took the sutrak plan against the customer's
requirements in three rounds. The first worked concrete cases through the plan
by hand calculation and short ngspice checks. The second took two cases sent
in after the first round, with short ngspice runs on schematic latches and on
the drawn sutrak_latch_1 as extracted by signoff. The third checked the first
release as landed with decks written apart from the project's benches. Each finding was fixed in
the plan, and section numbers in the tables refer to the sutrak architecture.

The figures in the failing cases are the review's own. Rows 16 to 18 and 26
to 30 come from short runs outside the project's code, with ideal load
resistors where a schematic was used, and the hold and toggle window study
(the sutrak architecture, Section 8.2) is to repeat them on the project's
cells.

Every specification row named under "Covered by" is written into the locked
limits. "Pending" means that the row, check or fault is on the pending list
of the signoff configuration, with its reason, and is not judged yet. At the
commit that adds this paragraph, ``signoff run signoff/sutrak.toml`` passes
its drc, abutment, lvs, pex, lef, original and rebuilt checks on both latches
and the fill cells, its routed check on the demo block, and logic, liberty
and arcs on sutrak_latch_1 but for the pending capacitance of CLK and CLK_N.
Its drc catches the planted fault of a rule value read one step below the
rule (tests/faults/rule_one_step_below.patch).


1 First round
=============

The first round's findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The driver's dump transistor (collector on VCC, base at B level) sits
       at Vce = 2 Vbe in both states, 1.84 V at -40 °C, so vce_ocdrv fails at
       every corner.
     - blocker
     - No dump transistor. The tail is switched at its foot by an
       sg13_lv_nmos on EN at the 1.2 V CMOS level (Sections 2.3 and 2.5).
     - vce_ocdrv, met at every point, worst 1.594 V at tt, 125 °C and
       3.465 V (ocdrv_dc, ``make check`` at commit 37ff27b)
   * - 2
     - With a B-level enable the disabled output pair still carries
       I_tail·exp(-Vsw/Vt), 1.35 µA at tt and 8.7 µA at slow against the
       100 nA bound.
     - blocker
     - The foot switch of row 1, which leaves only junction leakage in the
       off state.
     - ocdrv_off_leak, met (5.83 nA at tt, 8.33 nA at slow), and the stretch
       row ocdrv_off_icc (5.8 and 8.3 nA), ocdrv_off at commit 37ff27b
   * - 3
     - A PT latch holds only pt·Vsw, so a swing row measured in hold fails,
       and at pt 0.3 and 150 mV nothing is stored.
     - serious
     - Swing rows are measured while transparent, hold rows bound the hold
       swing against pt·Vsw, PT output levels allow pt·Vsw, and the validator
       requires pt·swing_mv ≥ 100 (Sections 2.1, 3 and 6.3).
     - validator cases latch_ptswing_99 (rejected) and latch_ptswing_100
       (accepted) in tests/run.tcl. swing_ptlatch met (ptlatch_dc), and
       hold_ptlatch missed and pending (-0.075 at tt). hold_ptdiv2, pending
       (cell not built)
   * - 4
     - Every tail's base current loads one unbuffered reference. At β = 165
       (wcs, 85 °C) a row of 16 unit tails sits about 10 % low, and 25 fall
       below the 0.85 bound.
     - serious
     - sutrak_bias_1 buffers its reference with a β-helper follower and
       states the most tail units it may feed, its bench is loaded with
       exactly that many, and the block keeps each row within it
       (Sections 2.4 and 7).
     - bias_current, pending (sutrak_bias_1 not built)
   * - 5
     - fmax_ghz came from the 2 to 50 GHz sweep and could never read above
       50 GHz, although a schematic divider already divides at 100 GHz.
     - serious
     - Divider benches sweep 2 to 150 GHz with a time step of one hundredth
       of the period. failures counts up to 50 GHz, and fmax is the highest
       frequency up to which every point divides (Section 6.3).
     - latch_toggle and ptlatch_toggle sweep 2 to 150 GHz, and the
       half-step case of tests/test_divide.py runs one point again.
       latch_divides and ptlatch_divides are missed and pending, and
       div2_divides and ptdiv2_divides wait for their cells
   * - 6
     - VBIAS joined only by abutment opens at every placement gap, so the
       block's LVS fails.
     - blocker
     - sutrak_fill cells carry the rails, the tap row and the VBIAS track,
       and every gap is filled (Sections 2.5, 4 and 7).
     - signoff routed check on the demo block, whose rows are closed with
       sutrak_fill cells
   * - 7
     - The efpair's followers, drawn as one mirrored pair from one Nx, make
       the ef_nx fault either invisible or a validator crash.
     - serious
     - Each device is drawn from its own entry, and the validator accepts
       unequal ef_nx (Section 3).
     - validator case efpair_nx_1_10 (unequal ef_nx and unequal sinks,
       drawn) in tests/run.tcl, and the faults ef_nx_lvs and
       ef_nx_symcheck, which signoff's lvs and symcheck catch on
       sutrak_efpair_1
   * - 8
     - CI could not end within 60 minutes on two cores. The plan spent
       55 minutes on eight and left out the Liberty grid, repeated sweeps and
       full rebuilds per fault.
     - blocker
     - Budgets are kept as counts (3 × 3 tables, at most 3,000 ngspice runs,
       100 steps per period), faults rebuild only the cells they touch, and
       fmax is read from the report (Section 10).
     - the CI time and core count stated in each closing note. With the
       characteriser (1,380 ngspice runs) and the latch benches, .ci/run took
       279 s on 8 cores and 14 minutes of processor time
   * - 9
     - Self-mapped devices stacked on the axis need about 23 µm for the latch
       and 32 µm for the mux-latch, more than one fixed height can hold.
     - serious
     - Composite cells are rows of side-by-side sections, each with its own
       axis and map, and the height comes from the latch section, k = 7
       (Sections 4 and 5).
     - signoff drc, abutment and lef, passing on both latches at 26.46 µm.
       sutrak_mux4_1 and sutrak_muxlatch_1, pending (not built)
   * - 10
     - CLK and CLK_N each map to themselves, so both belong on the axis
       track, against the rule that a pair sits on neighbouring tracks.
     - minor
     - Such a pair is stacked on the axis track (Section 4), as both latches
       draw it (the sutrak template, Section 4).
     - ``make symcheck`` on both latches, passing: rule 1 on the stacked
       clock pins, and rule 3 on their wire, which a Metal2 bar across the
       shorter CLK_N stripe makes equal. symcheck_moved covers an axis net
       moved by 5 nm
   * - 11
     - A reference fed from a resistor moves the unit tail about 10 % for a
       5 % supply step, reading 0.853 against the 0.85 floor at slow and
       3.135 V.
     - minor
     - The bias cell's reference holds ± 15 % over supply and temperature,
       and benches use an ideal reference current until the cell exists
       (Section 2.4).
     - bias_current, pending (sutrak_bias_1 not built)
   * - 12
     - The plan assumed about 1 mA per emitter, but the kit's typical model
       peaks in fT near 2.5 mA at Vce = 0.9 V.
     - minor
     - Nx = ceil(I/I_pk) with I_pk measured and recorded (Section 2.4).
     - ``sh studies/ipk/run.sh``, 2.512 mA (the sutrak template, Section 7).
       The library uses 2500 µA
   * - 13
     - The driver has one pair over its tail, so the tail takes the missing
       Vbe, 2.03 V when on (wcs, 3.465 V, 85 °C) and 2.05 V when disabled.
     - serious
     - Every source under a stack shorter than three devices carries a series
       rppd (V_S ≥ 0.65 V since row 27), the vce rows count devices carrying
       over 1 µA, and a disabled tail carries only the switch's leakage,
       bounded by row 30 (Section 2.3).
     - vce_ocdrv and ocdrv_off_leak, met at commit 37ff27b. The driver's
       tail sits under a diode rather than an rppd since row 37


2 Second round
==============

The second round's findings are listed below. The drawn sutrak_latch_1 and
sutrak_ptlatch_1 still have one emitter in every device, as in rows 16 and
17, because the description has no nx key yet. Their rows stay pending until
the latch sizing work.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The mux was mirrored A onto B, so Y and Y_N each mapped to themselves
       and their wiring could differ while symcheck, comparing only their
       totals, passed.
     - serious
     - A maps to A_N, B to B_N and Y to Y_N, with the select pair and the
       tail on the axis (Section 5).
     - symcheck_wrong_net (a net on the wrong side of the map). symcheck
       passes on sutrak_mux2_1, drawn with that map, and mux2_mismatch is
       met at tt and slow (mux2_delay)
   * - 15
     - A PT latch that passes its hold rows at 85 °C can lose its state at
       125 °C with the tail 15 % low, where no hold or divide row ran.
     - serious
     - New rows hold_hot_latch, hold_hot_ptlatch and divides_hot_* at
       125 °C, 3.135 V and itail_scale 0.85 (Section 6.3).
     - those rows, run by the benches latch_hot and ptlatch_hot and met by
       both latches at tt and slow (steer 0.957 to 0.969, no failure). The
       div2 and ptdiv2 rows wait for their cells
   * - 16
     - A one-emitter pair on a 2.1 mA tail at 125 °C (wcs) has a
       differential gain of 0.72 into 50 Ω against 1.55 ideal. The PT latch
       at pt 0.5 and 250 mV with one emitter everywhere lost its state at
       27 °C, and its extracted divider divided at no point from 2 to
       100 GHz.
     - blocker
     - Each device role has its own emitter count in the nx key, and the
       latching and clock pairs are sized by the hold and toggle study
       (Sections 2.1, 3 and 8.2).
     - the nx key with its validator cases (latch_nx_*), the window study
       (studies/window/), hold_ptlatch (0.973 and 1.013), hold_hot_* and
       latch_divides, met. ptlatch_divides misses 48 and 50 GHz at slow,
       pending
   * - 17
     - The drawn conventional latch, as a two-latch divider on a 200 mV sine,
       toggled two to three times per input cycle at 2 and 4 GHz (tt and
       slow). Schematic dividers divided cleanly at 2 GHz only with four or
       more latching emitters, and six failed at 50 GHz at slow.
     - blocker
     - The latching pair is sized for hysteresis inside the window of the
       hold and toggle study (Section 2.1).
     - latch_divides, met with three latching emitters. ptlatch_divides,
       pending (2 failures at slow). The window study found two latching
       emitters enough at 27 and 85 °C, but not for the hot 2 GHz divide on
       typical models. div2_divides and ptdiv2_divides wait for their cells
   * - 18
     - A one-emitter clock pair leaves 4.8 % of the tail in the tracking
       pair while holding with a 200 mV clock. At pt 1 and 190 mV the steer
       read 0.816 even with ten latching emitters.
     - serious
     - The clock pair has its own Nx, and the study covers clock Nx and
       clock swing.
     - the window study over clock Nx 1 to 6, and hold_hot_latch and
       hold_hot_ptlatch, met with four clock emitters. The clock swing is
       the library's B level and was not swept
   * - 19
     - itail_scale lowered the tails but not the clock, although a clock in
       use comes from a stage on the same bias. A PT point that passed with
       a 350 mV clock read 0.789 with 212 mV.
     - serious
     - The hot benches scale the clock swing and the sine amplitude by
       itail_scale (Section 6.3).
     - hold_hot_* and divides_hot_* (latch_hot and ptlatch_hot), met by
       both latches
   * - 20
     - A hold floor keyed on the latching Nx let a 10 mA latch with two
       latching emitters pass the validator and lose its state (steer
       -0.097).
     - serious
     - No static floor. The study is keyed on current per emitter and the
       rows decide, and the validator keeps pt·Vsw ≥ 100 mV as a necessary
       bound only.
     - hold_hot_* at the unit drive, met. Other drives are not built
   * - 21
     - A zero-crossing count at 2 GHz gave 60 crossings where 20 were
       expected, from 15 ps runts, while a count through half the swing
       passed.
     - serious
     - A point divides only with exactly one zero crossing per input cycle
       and every excursion at least half the stated swing, and the smallest
       excursion is reported (Section 6.3).
     - the divide rule in benches/divide.py, with runt, extra-crossing and
       half-swing cases in tests/test_divide.py, and the hot benches' single
       2 GHz point judged by the same rule (divide.py --points, cases
       divide_point_*). latch_divides and divides_hot_* met,
       ptlatch_divides pending
   * - 22
     - More latching emitters cost speed. Four gave 15 of 20 crossings at
       56 GHz at slow.
     - minor
     - The study's window includes the 50 GHz point at slow.
     - the window study, where five latching emitters fail 50 GHz at slow
       at every clock Nx, and ptlatch_divides, pending
   * - 23
     - The interim floor table quoted held swing over 0.85·I·R_L1 instead of
       the row's figure, and had no run for four or more emitters.
     - minor
     - The table is removed, and the study records the row's own figure.
     - the window study (studies/window/window.csv records steer_hot and
       steer_hot_tt as the rows define them)
   * - 24
     - A 4:1 tree adds two sections' A-to-B skews, so sections at the 0.3 ps
       mux2 bound give about 0.6 ps against the 0.5 ps mux4 bound.
     - minor
     - Each 2:1 section is balanced to 0.25 ps (Section 6.3).
     - mux4_mismatch, pending (sutrak_mux4_1 not built)
   * - 25
     - An on-axis device's Metal2 emitter pad blocks the axis track and both
       neighbours at its height.
     - minor
     - Pins stacked on the axis run between devices (Section 4).
     - signoff drc and lef, passing on both latches
   * - 26
     - Self-heating leaves 0.5 ps between rising and falling D to Q for
       nanoseconds after an operating point taken in one state (3.5 against
       3.0 ps, extracted, tt), above the 0.3 ps mux2 bound.
     - serious
     - Delay, mismatch and skew benches take their operating point with
       every differential input balanced (3.27 ps both ways) and measure
       within a few hundred picoseconds (Section 8.1).
     - the characteriser's delay decks, which take their operating point
       with D equal to D_N, and mux2_delay, which takes it with every pair
       balanced. mux4_mismatch, pending
   * - 27
     - A follower sink with V_S = 0.5 V reached Vce = 1.61 V at 125 °C and
       3.465 V in the typical model (1.63 V in bcs).
     - serious
     - V_S ≥ 0.65 V, which gives 1.46 V there and 1.02 V at 3.135 V and
       -40 °C (Section 2.3).
     - vce_efpair, met by sutrak_efpair_1 with V_S = 0.7 V (its sink reads
       1.419 V at tt and 1.316 V at slow, 125 °C and 3.465 V, efpair_dc).
       vce_ocdrv and vce_bias, pending
   * - 28
     - The bias cell's β helper, collector on VCC and emitter on VBIAS, sits
       at 1.88 to 2.00 V at 3.465 V (typical), so vce_bias fails at both
       corners.
     - blocker
     - A diode-connected npn13G2 in the helper's collector, giving 0.60 to
       1.28 V at every corner point with the tail ratio unchanged
       (Section 2.4).
     - vce_bias and bias_current, pending (sutrak_bias_1 not built)
   * - 29
     - An EN edge moved the shared VBIAS by -83 and +94 mV and every other
       tail on it by -12 % and +13 % for about 100 ps (16 unit tails,
       schematic), and the turning-on tail passed 2.2 V at 0.4 mA.
     - serious
     - The driver keeps the disturbance inside itself, bounded by the new
       row ocdrv_en_disturb (≤ 5 %), and the stretch row ocdrv_en_vce
       reports the Vce (Sections 2.5 and 6.3).
     - ocdrv_en_disturb, met (0.35 % at tt, 0.29 % at slow), and
       ocdrv_en_vce (1.543 and 1.484 V), ocdrv_en at commit 37ff27b. The
       driver slows its own enable edge through a 2 kΩ gate resistor
   * - 30
     - The foot switch's on-resistance adds to the tail's emitter resistor,
       so a 20 µm switch gave a swing ratio of 0.79 (tt). Its leakage
       (0.55 nA/µm at 85 °C) caps the width, and a disabled tail is not open
       at its emitter.
     - serious
     - R_E is V_Re/I less the switch's typical on-resistance, the
       on-resistance is at most 5 % of R_E, and ocdrv_off_leak bounds the
       width (Sections 2.3 and 2.5).
     - swing_ocdrv (0.965 at tt, 0.949 at slow), ocdrv_off_leak and
       vce_ocdrv, met at commit 37ff27b. The switch is 176 µm with
       3.69 Ω typical, 3.8 % of R_E


3 Cases sent in after the first round
=====================================

The table below follows the two cases that opened the second round.

.. list-table::
   :header-rows: 1
   :widths: 34 8 32 26

   * - Case
     - Severity
     - Status
     - Covered by
   * - The mux mirrored A onto B, so its true and complement halves were not
       images of each other (row 14).
     - serious
     - sutrak_mux2_1 maps A to A_N, B to B_N and Y to Y_N, with the select
       pair and the tail on the axis, and symcheck finds nothing on it.
     - symcheck rule 1 on sutrak_mux2_1 (``make symcheck``) and
       mux2_mismatch, met at tt and slow
   * - A pretracking latch that passes its hold rows can nearly lose its
       state hot, with a held swing of about 60 mV at 125 °C and the tail
       15 % low (row 15).
     - serious
     - hold_hot_latch, hold_hot_ptlatch and divides_hot_* are set in the
       locked limits at 125 °C, 3.135 V and itail_scale 0.85. The case held
       on the one-emitter cells (``sh studies/hot_probe/run.sh`` read a
       steer of 0.796 on sutrak_latch_1, and sutrak_ptlatch_1 lost its
       state at tt). With three latching and four clock emitters both
       latches hold (steer 0.957 to 0.969) and divide there.
     - those rows, met at tt and slow (latch_hot, ptlatch_hot)

The mirror check, symcheck, has its own cases in tests/symcheck.tcl, listed
below by the rule of the sutrak architecture, Section 5, that they cover.

.. list-table::
   :header-rows: 1

   * - Rule
     - Cases
   * - 1, reflection and nets
     - symcheck_clean, symcheck_moved, symcheck_wrong_net, symcheck_devices,
       symcheck_device_shift, symcheck_off_axis, symcheck_renamed_device,
       symcheck_other_device (also the unequal devices of row 7)
   * - 2, crossing boxes
     - symcheck_third_net
   * - 3, wire length and vias
     - symcheck_extra_via, symcheck_extra_via_n, symcheck_longer
   * - inputs that must fail
     - symcheck_missing_mag, symcheck_no_section, symcheck_unknown_layer,
       symcheck_unnamed, symcheck_even, symcheck_gds_fallback,
       symcheck_bare_device

On the library's own cells, ``make symcheck`` passes on both latches and on
every fill cell. signoff's faults check runs symcheck on the latch with the
complement_shift fault, which moves one complement-side device by one 5 nm
step, and counts it caught by its rule 1 finding. The same fault does not
move the latch's true-to-complement skew. ``sh symcheck/skew.sh`` extracts
the clean and the faulted latch and takes the Q against Q_N skew at three
time steps. Its run at commit 30a8d2e gave the results below.

.. list-table::
   :header-rows: 1

   * - D edge
     - Clean, 0.5 / 0.2 / 0.1 ps step
     - Faulted, 0.5 / 0.2 / 0.1 ps step
   * - rising
     - 126.8 / 126.7 / 126.2 fs
     - 126.9 / 126.7 / 126.2 fs
   * - falling
     - -132.4 / -132.2 / -131.7 fs
     - -132.4 / -132.2 / -131.7 fs

The spread over the time steps, about 0.6 fs, is the resolution, and the
fault moves the skew by at most 0.1 fs. The skew cannot catch the shift,
because the extracted netlist holds no device positions and a 5 nm move
changes no wire by a measurable capacitance. A run at commit e88fa13, on
the latch with three latching and four clock emitters, gave 799.8 to
802.8 fs after D rising and -807.4 to -810.8 fs after D falling, clean and
faulted alike within 0.1 fs, against a spread of 3.4 fs over the steps.
The skew half of the catch is therefore an open row of the pending list
(row 35).


4 Third round, the driver
=========================

The third round checked the first release as landed and read the plan for
the cells not built yet. Its two findings on the driver are listed below.
Its findings on the latches, the efpair and the planted faults are in
section 5, and those on the composite cells are carried with those cells.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - signoff judges a three-state output by pulling it through a few
       kilohms. An open collector on its 50 Ω termination moves by about
       30 mV, so every step with EN low reads 1 where the model says z, and
       without the termination the enabled 1 never shows.
     - serious
     - The driver's fixture loads Y and Y_N with 50 Ω to VCC. The z steps
       and the z-to-1 enable arc stay open on 'tool:' rows with the figures
       seen, and ocdrv_off_leak and ocdrv_off_cout stand in for the z state
       (Section 2.5).
     - signoff logic and arcs pass every EN-high step and the z-to-0 enable
       arc. The z steps read 18 mV under VCC and the z-to-1 arc never
       crosses (the 'tool:' rows of the pending list). ocdrv_off_leak and
       ocdrv_off_cout (6.78 fF at tt, 7.47 fF at slow) stand in, at commit
       37ff27b
   * - 37
     - The driver tail's series rppd drops its share only at full current,
       so the tail passes 1.6 V at partial current (1.97 V at 1 mA with EN
       part-way, 2.52 V on a 20 ps edge, tt, 125 °C, 3.465 V).
     - serious
     - A diode-connected one-emitter npn13G2 replaces the rppd, and the
       vce_ocdrv bench sweeps EN in DC (Sections 2.3 and 2.5).
     - vce_ocdrv over the EN sweep, worst 1.594 V at tt, 125 °C and
       3.465 V, and ocdrv_en_vce with 20 ps edges and with edges as slow as
       the driver's own (1.543 and 1.522 V at tt), at commit 37ff27b


5 Third round, the first release
================================

The third round took the latches, the mux and the efpair as landed against
decks written apart from the project's benches, with loads and sizes that
the benches do not use, and probed the latch's speed on schematics. Its
findings on them and on the planted faults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Sized for the hot 2 GHz divide (three latching, four clock emitters),
       the extracted latch pair divides up to 68 GHz at tt and 54 GHz at
       slow, against 110 GHz unsized. The same sizes on a schematic reach
       82 and 68 GHz, so wiring costs about a fifth, and no sizing of this
       topology reached 100 GHz with the benches' 200 mV clock while
       keeping the hot 2 GHz divide.
     - serious (goal)
     - No gate changes. The PT-ratio and swing studies report fmax on
       extracted cells at each point, and the wiring share of the output
       and emitter nodes is measured on the extracted netlist (Sections 2.1
       and 8.2).
     - ``make wiring-share`` at commit 0290e2b (doc/pt.rst, Section 6).
       The xschem schematic of sutrak_latch_1 divides to 82 and 62 GHz and
       its extraction to 68 and 54 GHz, so wiring costs 17 % at tt and 13 %
       at slow. Wiring is 8.25 of 30.02 fF on Q, 7.00 of 29.00 fF on Q_N
       and 5.60 of 30.79 fF on the latching pair's emitters. The swing
       study (``make swing-study`` at commit 6f4929a) gives 62 to 70 GHz at
       tt at every Vsw from 150 to 350 mV, so latch_fmax stays a missed
       stretch row on the pending list
   * - 32
     - At 2.5 mA a PT latch with the conventional latch's held swing
       divided no faster on the schematic, and pt 0.5 at 350 mV failed the
       hot point. The landed PT latch (pt 0.7, 350 mV) reaches 58 and
       46 GHz against 68 and 54 GHz and fails ptlatch_divides at 48 and
       50 GHz at slow.
     - serious
     - The PT-ratio study sweeps pt from 0.5 to 1.0 at 2.5 and 1.25 mA and
       250 and 350 mV on extracted cells, and the PT latch is re-chosen
       inside the window, or its row stays pending with the study's reason
       (Section 8.2).
     - ``make pt-study`` at commit 9488295 (24 points, 3,744 ngspice runs,
       doc/pt.rst). No point under pt 1 meets every divider row and none
       divides faster than pt 1 of its current and swing (best ratio 0.941
       at tt at 2.5 mA and 0.964 at 1.25 mA), so sutrak_ptlatch_1 is not
       re-chosen and ptlatch_divides stays pending with that reason
   * - 33
     - The slow edge points of the divider benches sit within a few
       millivolts of the half-swing floor. The latch passes 54 GHz by
       3.2 mV, and the PT latch fails 48 GHz by 3.4 mV at 100 steps a
       period and by 1.2 mV at 200, so a verdict can turn on the time step.
     - minor
     - The verdict at the highest gated point, 50 GHz, is repeated at half
       the step for both latch pairs at tt and slow. Both runs are judged
       by the bench's own post command with its stated swing, must divide,
       and report their smallest excursions side by side (Section 8.1).
     - latch_toggle_50ghz_half_step_tt and _slow and
       ptlatch_toggle_50ghz_half_step_tt and _slow in
       tests/test_divide.py, with the divide_steps cases of the
       comparison, at commit b811d38. Both steps agree at every point
       (table below). The PT latch's slow point fails at both, so its case
       is a listed miss while ptlatch_divides is pending
   * - 34
     - Into a real latch's clock pins the efpair's single-ended delays
       differ from its 30 fF figures by +19 % (rise) and -43 % (fall), and
       the differential crossing comes 15 % earlier. A latch's D to Q into
       a transparent latch's D is 8.7 % above the 6 fF point.
     - minor
     - The datasheet gives each cell's drive into the extracted cell that
       it is made to drive, beside the lumped figures, single-ended and at
       the crossing of the pair. The characteriser's decks take their
       operating point balanced, then set the state and measure within
       250 ps (Section 8.1).
     - the drive tables of doc/cells_tables.rst. At tt the efpair's Y
       rises 16.9 % later and falls 40.8 % earlier than into 30 fF, and
       the crossing comes 15.1 % earlier (A rising). The D to Q of
       sutrak_latch_1 into a transparent sutrak_latch_1 is 8.8 % above the
       6 fF point on the rise and 3.3 % at the crossing. drive_second_tt and drive_second_slow (tests/drive.tcl)
       repeat the efpair's figures from a deck written apart within
       0.01 ps, and drive_doubled, drive_halved, drive_swapped,
       drive_missing_log and drive_garbled_log must fail
   * - 35
     - The complement-shift fault moves the true-complement skew by at
       most 0.1 fs against a 0.6 fs resolution, so the skew half of the
       brief's catch cannot be met, and this stood only in a document
       paragraph.
     - serious
     - The skew half is an unmet project row,
       library:fault:complement_shift/skew, on signoff/pending with its
       measured figures, which CI prints (Section 6.4). symcheck's rule 1
       still catches the shift.
     - signoff/pending at commit 096d0ad, with the figures of
       ``sh symcheck/skew.sh`` at commit e88fa13 (at most 0.1 fs against
       3.4 fs on the sized latch). signoff run accepts the row, as it
       leaves rows of other names to the project

The half-step cases of row 33 gave the smallest excursions below
(``tclsh tests/run.tcl`` at commit 096d0ad). Half the stated swing is
125 mV for the latch and 175 mV for the PT latch.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - 1/100 of a period
     - 1/200 of a period
     - Verdict at both steps
   * - latch_toggle, tt
     - 225.23 mV
     - 226.30 mV
     - divides
   * - latch_toggle, slow
     - 178.82 mV
     - 181.75 mV
     - divides
   * - ptlatch_toggle, tt
     - 215.94 mV
     - 217.15 mV
     - divides
   * - ptlatch_toggle, slow
     - 149.17 mV
     - 152.87 mV
     - fails (listed miss)

The drive figures of row 34 come from ``make char`` and
``tclsh char/datasheet.tcl`` at commit 6f56048, on the signoff run of commit
1d6e76c, whose cells and benches are those of 6f56048. Into the clock pair
the fall is faster and the rise slower than into 30 fF at both corners, so
the lumped figure is pessimistic at the crossing, on which the latch
switches.


6 Third round, the composite cells
==================================

The reviewer's reading of the plan for the cells of the second group found
the cases below. Row 38 is carried with the first composite cell,
sutrak_mux4_1, row 41 with both latches, and rows 39 and 40 wait for the
mux-latch and the dividers. Row 42 was found later, on the demo block.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - A pair that runs between two sections (the mux4's first-stage
       outputs, the divider's master-to-slave pair, the mux-latch's latch
       output) leaves its section on one side, so rule 1 fails in both
       sections, and with the latch's pin order the two routes differ by
       1.92 µm (rule 3). The plan boxed only cross-coupled pairs.
     - serious
     - Every pair between sections runs in a crossing box in each section
       it touches, and a box may cover only the layers it names. The mux4's
       routes are on Metal3 in boxes over Metal3 and Via2, its second stage
       sits between the first-stage sections, and it takes each first-stage
       output on the place of its own side, so both nets of a pair have
       routes of one length (Sections 2.5 and 5, and the template datasheet,
       Section 5).
     - symcheck finds nothing on sutrak_mux4_1 (``make symcheck`` at commit
       4cad730). The cases symcheck_pair_boxed, symcheck_pair_unboxed (an
       unboxed pair between sections, which must fail rule 1),
       symcheck_pair_pin_order (the 1.92 µm case, rule 3),
       symcheck_pair_box_metal2, symcheck_pair_box_other_net,
       symcheck_pair_extra_via, symcheck_pair_box_poly,
       symcheck_pair_box_empty and symcheck_mux4_unboxed (the built mux4
       with its boxes taken out) in tests/symcheck.tcl
   * - 41
     - A 2 GHz sine spanning the B levels (106 mV hot) gave both latch
       pairs up to three zero crossings per input cycle.
     - serious
     - The latching-side clock device has three emitters, the tracking-side
       one.
     - divides_hot_latch, divides_hot_ptlatch
   * - 42
     - Three mux data pairs and long wires on each demo-block divider
       failed latch_divides at slow and ptlatch_divides at tt.
     - serious
     - Dividers drive only abutted follower pairs, and the toggle benches
       carry the block's cells and wire.
     - latch_divides, ptlatch_divides
   * - 43
     - At the stated 125 mV clock from four start phases, the latch pair
       failed 50 GHz at slow, and 48 GHz through sutrak_efpair_1.
     - serious
     - The latch's CLK_N device has two emitters.
     - latch_divides, latch_divides_efclock
