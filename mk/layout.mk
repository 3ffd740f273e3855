# ==============================================================================
# layout.mk                     Drawn core cells and their plots
# ==============================================================================

LAYOUT_BUILD  = $(BUILD)/layout
LAYOUT_PYTHON = $(or $(PYTHON_EXE),$(PYTHON))
DRAWN_CELLS   = nbias_gen nsink_bank $(if $(wildcard xschem/sink_boost.cir),sink_boost)
DRAWN_GDS     = $(DRAWN_CELLS:%=$(LAYOUT_BUILD)/%.gds)
DRAWN_PLOTS   = $(DRAWN_CELLS:%=doc/plots/layout_%.png)

.PHONY: layout layout-plots

layout: $(DRAWN_GDS)

$(LAYOUT_BUILD)/%.gds: xschem/%.cir layout/draw_core.py tools/type_schematic.py
	@rm -f $@
	$(LAYOUT_PYTHON) layout/draw_core.py $< -o $@

layout-plots: $(DRAWN_PLOTS)

doc/plots/layout_%.png: $(LAYOUT_BUILD)/%.gds layout/plot_cells.py
	$(LAYOUT_PYTHON) layout/plot_cells.py $< -d doc/plots

# The drawn cells are judged and simulated from their GDS.
signoff function: layout

# ------------------------------------------------------------------------------
# Own rules
# ------------------------------------------------------------------------------
# signoff 1.6c takes no own decks in an analog configuration, so the latch-up
# and wide-metal rules run here on every drawn cell, and any marker fails.
.PHONY: own-rules
own-rules: $(DRAWN_GDS)
	@for cell in $(DRAWN_CELLS); do \
	  klayout -b -r rules/essmir_own.drc -rd input=$(LAYOUT_BUILD)/$$cell.gds \
	    -rd top_cell=$$cell -rd report=$(LAYOUT_BUILD)/$$cell.own.lyrdb \
	    > $(LAYOUT_BUILD)/$$cell.own.log 2>&1 || { cat $(LAYOUT_BUILD)/$$cell.own.log; exit 1; }; \
	done
	$(PYTHON) tools/rule_report.py $(DRAWN_CELLS:%=$(LAYOUT_BUILD)/%.own.lyrdb)
