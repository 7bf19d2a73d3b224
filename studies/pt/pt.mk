# ----------------------------------------------------------------------
# pt.mk   PT-ratio study and its plot
# ----------------------------------------------------------------------

PT_JOBS     ?= 3

.PHONY: pt-study pt-plot

# The study draws 24 cells and takes 3,744 ngspice runs, so it is never
# part of check
pt-study:
	python3 studies/pt/pt.py --jobs $(PT_JOBS)

pt-plot: build/studies/pt/pt.svg

build/studies/pt/pt.svg: studies/pt/pt.csv studies/pt/plot.py | plot-python
	@mkdir -p $(@D)
	$(PLOT_PYTHON) studies/pt/plot.py studies/pt/pt.csv $@
