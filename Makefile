# ----------------------------------------------------------------------------
# Makefile     quoin-pga views, benches and sign-off
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all sim blocks test check ladder layout rows release clean

all: sim

# one bench at one corner; by default the whole circuit at typical, with
# the gain and output common mode at every code
BENCH  ?= function
CORNER ?= tt

sim: layout
	$(SIGNOFF) sim signoff/quoin_pga.toml $(BENCH) --corner $(CORNER)

# each block's own bench at typical, from the blocks' first cuts
blocks:
	@for bench in benches/blocks/*_tb.sp; do \
		echo "== $$bench"; \
		ngspice -b $$bench | grep -E "^[a-z_0-9]+ *= " || exit 1; \
	done

# the ladder netlist is typed out by its generator
ladder:
	$(PYTHON) cells/gen_pga_ladder.py

# the drawn core, ladder and bias, then the top; the kit's Magic generator
# makes their resistors and MIM units, and the ladder takes its sizes from
# its netlist generator
layout: build/gds/pga_core.gds build/gds/pga_ladder.gds build/gds/pga_bias.gds build/gds/pga.gds

build/gds/pga_core.gds: layout/pga_core.py layout/devices.py
	$(PYTHON) layout/pga_core.py

build/gds/pga_ladder.gds: layout/pga_ladder.py layout/devices.py cells/gen_pga_ladder.py
	$(PYTHON) layout/pga_ladder.py

build/gds/pga_bias.gds: layout/pga_bias.py layout/devices.py
	$(PYTHON) layout/pga_bias.py

# the top, from the leaves' GDS and its own wires
build/gds/pga.gds: layout/pga.py layout/devices.py build/gds/pga_core.gds build/gds/pga_ladder.gds build/gds/pga_bias.gds \
                   build/gds/pga_decoder.gds
	$(PYTHON) layout/pga.py

# pictures of the drawn core and top for the documents
.PHONY: pictures routes
pictures: layout
	$(PYTHON) layout/render.py build/gds/pga_core.gds doc/pga_core_layout.png
	$(PYTHON) layout/render.py build/gds/pga.gds doc/pga_layout.png --height 1200

# route capacitance between the leaves, from the extracted top and leaves,
# into cells/pga_routed.spice and benches/loop_wrapper.spice
routes: layout
	$(SIGNOFF) extract signoff/pga.toml pga
	$(SIGNOFF) extract signoff/pga_core.toml pga_core pga_ladder pga_bias pga_decoder
	$(PYTHON) layout/routes.py

test:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Verilog-A model and the sweeps that run on it
# ----------------------------------------------------------------------------

.PHONY: model thd noise sweeps

OPENVAF ?= openvaf

model: build/model/pga_amp.osdi

build/model/pga_amp.osdi: model/pga_amp.va
	mkdir -p build/model
	$(OPENVAF) model/pga_amp.va -o $@

# closed-loop THD at every gain on the model fitted at every corner, and
# the transistor comparison at tt and ss_hot; writes doc/results/thd*.csv
thd: model
	$(PYTHON) -m quoin.sweep thd

# closed-loop noise at every gain on the model fitted at every corner;
# writes doc/results/noise*.csv
noise: model
	$(PYTHON) -m quoin.sweep noise

# both sweeps on one set of fits
sweeps: model
	$(PYTHON) -m quoin.sweep thd noise

# ----------------------------------------------------------------------------
# Gain decoder
# ----------------------------------------------------------------------------

.PHONY: logic flow

# RTL benches in Icarus
logic:
	sh benches/logic.sh

# ORFS flow on sky130hd, then the routed gate netlist (the decoder's
# schematic) and its GDS with the ports labelled on metal; the flow reruns
# only when its inputs change
FLOW_STAMP := build/flow/inputs.sha256

flow: $(FLOW_STAMP)
	$(PYTHON) flow/netlist_to_spice.py
	$(PYTHON) flow/label_pins.py

build/gds/pga_decoder.gds: $(FLOW_STAMP) flow/label_pins.py
	$(PYTHON) flow/label_pins.py

$(FLOW_STAMP): $(wildcard rtl/*.sv) flow/config.mk flow/pga_decoder.sdc flow/run.sh
	sh flow/run.sh

# tests, then every sign-off configuration whole; FAIL and ERROR stop here
check: layout model flow test
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

# the datasheet's and the README's tables of rows from the last signoff run
# of every configuration
RUN ?= signoff run of the working tree
rows:
	$(PYTHON) -m quoin.rows --readme README.md "$(RUN)" \
		build/signoff/quoin_pga/spec/values.csv signoff/quoin_pga.toml \
		build/signoff/pga_core/spec/values.csv signoff/pga_core.toml \
		build/signoff/pga/spec/values.csv signoff/pga.toml > doc/datasheet_rows.rst

# the release bars on every configuration; nothing may stand in pending
release: layout model flow test
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config --release"; \
		$(SIGNOFF) run $$config --release || exit 1; \
	done

clean:
	rm -rf build .pytest_cache

# ----------------------------------------------------------------------------
# Sweeps and datasheet plots
# ----------------------------------------------------------------------------

.PHONY: nmc recovery plots

NMC_RUN      := build/signoff/quoin_pga.sim.nmc/spec/nmc/tt
PLOT_BENCHES := openloop closedloop settling recovery powerdown

# Cnm stepped with Cc retuned, and Cc stepped with and without Cnm, at
# typical on the extracted core; reuses the nmc bench's header and netlist
nmc: layout
	$(SIGNOFF) sim signoff/quoin_pga.toml nmc --corner tt
	$(PYTHON) -m quoin.nmc sweep $(NMC_RUN) doc/results/nmc.csv

# gain 8 overdriven to the rails and back
recovery: layout
	$(SIGNOFF) sim signoff/quoin_pga.toml recovery --corner tt

# benches at typical first; a missing sweep table fails after the others are drawn
plots: layout
	@for bench in $(PLOT_BENCHES); do \
		$(SIGNOFF) sim signoff/quoin_pga.toml $$bench --corner tt || exit 1; \
	done
	$(SIGNOFF) sim signoff/quoin_pga.toml powerdown --corner ss_hot --out build/signoff/quoin_pga.sim.powerdown_ss_hot
	$(PYTHON) -m quoin.plots build/signoff doc/results doc/plots
