# ----------------------------------------------------------------------
# pt.mk   PT-ratio study and its plot
# ----------------------------------------------------------------------

PT_JOBS     ?= 3

.PHONY: pt-study pt-plot pt-tail

# The study draws 24 cells and takes 3,744 ngspice runs, so it is never
# part of check
pt-study:
	python3 studies/pt/pt.py --jobs $(PT_JOBS)

pt-plot: build/studies/pt/pt.svg

build/studies/pt/pt.svg: studies/pt/pt.csv studies/pt/plot.py | plot-python
	@mkdir -p $(@D)
	$(PLOT_PYTHON) studies/pt/plot.py studies/pt/pt.csv $@

# Supply current and swing of the two pt-1 latches at tt, a check of the
# tail current that the shared VBIAS gives the 1.25 mA cells
pt-tail:
	@mkdir -p build/studies/pt/tail
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/studies/pt/tail/
	echo "set num_threads=1" >> build/studies/pt/tail/.spiceinit
	cd build/studies/pt/tail && OMP_NUM_THREADS=1 ngspice -b ../../../../studies/pt/tail.sp
