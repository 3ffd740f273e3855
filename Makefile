# ==============================================================================
# Makefile                              Essmir build and checks
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    = build

LEAVES   = $(basename $(notdir $(wildcard xschem/*.cir)))
SCHEMS   = $(LEAVES:%=xschem/%.sch)
NETLISTS = $(LEAVES:%=$(BUILD)/xschem/%.spice)

CONFIGS  = $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup netlists schematics function test signoff clean
all: function

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------
setup: $(BUILD)/python.stamp

$(BUILD)/python.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Schematics and netlists
# ------------------------------------------------------------------------------
schematics: $(SCHEMS)

xschem/%.sch: xschem/%.cir tools/type_schematic.py
	$(PYTHON) tools/type_schematic.py $<

# xschem exits 1 with no netlist where HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

netlists: $(NETLISTS) $(BUILD)/spice/essmir_open.spice

# the booster loop bench opens sink booster 0 and source booster 0 in a copy
# of the analog core
$(BUILD)/spice/essmir_open.spice: spice/essmir_core.spice tools/open_booster.py
	$(PYTHON) tools/open_booster.py $< --booster xboost0 --booster xsboost0 -o $@

-include mk/*.mk

# ------------------------------------------------------------------------------
# Main job and checks
# ------------------------------------------------------------------------------
function: setup netlists
	signoff sim signoff/essmir.toml function --corner tt

signoff: netlists
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "$$config took $$(( $$(date +%s) - start )) s"; \
	done

test: setup netlists own-rules
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Recorded runs outside CI
# ------------------------------------------------------------------------------
.PHONY: mismatch-200
mismatch-200: setup netlists layout
	signoff sim signoff/essmir.toml mismatch --corner tt --samples 200
	@mkdir -p runs
	{ echo "# Mismatch, 200 samples"; echo; \
	  echo "Written by make mismatch-200 from spec/table.md of signoff sim on commit $$(git rev-parse --short HEAD)."; \
	  echo "The drawn cells $(DRAWN_CELLS) are simulated from their extracted layouts, the other blocks from their schematics."; \
	  echo; cat $(BUILD)/signoff/essmir.sim.mismatch/spec/table.md; } > runs/mismatch_200.md

.PHONY: crossings
crossings: setup netlists layout
	$(PYTHON) tools/crossings.py --commit $$(git rev-parse --short HEAD)

.PHONY: booster-offset
booster-offset: setup netlists
	@mkdir -p runs
	$(PYTHON) tools/booster_offset.py --commit $$(git rev-parse --short HEAD)
