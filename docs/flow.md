# jetrelock: the logic's OpenROAD flow

The logic (`jetrelock_ctrl`, rtl/) through the kit's stock OpenROAD flow (ORFS at `$FLOW_HOME`,
platform ihp-sg13g2) by one short script, and the sign-off bench `flow` that reads its reports.
What the logic does: "jetrelock logic: loop filter, modulator, co-simulation and the
behavioural loop"; interface timing: "jetrelock: architecture and interface conventions",
section "Signal conventions".

## Files

| file | what |
|---|---|
| flow/config.mk | the stock flow's configuration (DESIGN_CONFIG) |
| flow/jetrelock_ctrl.sdc | the constraints (ports and leaf cells only) |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks on the cells' grid; the global router's layers |
| flow/corner_report.tcl | in the final report's session: worst setup and hold slack at each corner, and the latest arrival at the DAC lines (6_corners.rpt) |
| flow/run.tcl | `tclsh flow/run.tcl ?-work DIR? ?-keep?`: `make finish drc` of the stock Makefile on one core, into build/flow |
| benches/flow.tcl, measure/flow.py | the bench: runs flow/run.tcl and prints the figures; `make flow` runs it by hand |

## Settings

- Synthesis: Yosys's built-in slang frontend on the same rtl/*.sv that the benches simulate
  (SYNTHESIS defined, so the one clock inversion and the reset buffer are the kit's cells),
  flattened, ABC's area script against the slow Liberty.
- Corners: CORNERS = slow fast (1.08 V 125 C and 1.32 V -40 C Liberty); every repair step of
  the flow sees both. Setup margin 0.2 ns, hold margin 0.1 ns (SETUP_SLACK_MARGIN,
  HOLD_SLACK_MARGIN) over the SDC's checks.
- Floorplan: square core at 35% utilisation, placement density 0.55, one site of padding on
  either side of every cell (global and detailed placement); the design-failure note "flow:
  the logic's detailed routing did not converge in time" gives the reason.
- Clock tree: leaves of at most 8 sinks (CTS_CLUSTER_SIZE 8, diameter 60 um), buffers every
  100 um along the root (CTS_BUF_DISTANCE): Liberty's fanout limit of 8 binds the tree too.
- Routing: tracks at 0.48 um (x) and 0.42 um (y) on Metal1 to Metal5, the cells' grid;
  signals on Metal2 to Metal5 with each layer's capacity reduced by 0.3 in global routing.
- Fillers sg13g2_fill_1 and sg13g2_fill_2 only, no decap cells.
- Not run: the flow's `make lvs`, which fails as installed on this machine. The logic's LVS is
  not part of its sign-off.

## Constraints (flow/jetrelock_ctrl.sdc)

| what | constraint |
|---|---|
| `clk` | 10 ns; the falling-edge flops through the RTL's inverter are timed from it |
| `fbclk` | 3.8 ns: the fastest feedback, about 262 MHz at the fast corner (band 7, code 255) |
| uncertainty | 0.1 ns setup, 0.05 ns hold |
| derate | 5% on every cell and net delay: late x1.05, early x0.95 |
| `tdc_q*`, `bb_up`, `bb_dn` | input delay 2.0 ns max (1 ns after the later compared edge, with the feedback edge up to 1 ns late), 1.0 ns min (the synthesis check's); through the decoder to the falling-edge sampling flops |
| `reg_*` inputs | 2.0 ns max, 0 min, to the rising edge |
| `standby`, `rst_n` | asynchronous: max delay of one reference period to their first flops, no hold or removal check |
| Gray count, fbclk to clk | max delay of one feedback period (3.8 ns), clock latency ignored, no hold check: each bit lands within one feedback period |
| outputs | 20 fF each; within 8 ns of the edge (output delay 2 ns), the DAC lines and analog controls (`band`, `fine_t`, `fine_l`, `en_dco`, `nsel`) within 3 ns (output delay 7 ns); `en_div` leaves at either edge |

A port that matches nothing stops the flow (the SDC's `jr_ports`).

## The bench

`tclsh benches/flow.tcl` (signoff bench `flow`, no corners: the flow times its own two corners
in one run) empties build/flow, runs the flow, and prints from the flow's reports
(measure/flow.py): `setup_slack_ns` and `hold_slack_ns` (the worst over slow and fast after
routing, with RCX parasitics and the derate; each corner's too, checked against the stock final
metrics), `drc_violations` (the detailed router's final report plus the platform's KLayout deck
on the GDS, less its density rules: the chip's global and 800 um window densities, met with
the chip's fill, printed apart as `density_rule_violations`), `antenna_violations` (nets; pins too), `area_um2` and `cells` (fillers excluded),
`power_slow_mw` and `power_fast_mw` (report_power at the tool's default activity), the latest
arrival at the DAC lines at each corner, and `wall_s`. A missing report or a line it can't read
fails the bench. The rows setup_slack, hold_slack, route_drc and antenna judge the first four.

## Runs

`tclsh flow/run.tcl` on one core (2026-12-20, rtl/ of this branch; routed layout, RCX
parasitics, 5% derate; the other cores busy with ngspice runs), then `python3 -m measure.flow
build/flow`:

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack | 0.374 ns (en_div from its falling-edge retiming flop to the port) | 1.814 ns |
| worst hold slack | 0.351 ns | 0.112 ns |
| latest DAC line after the clk edge at the port | 2.180 ns | 0.941 ns |
| power, the tool's default activity | 15.8 mW | 24.2 mW |

| figure | value |
|---|---|
| detailed-route violations | 0 (4 passes: 2,501, 758, 747, 1, then 0) |
| KLayout (sg13g2_minimal) | 0, beside 13 density-rule items (global Activ, Metal1 to Metal5, TopMetal1 and 2 densities; the Metal1 to Metal5 800 um windows) |
| antenna violations | 0 nets, 0 pins (after the global router's 4 jumpers) |
| cells, area | 11,236 cells, 133,273 um2 (666 flops; fillers excluded); core 362,054 um2 |
| synthesis | 11,080 cells, 127,273 um2 (ABC's area script, slow Liberty) |
| wall time | 2,902 s (48 min): detailed routing 36 min, global routing 2.4 min, KLayout DRC 3.4 min, the rest 6 min |

The DAC lines leave the logic 0.94 to 2.18 ns after the reference edge at `clk` (the clock
tree, clock-to-output and the 20 fF load), where the behavioural model takes 150 ps of logic
delay. The first run (45% core, ABC's speed script, no padding) is the design-failure note
"flow: the logic's detailed routing did not converge in time". Not run: the bench through
signoff (`signoff sim ... flow`) after this run, and a simulation of the routed netlist.
