# DRATO build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_TC := build/kit/xhigh_po_tc.spice
# the layout script needs the klayout module: the kit's Python where it is set
LAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
CORE_GDS := build/layout/drato_core.gds
CORE_MERGED := build/layout/drato_core_merged.spice

.PHONY: all kit layout merged layout-png sim test pytest signoff pending ring loopopen lsbench model cal rtl flow plots table clean

all: kit

# resistor model with the kit's body coefficient restored (DR-13)
kit: $(KIT_TC)

$(KIT_TC): tools/xhigh_tc.py
	$(PYTHON) tools/xhigh_tc.py --out $@

# the drawn core, from its schematic's sizes (layout/drato_core.py)
layout: $(CORE_GDS)

$(CORE_GDS): layout/drato_core.py cells/drato_core.spice
	$(LAYOUT_PY) layout/drato_core.py --schematic cells/drato_core.spice --out $@

# the drawn core's extraction with each group's fingers merged (nf = N), for the whole-circuit benches:
# signoff extract gives the very netlist that signoff matches and simulates (flat, the schematic's port
# order, its capacitances), in seconds, so Magic is not run here directly
merged: $(CORE_MERGED)

$(CORE_MERGED): $(CORE_GDS) signoff/drato_core.toml tools/merge_fingers.py cells/drato_core.spice
	$(SIGNOFF) extract signoff/drato_core.toml drato_core
	$(PYTHON) tools/merge_fingers.py build/extracted/drato_core.spice $@ --schematic cells/drato_core.spice

# the layout's picture for the docs (generated; commit it with its generator)
layout-png: $(CORE_GDS)
	$(LAYOUT_PY) layout/plot.py $(CORE_GDS) docs/plots/drato_core_layout.png

# whole oscillator at typical: frequencies, range switching, start-up
sim: kit
	$(SIGNOFF) sim signoff/drato.toml osc --corner tt

# everything that CI runs
test: kit layout merged pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: kit layout merged
	@set -e; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# design runs outside CI
ring:
	$(SIGNOFF) sim signoff/drato.toml ring --corner tt

loopopen: kit
	$(SIGNOFF) sim signoff/drato.toml core_open --corner tt

lsbench:
	$(SIGNOFF) sim signoff/drato.toml ls --corner tt

# the real-number model against the whole circuit, and the calibration on the model, at typical
model: kit merged
	$(SIGNOFF) sim signoff/drato.toml model --corner tt

cal: kit merged
	$(SIGNOFF) sim signoff/drato.toml cal --corner tt

# the controller's bench around the model and its reset test, in Icarus
rtl:
	$(PYTHON) tools/rtl.py

# the calibration controller through the stock OpenROAD flow: routing violations, slack at both corners
flow:
	$(PYTHON) tools/flow.py

# the datasheet's plots, from the last make ring and make sim, and from the last signoff run (RUN)
RUN ?= build/signoff/drato/spec
plots:
	$(PYTHON) tools/plots.py ring build/signoff/drato.sim.ring/spec/ring/tt/run.log docs/plots/ring_f_vring.png
	$(PYTHON) tools/plots.py startup $(RUN)/osc/tt/osc.txt docs/plots/startup_tt.png
	$(PYTHON) tools/plots.py trim docs/plots/trim_temperature.png $(foreach c,tt ss_cold ff_hot,$(c)=$(RUN)/drift/$(c)/command.log)
	$(PYTHON) tools/plots.py supply docs/plots/supply.png $(foreach c,tt ss_cold ff_hot,$(c)=$(RUN)/line/$(c)/run.log)

# the table of results in the README and the datasheet, from the last signoff run
table:
	$(PYTHON) tools/table.py README.md "\`signoff run signoff/drato.toml\`" build/signoff/drato/spec/table.md
	$(PYTHON) tools/table.py docs/datasheet.md "\`signoff run signoff/drato.toml\`" build/signoff/drato/spec/table.md

clean:
	rm -rf build spec
