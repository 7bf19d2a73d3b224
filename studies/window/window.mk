# ----------------------------------------------------------------------
# window.mk   hold and toggle window study and its plot
# ----------------------------------------------------------------------

WINDOW_JOBS ?= 4

.PHONY: window-study window-plot

# The study takes about 2,000 ngspice runs and is never part of check
window-study:
	python3 studies/window/window.py --jobs $(WINDOW_JOBS)

window-plot: build/studies/window/window.svg

build/studies/window/window.svg: studies/window/window.csv studies/window/plot.py | plot-python
	@mkdir -p $(@D)
	$(PLOT_PYTHON) studies/window/plot.py studies/window/window.csv $@
