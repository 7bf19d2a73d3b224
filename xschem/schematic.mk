# ----------------------------------------------------------------
# schematic.mk  Netlisting of the xschem reference schematics
# ----------------------------------------------------------------

XSCHEM      ?= xschem
XSCHEM_RC   := xschem/xschemrc
PDK_ROOT    ?= /opt/pdk

# Undo is kept in memory because parallel runs would otherwise share the
# undo folder under $HOME/.xschem. A missing HOME is replaced by a folder in
# build/ so that xschem can still write its settings.
build/schematic/%.spice: xschem/%.sch xschem/%.sym $(XSCHEM_RC)
	@mkdir -p $(@D)
	@home="$${HOME:-$(CURDIR)/build/schematic/home}"; mkdir -p "$$home/.xschem"; \
	echo "$(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<"; \
	HOME="$$home" PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 \
	  $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $< || { rm -f $@; exit 1; }
