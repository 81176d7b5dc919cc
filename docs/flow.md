# jetrelock: the logic's OpenROAD flow

The logic (`jetrelock_ctrl`, rtl/) through the kit's stock OpenROAD flow (ORFS at `$FLOW_HOME`,
platform ihp-sg13g2) by one short script, its sign-off checks on the routed layout, and the
sign-off bench `flow` that reads their reports. What the logic does: "jetrelock logic: loop
filter, modulator, co-simulation and the behavioural loop"; interface timing: "jetrelock:
architecture and interface conventions", section "Signal conventions".

## Files

| file | what |
|---|---|
| flow/config.mk | the stock flow's configuration (DESIGN_CONFIG) |
| flow/jetrelock_ctrl.sdc | the constraints (ports and leaf cells only) |
| flow/make_tracks.tcl, flow/fastroute.tcl | routing tracks on the cells' grid; the global router's layers |
| flow/resynth.tcl | after the floorplan's timing repair: timing-driven resynthesis of the cones that miss setup at slow |
| flow/rc_extract.tcl | OpenRCX extraction at the maximal or minimal interconnect corner |
| flow/corner_report.tcl | the sign-off timing session: worst setup and hold slack at each corner, the DAC lines' arrival, the Gray crossing's paths, the electrical, pulse-width and unconstrained checks (6_corners_nom.rpt, 6_corners_rc.rpt) |
| flow/equiv.tcl | formal equivalence of RTL, synthesised and routed netlists (Yosys, yosys-abc dsec) |
| flow/run.tcl | `tclsh flow/run.tcl ?-work DIR? ?-keep? ?-cores N? ?-from STEP?`: the flow and every check, into build/flow |
| benches/flow.tcl, measure/flow.py | the bench: runs flow/run.tcl and prints the figures; `make flow` runs it by hand |

## Settings

- Synthesis: Yosys's built-in slang frontend on the same rtl/*.sv that the benches simulate
  (SYNTHESIS defined, so the one clock inversion and the reset buffer are the kit's cells),
  flattened, ABC's area script against the slow Liberty.
- Resynthesis (flow/resynth.tcl, POST_FLOORPLAN_TCL): after the floorplan's own repair,
  OpenROAD's resynth_annealing at the slow corner (seed 1, 50 iterations) on the cones that miss
  setup. Area mapping leaves one path too deep for its window, the detector's decoder from the
  TDC and BB-PFD inputs (in place up to 4.1 ns after the reference edge) to the sampling flops
  on the falling edge: about 2.2 ns of logic at slow. Without this step the routed layout missed
  setup by 0.492 ns at slow (flow/run.tcl on two threads, 2026-12-21); at the floorplan the step
  takes the worst slack from -1.170 to -0.192 ns. OpenROAD's plain `resynth` made it worse
  (-1.431 ns).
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

## Sign-off checks (flow/run.tcl, after `make finish`)

- Interconnect corners. The stock final report extracts once, with the platform's rules
  (rcx_patterns.rules, the kit's IHP_rcx_patterns.rules), and times both Liberty corners on
  that one SPEF. flow/rc_extract.tcl extracts twice more, the maximal and minimal corners, and
  flow/corner_report.tcl times the slow corner with the maximal and the fast corner with the
  minimal interconnect (6_corners_rc.rpt); it also times both corners on the stock SPEF
  (6_corners_nom.rpt), whose worst slacks measure/flow.py checks against the stock final
  metrics within 1 ps. The rows take the worst of all four. The corner rules are the flow's
  own, each column scaled by the median spread of the kit's other rule set
  (libs.tech/librelane/openrcx, ihp-sg13g2.{nom,max,min}.magic.rules): coupling x1.104, fringe
  x1.155, resistance x1.170 at the maximal corner, x0.901, x0.852, x0.830 at the minimal. On the
  run below the total extracted capacitance is 61.00 pF at the maximal and 46.65 pF at the
  minimal corner against 53.65 pF nominal (+13.7 %, -13.0 %; 11,676 nets). That set is
  not used as it stands: its nominal gives 2.6 times the flow's capacitance on this layout
  (139.8 against 54.5 pF over 11,637 nets, the first run below), its corners +11 % and -12 %
  from it (155.7 and 122.6 pF), and with its maximal rules the slow corner missed setup by
  4.911 ns on a layout that the flow's own rules time at -0.492 ns (the design-failure note
  "flow: the kit's magic RC rules as they stand").
- Electrical and other checks, in the sign-off session (both corners): report_check_types for
  max slew, max capacitance, max fanout and min pulse width (violators), check_setup's
  unconstrained endpoints, report_parasitic_annotation; each in its own section of the report,
  and a missing section fails the bench. The Gray crossing's paths are counted (20) and no other
  path may cross from fbclk's domain into clk's.
- DRC: the kit's KLayout deck (run_drc.py, deep mode, its main and extra rules, the density deck
  and the antenna deck: `--antenna`), in place of the platform's minimal deck (`make drc`,
  sg13g2_minimal.lydrc, 77 rules). The GDS's pins are on the kit's pin datatype (2) with their
  labels (25): nothing is copied. Its items count as the router's do (drc_violations; the
  antenna rules' items into antenna_violations), except the items of the kit's minimum-density
  rules (AFil.g, AFil.g2, GFil.g, M1.j to M5.j, M1Fil.h to M5Fil.h, TM1.c, TM2.c) whose own
  measured density is below the rule's minimum, which are dropped and counted apart
  (density_items_dropped). A density item of any other rule (a maximum passed) is counted.
- Fill: the block is not filled (no Activ, GatPoly or metal fill). The chip's fill must cover
  the macro: Activ, GatPoly and Metal1 to TopMetal2 to the kit's minimum densities, globally and
  in every 800 um window that holds the macro. On the run below the kit's density deck finds
  the block's own densities below the minimum in 8 rules (dropped, density_items_dropped = 8):
  Activ 26.07 % (AFil.g, 35 % min), Metal1 20.35 %, Metal2 8.93 %, Metal3 8.52 %, Metal4
  0.92 %, Metal5 0.84 % (M1.j to M5.j, 35 % min), TopMetal1 8.43 % and TopMetal2 8.47 % (TM1.c,
  TM2.c, 25 % min); no layer over a maximum, GatPoly not flagged; the die (647 um) is smaller
  than one 800 um window.
- Equivalence (flow/equiv.tcl): the RTL (slang, SYNTHESIS defined), the flow's synthesis
  (1_2_yosys.v) and the routed netlist (6_final.v), each flattened on the kit's cells' Liberty
  functions, every flop brought to one kind (rising edge, reset to 0; a reset-to-1 register
  stored inverted) and started at 0, so that each design starts in its reset state, the clocks
  kept as signals (clk2fflogic), written as AIGER; yosys-abc's `dsec` proves RTL against
  synthesis and synthesis against routed. A pair is proved only where dsec says so; not
  equivalent, undecided or no verdict count in `equiv_fail`.
- Gate-level cases: benches/logic_gates.tcl on this run's routed netlist (the logic bench's
  Icarus cases, zero delay, each log compared with the RTL's line for line).
- LVS: the kit's KLayout deck (run_lvs.py, deep mode) on 6_final.gds against the CDL of
  6_final.v (the stock flow's write_cdl, the kit's cells' CDL appended). The stock flow's
  `make lvs` fails as installed (its platform names no LVS deck, KLAYOUT_LVS_FILE); the kit's
  own deck serves: on the run below the netlists match (strict port mode, 0 warnings, 0
  errors, 524 s on one thread).

## Constraints (flow/jetrelock_ctrl.sdc)

| what | constraint |
|---|---|
| `clk` | 10 ns; the falling-edge flops through the RTL's inverter are timed from it |
| `fbclk` | 3.8 ns: the fastest feedback, about 262 MHz at the fast corner (band 7, code 255) |
| uncertainty | 0.1 ns setup, 0.05 ns hold |
| derate | 5% on every cell and net delay: late x1.05, early x0.95 |
| `tdc_q*`, `bb_up`, `bb_dn` | input delay 4.1 ns max: after a wake whose release has moved to the falling edge, the first feedback edge comes up to 2.5 ns after the reference edge, and the TDC resolves 1.56 ns after the later edge at slow (the start-up sequencer's header); 1.0 ns min (the synthesis check's); through the decoder to the falling-edge sampling flops |
| `reg_*` inputs | 2.0 ns max, 0 min, to the rising edge |
| `standby`, `rst_n` | asynchronous: max delay of one reference period to their first flops, no hold or removal check |
| Gray count, fbclk to clk | from the Gray flops' clock pins to the first synchroniser flops' D pins (20 paths, found from the D pins: synthesis merges the top Gray bit with the top binary bit): max delay of one feedback period (3.8 ns), clock latency ignored; no hold check from fbclk to clk |
| outputs | 20 fF each; within 8 ns of the edge (output delay 2 ns), the DAC lines and analog controls (`band`, `fine_t`, `fine_l`, `en_dco`, `nsel`) within 3 ns (output delay 7 ns); `en_div` leaves at either edge |

A port that matches nothing, or a Gray bus that is not 20 flops with a flop driving each, stops
the flow.

## The bench

`tclsh benches/flow.tcl ?-cores N?` (signoff bench `flow`, no corners: the flow times its own
corners in one run; four threads) empties build/flow, runs flow/run.tcl, and prints from the
reports (measure/flow.py, whose header lists every figure): `setup_slack_ns` and
`hold_slack_ns` (the worst over slow at maximal and fast at minimal interconnect, and the stock
extraction at both, with the derate), `drc_violations` (the detailed router's final report
plus the kit's deck, density items as above), `antenna_violations` (the router's check plus the
kit's antenna deck), `equiv_fail`, `gate_cases` and `gate_failures`, `lvs_mismatch`, the
electrical, pulse-width and unconstrained counts, the Gray crossing's `gray_paths` and
`gray_slack_ns`, `area_um2` and `cells` (fillers excluded), `power_slow_mw` and
`power_fast_mw` (report_power at the tool's default activity), the latest arrival at the DAC
lines, each step's time and `wall_s`. A missing report or a line it can't read fails the bench.
The rows setup_slack, hold_slack, route_drc and antenna judge the first four.

## Runs

One run on two threads, 2026-12-21, rtl/ of this branch at 36b645f, flow/ as in this note
(routed layout, RCX parasitics, 5% derate), in pieces on one database: `tclsh flow/run.tcl
-cores 2` for the stock flow (its next step stopped on an earlier rc_extract.tcl), then `-from
rc` (interconnect corners and timing reports), flow/equiv.tcl by hand, `-from gates`
(gate-level cases, then DRC beside LVS; run.tcl then took the DRC's exit on its density items
for a failure, which it now reads as a verdict), and the two timing reports once more by hand after
their last change (the same figures); then `python3 -m measure.flow build/flow`:

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack, sign-off interconnect (slow at maximal, fast at minimal) | +0.258 ns (tdc_q[4] through the decoder to its falling-edge sampling flop) | +0.627 ns |
| worst setup slack, the flow's nominal extraction | +0.267 ns | +0.640 ns |
| worst hold slack, sign-off interconnect | +0.309 ns | +0.100 ns |
| worst hold slack, nominal extraction | +0.307 ns | +0.099 ns (u_fcnt.s2[0] to u_fcnt.count[0]) |
| latest DAC line after the clk edge at the port, sign-off interconnect | 2.011 ns | 0.835 ns |
| Gray crossing, worst slack against 3.8 ns (20 paths, no other crossing) | +3.242 ns | +3.575 ns |
| power, the tool's default activity | 17.5 mW | 26.8 mW |

The rows' figures: setup_slack_ns +0.258 (slow, maximal interconnect), hold_slack_ns +0.099
(fast, nominal extraction; the stock final metrics agree: +0.267 and +0.099 ns).

| figure | value |
|---|---|
| detailed-route violations | 0 (passes: 2,486, 702, 638, 12, then 0) |
| max slew, max capacitance, max fanout, min pulse width violations; unconstrained endpoints | 0, 0, 0, 0; 0 (both corners, sign-off interconnect); 81 drivers without parasitics (report_parasitic_annotation) |
| the kit's KLayout deck | main rules (590 categories): 0; antenna deck: 0; density: 8 minimum-density items below their minimum, dropped (see above); extra rules (sg13g2_maximal, 272 outputs): 0; 908 rules in the merged report, and no item but the 8 density items |
| antenna violations | 0 nets, 0 pins after routing; 0 items of the kit's antenna deck |
| LVS (the kit's deck, deep mode) | the netlists match, 524 s |
| equivalence | synthesis against routed netlist: proved (dsec, 0.5 s); RTL against synthesis: undecided (dsec, 502 s; its reduced miter, 1,291 latches, not proved by pdr either in the time this run gave it; dsec with induction depth 8, by hand: undecided, 725 s), so equiv_fail = 1 |
| gate-level cases on the routed netlist | 13 cases, 0 failures, 91 s |
| cells, area | 11,734 cells, 138,361 um2 (704 flops; fillers excluded), 37 % of the core |
| synthesis | 131,076 um2 (ABC's area script, slow Liberty) |
| wall time on two threads | flow 764 s (detailed routing 499 s, global routing 74 s, the floorplan with its resynthesis 38 s), interconnect corners 5 s, timing reports 14 s, equivalence 533 s, gate-level cases 91 s, the kit's DRC decks one after another on one thread 2,025 s (main 423 s, antenna 185 s, density 52 s, extra rules 1,364 s) beside LVS 524 s; 57 minutes in all |

Before the resynthesis, the same flow missed setup by 0.492 ns at slow (the design-failure
note "flow: the detector's decoder too deep for its window after area mapping"). The first run
(45% core, ABC's speed script, no padding) is the design-failure note "flow: the logic's
detailed routing did not converge in time". Not run: the bench through signoff (`signoff sim
... flow`), and the bench on four threads in one go. On four threads the DRC's parts run side by
side (`--mp=3`), but its extra rules alone take 23 minutes on one thread: with the equivalence
check (9 minutes, most of it the undecided RTL pair) before it, the bench is estimated at about
45 minutes on four threads, over the half hour it was meant to keep (running the equivalence
and the gate-level cases beside the DRC would bring it to about 35).
