# ----------------------------------------------------------------------
# swing.mk   swing study on synthesised, extracted cells
# ----------------------------------------------------------------------

SWING_JOBS ?= 3

.PHONY: swing-study

# Ten cells drawn and extracted and 830 ngspice runs, never part of check
swing-study:
	python3 studies/swing/swing.py --jobs $(SWING_JOBS)
