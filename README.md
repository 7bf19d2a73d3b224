# sutrak

sutrak is a Tcl layout synthesiser that runs in Magic 8.3 with the IHP
SG13G2 tech file. It turns a short cell description (cells/NAME.tcl) into a
DRC- and LVS-clean npn13G2 current-mode (CML) cell on a fixed-pitch
differential template, with its LEF abstract. The circuits are the CML latch
and its pretracking variant from the 67-GHz static frequency divider paper
(Section III), re-sized for SG13G2.

## 1 Use

Two commands are run from the project root.

| Command | What it does |
|---|---|
| `make` | builds every device, cell, schematic netlist and LEF into build/, and rewrites signoff/levels.toml from the descriptions |
| `make check` | builds, runs the project's tests (`tclsh tests/run.tcl`) and then `signoff run signoff/sutrak.toml` |

sign-off needs the machine's `signoff` command, with Magic 8.3, KLayout,
xschem 3.4, netgen, ngspice 45, tcllib and the ihp-sg13g2 kit under
$PDK_ROOT (default /opt/pdk). Only a last line of SIGNOFF PASS from
`signoff run` is signed off. SIGNOFF OPEN means that every failing item is on
signoff/pending, the list of open items, which CI prints. .ci/run installs the
Debian packages it needs and runs `make check`.

## 2 State

Ten cells are built: sutrak_latch_1 (PT ratio 1), sutrak_ptlatch_1 (a PT
ratio below 1 and a swing of its own), the 2:1 mux sutrak_mux2_1, the 4:1
mux sutrak_mux4_1 (three 2:1 mux sections side by side, joined on Metal3), the
emitter-follower pair sutrak_efpair_1, the open-collector driver
sutrak_ocdrv_1 (three-state, enabled by a 1.2 V CMOS EN) and the fill cells
sutrak_fill_1, _2, _4 and _8. Each latch role has its own emitter count (the
description's nx key). The clock device under the latching pair (hold_clock)
has more emitters than the one under the tracking pair, two against one in
sutrak_latch_1 and three against one in sutrak_ptlatch_1, so that a latch
holds through a slow clock crossing (doc/cells.rst, Section 4). The mux is
drawn on the latch's stack with one emitter in every device. All cells pass signoff's drc, abutment, lvs,
pex, lef, original and rebuilt checks, and the demo block (block/demo.v, two
divide-by-2 stages, each taken to B level by a follower pair whose outputs
are the selects of a 2:1 mux and a 4:1 mux over the block's data inputs,
and the open-collector driver on the 2:1 mux output, whose enable comes
from the kit's sg13g2_buf_1 in a CoreSite row of the block) passes the
routed check. Both latches, both muxes, the follower pair and the
driver are characterised at tt and slow (lib/, verilog/).
Every row, cell and fault that is not met or not built yet is on
signoff/pending with its reason, and doc/cells.rst gives the measured
figures. `make check` also runs symcheck, the mirror check over the .mag, on
every cell, and every cell passes it.

## 3 Flow

make runs the synthesiser in four steps.

| Step | Tool | Output |
|---|---|---|
| Device list | Magic, `SUTRAK_STEP=devices` | build/devices/wanted.txt and Magic's raw rppd GDS |
| Devices | KLayout, sutrak/devices.py, with the kit's PCells | build/devices/*.gds and their .info |
| Device views | Magic, `SUTRAK_STEP=mags` | read-only build/mag/*.mag of every device |
| Cells | Magic, `SUTRAK_STEP=cell`, one run per cell | build/mag/NAME.mag, build/gds/NAME.gds, build/lef/NAME.lef, build/lef/sutrak_cml.lef |

`make char` extracts the latches, the mux, the efpair and the driver with
`signoff extract`, runs the characteriser (char/) and writes build/lib/ and
build/verilog/, which are committed as lib/ and verilog/.
`tclsh char/datasheet.tcl`, after a whole `make check`, writes the measured
tables of doc/cells.rst.
Schematics are netlisted by xschem into build/schematic/. They are drawn
apart from the layout and never derived from it. `make block` places and
routes block/demo.v with OpenROAD (block/flow.tcl) and writes its GDS with
KLayout (block/def2gds.py) into build/block/, and `make check` builds it
before signoff run. `make window-study` runs the hold and toggle window
study on schematic latches (about 2,000 ngspice runs, never part of
`make check`), and `make window-plot` draws its map into build/.
`make pt-study` runs the PT-ratio study on latch pairs that the synthesiser
draws and signoff extracts (3,744 ngspice runs, also outside `make check`),
and `make pt-plot` draws fmax(pt)/fmax(1) into build/. Both plots use
Debian's python3-matplotlib, which the plot targets install when it is
missing. `make swing-study` runs the swing study over Vsw from 150 to
350 mV on drawn and extracted latches and muxes (830 ngspice runs), and
`make wiring-share` splits the node capacitance of both library latches into
devices and wiring and runs their divider on the schematic and the
extraction (about 630 runs). None of the studies is part of `make check`.
The PT ratio study found no point under pt 1 that meets every divider row
(doc/pt.rst), so sutrak_ptlatch_1 keeps pt 0.7 and Vsw 350 mV, and the
swing study kept Vsw at 250 mV (doc/swing.rst). Both studies ran on latches
whose two clock devices were alike. The PT-ratio study draws them alike,
so `make pt-study` refuses the library's conventional latch as its
reference now that its clock devices differ.

## 4 Stated swing and levels

A cell's single-ended swing Vsw (swing_mv) and PT ratio (pt) are stated in
its description and nowhere else. char/levels.tcl reads the descriptions of
the [library] cells that have logic, with the library-wide values of
cells/library.tcl, and writes signoff/levels.toml, which
signoff/sutrak.toml includes. The file holds the levels of every logic
cell, the driver's fixture with its off-chip termination, and the
parameters below, which signoff gives to every deck as `.param` lines and
to every post script as SIGNOFF_NAME in upper case.

| Parameter | Meaning |
|---|---|
| vsw_CELL | stated swing of CELL, in V |
| pt_CELL | PT ratio of a latch |
| vsw_input | swing of every A- and B-level input, in V, the smallest stated swing among the cells whose outputs stay on the chip |
| rterm_CELL | the driver's termination Vsw/I, in ohms |

The levels are built from these swings as given below. The offset, shift,
C level and margin are the library values b_offset_mv, ef_shift_mv,
c_high_mv and output_margin.

| Pin | Low | High |
|---|---|---|
| A-level input (data) | VCC - vsw_input | VCC |
| B-level input (clock, select) | VCC - b_offset - vsw_input | VCC - b_offset |
| C-level input (EN) | 0 V | c_high |
| A-level output | VCC - (1 - output_margin)·pt·Vsw | VCC - output_margin·Vsw |
| follower output (B level) | VCC - ef_shift - (1 - output_margin)·Vsw | VCC - ef_shift - output_margin·Vsw |

The benches take every swing, half swing and PT ratio from these
parameters, and benches/divide.py reads the stated swing of the cell named
by its --cell option from the run (SIGNOFF_VSW_CELL). The divider benches
latch_toggle, ptlatch_toggle and latch_toggle_efclock are signoff commands:
benches/toggle.py runs each bench's one-point deck at every frequency and
at clock start phases of 0, 90, 180 and 270 degrees, one ngspice thread a
run and four runs at a time, and judges the waveforms with divide.py. The benches still
write the B-level offset and the EN level as numbers, so a change of
b_offset_mv or c_high_mv must be carried into benches/ as well. make rewrites signoff/levels.toml
whenever a description, cells/library.tcl, the generator or the signoff
files change, so the levels, benches and post scripts follow a re-chosen
description with no other edit. The cell's schematic in xschem/ is drawn
apart from the description and must be redrawn to the new resistor
values, or lvs fails. The test levels_committed fails while the file in
the last commit differs from what the generator writes, so a regenerated
file must be committed with the description that changed it.

## 5 Folders

The repository is laid out as below.

| Folder | Contents |
|---|---|
| sutrak/ | synthesiser: rule reader, validator, template, device step, mirrored drawing, latch, mux, efpair and driver topologies |
| cells/ | one description per cell, and library.tcl with the library-wide values |
| xschem/ | schematics and symbols, with the kit's xschemrc |
| lef/ | committed LEF, held to the rebuilt ones by signoff |
| benches/ | signoff benches of the specification and the project's own rows |
| char/ | characteriser, Liberty, Verilog and datasheet writers, and the levels writer |
| symcheck/ | the mirror check over the .mag (KLayout Python), run by `make symcheck`, and the skew run of the complement-shift fault |
| lib/, verilog/ | committed Liberty and Verilog, held to the rebuilt ones by signoff |
| block/ | the demo block's netlist, OpenROAD flow, GDS writer and pair-length report |
| signoff/ | sutrak.toml, the copy of the locked limits, the generated levels.toml, pending |
| tests/ | the test runner, tests/cases/ (own inputs), tests/fixtures/ (files from elsewhere), tests/faults/ (planted patches) |
| studies/ | the I_pk, hot-probe, window, PT-ratio, swing and wiring-share studies with their results, and the study cell and latch pair code they share |
| doc/ | template, cells, window, PT-ratio and swing study, demo block and design review datasheets |

## 6 Deviations

npn13G2 devices come from the kit's KLayout PCell, written to GDS without
PCell context and read into Magic read-only, because Magic's own npn13g2
generator gives GDS that the kit's DRC deck rejects (NBL.a, NBL.b, NBL.e,
NBL.f, nSDB.c, nSDB.e and CntB.h1 on a two-emitter device). A test keeps
building Magic's device and running the deck on it, and stays a listed miss
while the deck rejects it. rppd resistors and the driver's sg13_lv_nmos
foot switch come from Magic's generator and pass through KLayout
(sutrak/devices.py) before they are read back read-only. Magic's GDS writer
leaves out the rppd's EXTBlock (111/0), so sutrak/devices.py adds it over
the generator's pSD outline.

In the driver the diode's base and collector are joined on Metal2. With the
same bridge on Metal1, Magic's SPICE writer never finished in signoff's
extraction of the cell (it ran past signoff's 3 minute limit, and past
100 s outside it, while one bridge alone finished at once).

Magic's LEF writer gives every pin of these cells the same antenna gate
area, although a base or an rppd body is no gate oxide, so the synthesiser
writes the LEF with `lef nocheck` on every port and no pin carries antenna
areas. Magic also writes every shape of a pin's net as the pin. The
synthesiser keeps only the labelled layer (Metal2 for signals, Metal1 for
the rails, Metal3 for VBIAS) in each pin and moves the rest into the
obstructions.
