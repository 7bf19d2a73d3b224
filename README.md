# sutrak

sutrak is a Tcl layout synthesiser that runs in Magic 8.3 with the IHP SG13G2
tech file. It turns a short cell description (cells/NAME.tcl) into an npn13G2
current-mode (CML) cell.

## 1 State

The synthesiser core is in place: the rule reader, the description
validator, the template, the device step and the latch topology. It builds
build/mag/sutrak_latch_1.mag and its LEF. The kit's DRC, LVS, the signoff
configuration, the Makefile, the tests and .ci/run are not written yet, so
nothing here is signed off.

## 2 Build, by hand

The steps below are run from the project root with
RC=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc and
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout.

| Step | Command |
|---|---|
| 1 | SUTRAK_STEP=devices SUTRAK_CELLS="cells/sutrak_latch_1.tcl cells/sutrak_ptlatch_1.tcl" magic -dnull -noconsole -rcfile $RC sutrak/sutrak.tcl |
| 2 | klayout -zz -r sutrak/devices.py -rd folder=build/devices |
| 3 | SUTRAK_STEP=mags SUTRAK_CELLS="(as step 1)" magic -dnull -noconsole -rcfile $RC sutrak/sutrak.tcl |
| 4 | SUTRAK_STEP=cell SUTRAK_CELLS=cells/sutrak_latch_1.tcl magic -dnull -noconsole -rcfile $RC sutrak/sutrak.tcl |

Sign-off will be the machine's `signoff` command, and only a last line of
SIGNOFF PASS is signed off.

## 3 Deviations

npn13G2 devices come from the kit's KLayout PCell, written to GDS without
PCell context and read into Magic read-only, because Magic's own npn13g2
generator gives GDS that the kit's DRC deck rejects. rppd resistors come from
Magic's generator. Magic's GDS writer leaves out their EXTBlock (111/0), so
sutrak/devices.py adds it over the generator's pSD outline and the resistor
is read back read-only.
