# jetrelock: build, tests and sign-off.
#   make lock-tt   the main job: the closed loop on transistors at the typical corner
#   make test      the whole test: build, pytest, then signoff run on each configuration
#   make pytest    the measurement code's tests alone
#   make model-tt  the model bench at the typical corner (block figures, cold start, relock,
#                  bandwidth, jitter estimate); make logic-bench: the logic's self-checking bench
#   make layout    the drawn DCO (layout/dco.tcl in Magic) into build/layout/dco.gds; make extract:
#                  its extraction with the MOSFET fingers merged (layout/extract.sh; not signed off)
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: deps build layout extract pytest signoff test lock-tt pending model-tt logic-bench flow logic-gates

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# Everything that is built from source before sign-off: the drawn DCO (Magic), the logic for
# d_cosim (Verilator), the behavioural DCO (OpenVAF), the logic's synthesis check (Yosys) and one
# run of the model.
layout:
	layout/build.sh

extract: layout
	layout/extract.sh

build: layout
	tclsh model/cosim.tcl -out build/logic
	mkdir -p build/model && openvaf model/dco_phase.va -o build/model/dco_phase.osdi
	tclsh model/synth_logic.tcl -out build/synth
	tclsh model/run_model.tcl -out build/model

pytest: deps
	$(PYTHON) -m pytest

signoff: build
	@for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  t0=$$(date +%s); echo "== signoff run $$c ($$(date -u +%H:%M:%S))"; \
	  signoff run $$c || exit 1; \
	  echo "== signoff run $$c took $$(( $$(date +%s) - t0 )) s"; done
	@$(MAKE) --no-print-directory pending

pending:
	@echo "== signoff/pending (open items; each is still run and printed above)"
	@cat signoff/pending

test: pytest signoff

lock-tt: deps build
	signoff sim signoff/jetrelock.toml loop --corner tt

model-tt: deps build
	signoff sim signoff/jetrelock.toml model --corner tt

logic-bench: deps build
	tclsh benches/logic.tcl

# The logic through the kit's stock OpenROAD flow (flow/run.tcl, into build/flow) and its
# figures (benches/flow.tcl: slacks at slow and fast, violations, area, cells, power)
flow: deps
	tclsh benches/flow.tcl

# The logic bench's Icarus cases on the routed netlist of `make flow` (build/flow's 6_final.v,
# or NETLIST=FILE), the kit's cell models, zero delay; each log compared with the RTL's
# (benches/logic_gates.tcl, into build/logic_gates). Not a sign-off bench.
logic-gates: deps
	tclsh benches/logic_gates.tcl $(if $(NETLIST),-netlist $(NETLIST))
