# ----------------------------------------------------------------------------
# Makefile     quoin-pga views, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim blocks test check ladder layout clean

all: ladder

# whole circuit at typical, gain and output common mode at every code
sim:
	$(SIGNOFF) sim signoff/quoin_pga.toml function --corner tt

# each block's own bench at typical, from the blocks' first cuts
blocks:
	@for bench in benches/blocks/*_tb.sp; do \
		echo "== $$bench"; \
		ngspice -b $$bench | grep -E "^[a-z_0-9]+ *= " || exit 1; \
	done

# the ladder netlist is typed out by its generator
ladder:
	$(PYTHON) cells/gen_pga_ladder.py

# the drawn core; the kit's Magic generator makes its resistors and MIM units
layout: build/gds/pga_core.gds

build/gds/pga_core.gds: layout/pga_core.py
	$(PYTHON) layout/pga_core.py

# ----------------------------------------------------------------------------
# Verilog-A model and the sweeps that run on it
# ----------------------------------------------------------------------------

.PHONY: model thd noise

OPENVAF ?= openvaf

model: build/model/pga_amp.osdi

build/model/pga_amp.osdi: model/pga_amp.va
	mkdir -p build/model
	$(OPENVAF) model/pga_amp.va -o $@

# closed-loop THD at every gain on the model fitted at tt, and the
# transistor comparison at tt and ss_hot; writes doc/results/thd*.csv
thd: model
	$(PYTHON) -m quoin.sweep thd

# closed-loop noise at every gain on the model fitted at tt; writes
# doc/results/noise*.csv
noise: model
	$(PYTHON) -m quoin.sweep noise

test:
	$(PYTHON) -m pytest -q tests

# tests, then every sign-off configuration whole; FAIL and ERROR stop here
check: layout model test
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build .pytest_cache
