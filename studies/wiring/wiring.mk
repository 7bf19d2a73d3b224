# ----------------------------------------------------------------------
# wiring.mk   wiring share of the library's latches
# ----------------------------------------------------------------------

WIRING_JOBS    ?= 3
WIRING_LATCHES := sutrak_latch_1 sutrak_ptlatch_1

.PHONY: wiring-share

# About 630 ngspice runs, never part of check
wiring-share: $(WIRING_LATCHES:%=build/schematic/%.spice) $(WIRING_LATCHES:%=build/extracted/%.spice)
	python3 studies/wiring/wiring.py $(WIRING_LATCHES) --jobs $(WIRING_JOBS) \
	  --table studies/wiring/wiring.csv --speeds studies/wiring/speeds.csv
