# jetrelock: build, tests and sign-off.
#   make lock-tt   the main job: the closed loop on transistors at the typical corner
#   make test      the whole test: build, pytest, then signoff run on each configuration
#   make pytest    the measurement code's tests alone
#   make model-tt  the model bench at the typical corner (block figures, cold start, relock,
#                  bandwidth, jitter estimate); make logic-bench: the logic's self-checking bench
#   make layout    the drawn DCO (layout/dco.tcl in Magic) into build/layout/dco.gds; make extract:
#                  its extraction with the MOSFET fingers merged (layout/extract.sh; not signed off)
#   make bgr-startup, supply-ramps, bbpfd-wake, standby, restart: the blocks in every state (not
#                  sign-off benches; docs/states.md)
#   make loop-wake the closed loop on transistors through a standby and a wake at tt, with the
#                  model from the same state (not a sign-off bench; docs/states.md)
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: deps build layout extract pytest signoff test lock-tt pending model-tt logic-bench flow \
	logic-gates bgr-startup supply-ramps bbpfd-wake standby restart loop-wake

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

# The blocks in every state (benches/states.toml; not sign-off benches, so CI does not run them):
# each target runs its bench with `signoff sim` at tt, slow and fast (the sign-off's corners,
# models and supplies), at -40, 27 and 125 C where the target says so (else at each corner's own
# temperature), into build/states/BENCH, on STATES_J cores (default one; each ngspice run is one
# thread), then gathers every run's figures (measure.states gather: least and greatest, with the
# runs that gave them) into build/states/BENCH/gather.txt, and prints its wall time.
# Their results: docs/states.md.
STATES_J ?= 1
STATES_TEMPS := -40,27,125
define states_run
	@mkdir -p build/states; t0=$$(date +%s); set -o pipefail; \
	signoff sim benches/states.toml $(1) --corner tt,slow,fast $(2) -j $(STATES_J) --out build/states/$(1) \
	  || { echo "== $(1): signoff sim failed after $$(( $$(date +%s) - t0 )) s"; exit 1; }; \
	$(PYTHON) -m measure.states gather $(1) build/states/$(1) $(3) | tee build/states/$(1)/gather.txt || exit 1; \
	echo "== $(1) took $$(( $$(date +%s) - t0 )) s ($$(date -u +%F) on STATES_J=$(STATES_J))"
endef

# the bandgap from a 100 us and a 100 ns vcc ramp and after brown-outs, 3 corners x 3 temperatures
bgr-startup: deps
	$(call states_run,bgr_startup,--at temp=$(STATES_TEMPS),9)

# the level shifter through vcc and vdd ramps (10 ns to 1 us, both orders and together), 3 corners
supply-ramps: deps
	$(call states_run,supply_ramps,,3)

# the BB-PFD's first decisions after 2 us of stopped feedback, 3 corners
bbpfd-wake: deps
	$(call states_run,bbpfd_wake,,3)

# every block's supply current in standby (en_dco, en_div low), 3 corners
standby: deps
	$(call states_run,standby,,3)

# the divider chain's first fb edge after en_div over off-times and release phases, 3 corners
restart: deps
	$(call states_run,restart,,3)

# The closed loop on transistors through a standby and a wake at tt (locked, the standby input
# high 120 ns, woken, relocked), with the behavioural model from the same state beside it
# (benches/loop_wake.tcl through benches/wake.toml: the loop bench's stages, then 157 reference
# cycles of the whole deck; not a sign-off bench, CI does not run it), into build/states/
# loop_wake, on one core but for the loop bench's two decks at once. Its result: docs/states.md,
# "Wake and relock on transistors".
loop-wake: deps build
	@mkdir -p build/states; t0=$$(date +%s); \
	signoff sim benches/wake.toml loop_wake --corner tt -j 1 --out build/states/loop_wake \
	  || { echo "== loop-wake: signoff sim failed after $$(( $$(date +%s) - t0 )) s"; exit 1; }; \
	echo "== loop-wake took $$(( $$(date +%s) - t0 )) s ($$(date -u +%F))"
