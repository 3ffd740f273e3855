# ==============================================================================
# datasheet.mk                  Datasheet curves from fresh bench runs
# ==============================================================================
# A recorded run outside CI. It reruns every bench that it plots, including
# the 200-sample mismatch run, and takes about 8 minutes on 3 cores.

.PHONY: datasheet

datasheet: setup netlists layout layout-plots
	$(PYTHON) doc/plots/make_plots.py
