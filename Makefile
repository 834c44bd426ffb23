# DRATO build and verification

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_TC := build/kit/xhigh_po_tc.spice

.PHONY: all kit sim test pytest signoff pending ring loopopen lsbench plots table clean

all: kit

# resistor model with the kit's body coefficient restored (DR-13)
kit: $(KIT_TC)

$(KIT_TC): tools/xhigh_tc.py
	$(PYTHON) tools/xhigh_tc.py --out $@

# whole oscillator at typical: frequencies, range switching, start-up
sim: kit
	$(SIGNOFF) sim signoff/drato.toml osc --corner tt

# everything that CI runs
test: kit pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: kit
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

# the datasheet's plots, from the last make ring and make sim
plots:
	$(PYTHON) tools/plots.py ring build/signoff/drato.sim.ring/spec/ring/tt/run.log docs/plots/ring_f_vring.png
	$(PYTHON) tools/plots.py startup build/signoff/drato.sim.osc/spec/osc/tt_tramp_1m/osc.txt docs/plots/startup_tt.png

# README's table of results, from the last signoff run
table:
	$(PYTHON) tools/table.py README.md "\`signoff run signoff/drato.toml\`" build/signoff/drato/spec/table.md

clean:
	rm -rf build spec
