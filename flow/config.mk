# jetrelock: the logic (jetrelock_ctrl, rtl/) through the kit's stock OpenROAD flow, IHP SG13G2.
# Read by the stock flow's Makefile as DESIGN_CONFIG (flow/run.tcl sets JETRELOCK_ROOT, the
# project's root, and WORK_HOME = build/flow). The settings follow the flow's traps on this kit
# (sign-off's "closing" notes): two corners repaired at once, the clock tree within Liberty's
# fanout of 8, tracks on the cells' grid, fillers without decap cells.
ifeq ($(JETRELOCK_ROOT),)
  $(error JETRELOCK_ROOT is not set: run the flow through flow/run.tcl)
endif
export DESIGN_NAME     = jetrelock_ctrl
export DESIGN_NICKNAME = jetrelock_ctrl
export PLATFORM        = ihp-sg13g2

# The same SystemVerilog that the benches simulate, read by Yosys's built-in slang frontend
# (SYNTHESIS defined: the RTL's one clock inversion and the reset buffer are kit cells).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(JETRELOCK_ROOT)/rtl/*.sv))
export SDC_FILE           = $(JETRELOCK_ROOT)/flow/jetrelock_ctrl.sdc

# Both Liberty sets: the flow repairs setup and hold at the slow (1.08 V, 125 C) and the fast
# (1.32 V, -40 C) corner in one session; Yosys maps against the slow one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
# repair beyond zero: 200 ps of setup and 100 ps of hold margin over the SDC's derated checks
# (routing and antenna repair after the last timing repair cost some of it)
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# Synthesis for area (ABC's area script): the flow's timing repair then works on the few deep
# paths (the start-up arithmetic) and the router has fewer cells to connect.
export ABC_AREA = 1
# After the floorplan's own timing repair: timing-driven resynthesis of the cones that miss
# setup at slow (flow/resynth.tcl: the detector's decoder).
export POST_FLOORPLAN_TCL = $(JETRELOCK_ROOT)/flow/resynth.tcl

# Floorplan: about 11,000 cells, 127,000 um2 after synthesis; square core at 35%, each
# cell padded by one site on either side in placement, so that the detailed router reaches
# neighbouring pins on Metal2 without shorts (at 45% and no padding, 4,466 violations after
# its first pass and 20 minutes a pass on one core).
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The kit's tracks miss the cells' grid: Metal1 to Metal5 at 0.48 um in x and 0.42 um in y.
export MAKE_TRACKS   = $(JETRELOCK_ROOT)/flow/make_tracks.tcl
# Global routing: Metal2 to Metal5, each layer's capacity reduced by 0.3.
export FASTROUTE_TCL = $(JETRELOCK_ROOT)/flow/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree too; leaves of 8 sinks at most, and
# buffers along the root every 100 um.
export CTS_CLUSTER_SIZE     = 8
export CTS_CLUSTER_DIAMETER = 60
export CTS_BUF_DISTANCE     = 100

# Fillers only (no decap cells).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The stock flow's LVS (make lvs) fails as installed on this machine and is not run: the logic's
# LVS is not part of its sign-off.
