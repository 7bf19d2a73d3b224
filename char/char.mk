# ----------------------------------------------------------------------
# char.mk   extraction, characterisation runs and timing views
# ----------------------------------------------------------------------

CHARACTERISER := $(wildcard char/*.tcl)
CHARACTERISED := sutrak_latch_1 sutrak_ptlatch_1 sutrak_mux2_1 sutrak_mux4_1 sutrak_efpair_1 sutrak_ocdrv_1
EXTRACTED     := $(CHARACTERISED:%=build/extracted/%.spice)
CHAR_CORNERS  := tt slow
LIBS          := $(CHAR_CORNERS:%=build/lib/sutrak_%.lib)
MODELS        := $(CELLS:%=build/verilog/%.v)

.PHONY: char

char: $(LIBS) $(MODELS)

build/extracted/%.spice: build/mag/%.mag build/schematic/%.spice
	$(SIGNOFF) extract signoff/sutrak.toml $*

# The levels file is committed, and rewritten here whenever a description,
# the library or the signoff files change
signoff/levels.toml: char/levels.tcl char/config.tcl sutrak/validate.tcl cells/library.tcl $(DESCRIPTIONS) \
                     signoff/sutrak.toml signoff/sutrak.limits.toml
	tclsh char/levels.tcl $@

build/char/runs.mk: $(EXTRACTED) $(CHARACTERISER) signoff/sutrak.toml signoff/sutrak.limits.toml signoff/levels.toml
	tclsh char/char.tcl decks

build/char/done: build/char/runs.mk
	$(MAKE) --no-print-directory -f build/char/runs.mk
	@touch $@

$(LIBS) $(MODELS) &: build/char/done $(LEFS)
	tclsh char/char.tcl views
