# ----------------------------------------------------------------------
# Makefile   sutrak cells, views, tests and sign-off
# ----------------------------------------------------------------------

PDK_ROOT    ?= /opt/pdk
KIT         := $(PDK_ROOT)/ihp-sg13g2
MAGIC       ?= magic
KLAYOUT     ?= klayout
SIGNOFF     ?= signoff
MAGIC_RC    := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

export PDK_ROOT
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export PDK := ihp-sg13g2

FILLS       := sutrak_fill_1 sutrak_fill_2 sutrak_fill_4 sutrak_fill_8
CELLS       := sutrak_latch_1 sutrak_ptlatch_1 sutrak_mux2_1 sutrak_mux4_1 sutrak_efpair_1 sutrak_ocdrv_1 $(FILLS)
SITE        := sutrak_cml
DESCRIPTIONS := $(CELLS:%=cells/%.tcl)
SYNTHESISER := $(wildcard sutrak/*.tcl) cells/library.tcl
RUN_MAGIC   := $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) sutrak/sutrak.tcl

MAGS        := $(CELLS:%=build/mag/%.mag)
GDS         := $(CELLS:%=build/gds/%.gds)
LEFS        := $(CELLS:%=build/lef/%.lef) build/lef/$(SITE).lef
SCHEMATICS  := $(CELLS:%=build/schematic/%.spice)

.PHONY: all cells schematics lef check test symcheck signoff clean
.DELETE_ON_ERROR:

all: cells schematics lef signoff/levels.toml

# ----------------------------------------------------------------------
# Devices: list, KLayout PCells and rppd finishing, read-only .mag
# ----------------------------------------------------------------------

build/devices/wanted.txt: $(DESCRIPTIONS) $(SYNTHESISER)
	@mkdir -p build/devices
	SUTRAK_STEP=devices SUTRAK_CELLS="$(DESCRIPTIONS)" $(RUN_MAGIC) > build/devices/devices.log 2>&1 \
	  || { tail -20 build/devices/devices.log; exit 1; }

# The kit's PCell library writes its preprocessed code under TMPDIR and
# removes it again, so two KLayout runs sharing /tmp can delete each
# other's file. Each run here gets a folder of its own.
build/devices/done: build/devices/wanted.txt sutrak/devices.py
	@mkdir -p build/devices/tmp
	TMPDIR=$(CURDIR)/build/devices/tmp $(KLAYOUT) -zz -r sutrak/devices.py -rd folder=build/devices
	@touch $@

build/mag/devices: build/devices/done
	@mkdir -p build/mag
	SUTRAK_STEP=mags SUTRAK_CELLS="$(DESCRIPTIONS)" $(RUN_MAGIC) > build/mag/devices.log 2>&1 \
	  || { tail -20 build/mag/devices.log; exit 1; }
	@touch $@

# ----------------------------------------------------------------------
# Cells and their LEF
# ----------------------------------------------------------------------

build/mag/%.mag build/lef/%.lef build/gds/%.gds: cells/%.tcl build/mag/devices
	@mkdir -p build/lef build/gds
	SUTRAK_STEP=cell SUTRAK_CELLS=$< $(RUN_MAGIC) > build/mag/$*.log 2>&1 \
	  || { tail -20 build/mag/$*.log; exit 1; }

build/lef/$(SITE).lef: build/mag/$(firstword $(CELLS)).mag

cells: $(MAGS)

lef: $(LEFS)

# ----------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------

include xschem/schematic.mk
include block/block.mk
include char/char.mk

schematics: $(SCHEMATICS)

# ----------------------------------------------------------------------
# Studies
# ----------------------------------------------------------------------

# The study plotters need Debian's matplotlib, which the pyenv python3 on
# PATH does not have
PLOT_PYTHON := /usr/bin/python3

.PHONY: plot-python

plot-python:
	@$(PLOT_PYTHON) -c 'import matplotlib' 2>/dev/null || \
	  { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-matplotlib; }

include studies/window/window.mk
include studies/pt/pt.mk
include studies/swing/swing.mk
include studies/wiring/wiring.mk

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test:
	tclsh tests/run.tcl

# A cell whose finding is open carries a library:symcheck row on
# signoff/pending. It is still checked and printed, and its row must go
# once it passes. Only findings (exit 1) are excused, never a crash.
symcheck: $(MAGS)
	@status=0; for mag in $(MAGS); do cell=$$(basename $$mag .mag); \
	  listed=$$(grep -c "^library:symcheck:$$cell " signoff/pending); \
	  python3 symcheck/symcheck.py $$mag; result=$$?; \
	  if [ $$result = 0 ]; then \
	    [ "$$listed" = 0 ] || { echo "symcheck: $$cell passes, so its pending row must go"; status=1; }; \
	  elif [ $$result = 1 ] && [ "$$listed" != 0 ]; then echo "symcheck: $$cell is open on signoff/pending"; \
	  else status=1; fi; done; exit $$status

signoff: all block char
	$(SIGNOFF) run signoff/sutrak.toml

check: all block char symcheck
	$(MAKE) --no-print-directory test
	$(SIGNOFF) run signoff/sutrak.toml

clean:
	rm -rf build
