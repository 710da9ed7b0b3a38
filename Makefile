# ==============================================================================
# Makefile  Build, test and sign-off targets of the KALSA column
# ==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export TMPDIR   := /tmp
export PDK_ROOT ?= /opt/pdk

.PHONY: setup all decks cosim layout typical plots model-plots dualrail unit signoff test clean

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

# The simulator, the layout tools, the stock flow, signoff and the kit come
# with the machine and cannot be fetched.
setup:
	@for tool in ngspice iverilog magic netgen klayout yosys openroad $(SIGNOFF); do \
	    command -v $$tool >/dev/null || { echo "$$tool is not installed" >&2; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "no sky130A under PDK_ROOT" >&2; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "no stock flow under FLOW_HOME" >&2; exit 1; }
	$(PYTHON) -m pip install -q --root-user-action=ignore --disable-pip-version-check pytest numpy matplotlib

all: decks layout cosim

# The committed decks in bench/column are compared with these by sign-off.
decks:
	$(PYTHON) -m kalsa.decks build/decks

# Rewrites the committed decks after a change to the sequence or harness.
bench/column: decks
	cp build/decks/* bench/column/

# The sequencer as the column benches run it in Icarus through d_cosim.
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/kalsa_seq.vvp bench/cosim/kalsa_seq_cosim.sv rtl/kalsa_seq.sv

# The column and its word-line load, drawn by one Magic script into
# build/layout.
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/kalsa_column.tcl </dev/null

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The sequencer against its reference model in Icarus, and through the stock
# flow into build/flow.
.PHONY: rtl flow

rtl:
	sh bench/seq/seq_bench.sh

flow:
	$(PYTHON) -m kalsa.seqflow

typical: setup all
	$(SIGNOFF) sim signoff/kalsa.toml function --corner $(CORNER)

# The datasheet's read waveform, committed as doc/read_tt.png.
READ_RUN := build/signoff/kalsa.sim.read/spec/read/tt_vdd_1.32/read.dat

plots: setup all
	$(SIGNOFF) sim signoff/kalsa.toml read --corner tt --samples 0
	$(PYTHON) -m kalsa.plots $(READ_RUN) doc/read_tt.png \
	    "Read of a stored 0 at tt, VDDA 1.32 V, VDDS 1.80 V (extracted)"
	klayout -zz -rd gds=build/layout/kalsa_column.gds -rd png=doc/layout.png \
	    -r layout/picture.py

# The error model's split and read-failure curves at ss, committed as
# doc/model_split_ss.png and doc/read_failure_ss.png.
MODEL_RUN := build/signoff/kalsa.sim.model/spec/model/ss

model-plots: setup all
	$(SIGNOFF) sim signoff/kalsa.toml model --corner ss
	$(PYTHON) -m kalsa.model_plots $(MODEL_RUN) doc

# The dual-rail comparison of the datasheet, section 5, on the schematic at tt
# and ss. It takes about ten minutes of CPU on two cores and is not part of CI.
dualrail: setup
	$(PYTHON) -m kalsa.dualrail --out build/dualrail --png doc/dual_rail.png

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup all
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run -v $$config || exit 1; \
	done

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
