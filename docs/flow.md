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
| flow/equiv.tcl | formal equivalence of RTL, synthesised and routed netlists (Yosys: signals paired by name, equiv_make, proved by induction, equiv_induct) |
| flow/equiv_designs.tcl | sourced by both equivalence scripts: the kit's cells by their Liberty functions, the clock gate's model, each design's flattening and clean-up, the RTL as the synthesis reads it |
| flow/equiv_step.tcl | by hand, not run by the flow: the RTL against the synthesis with every register paired (claims for the removed and merged ones), the base from reset proved by SAT, the step as one miter for yosys-abc; no verdict on the step yet |
| flow/run.tcl | `tclsh flow/run.tcl ?-work DIR? ?-keep? ?-cores N? ?-from STEP? ?-only STEP[,STEP]?`: the flow, then every check side by side, into build/flow |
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
  setup by 0.492 ns at slow (flow/run.tcl on two threads, 2026-12-21, the RTL before that day's
  logic changes); at the floorplan the step took the worst slack from -1.170 to -0.192 ns then,
  and from -1.235 to -0.371 ns in the run below. OpenROAD's plain `resynth` made it worse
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
  x1.155, resistance x1.170 at the maximal corner, x0.901, x0.852, x0.830 at the minimal (the
  totals of the run below in "Runs"). That set is not used as it stands: its nominal gives 2.6
  times the flow's capacitance on the layout of the RTL before 2026-12-21's logic changes
  (139.8 against 54.5 pF over 11,637 nets), its corners +11 % and -12 %
  from it (155.7 and 122.6 pF), and with its maximal rules the slow corner missed setup by
  4.911 ns on a layout that the flow's own rules time at -0.492 ns (the design-failure note
  "flow: the kit's magic RC rules as they stand").
- Electrical and other checks, in the sign-off session (both corners): report_check_types for
  max slew, max capacitance, max fanout and min pulse width (violators), check_setup's
  unconstrained endpoints, report_parasitic_annotation; each in its own section of the report,
  and a missing section fails the bench. The Gray crossing's paths are counted (20) and no other
  path may cross from fbclk's domain into clk's.
- DRC: the kit's KLayout deck (run_drc.py, flat mode: the runner's other mode, deep, runs the same
  rules slower on this flat routed block) in two runs side by side, in place of the
  platform's minimal deck (`make drc`, sg13g2_minimal.lydrc, 77 rules): drc/ its main rules
  (`--disable_extra_rules`), then its antenna (`--antenna`) and density decks; drc_max/ its
  extra rules (the sg13g2_maximal deck; run_drc.py runs the forbidden-layer and pin tables with
  it, which drc/ runs too: a rule in both reports must have the same items in each and counts
  once). Each run's merged report and each deck's own log must be there (the kit's runner
  merges each deck's report into its folder's merged report and removes it; the extra rules'
  log must say the deck ended). The GDS's pins are
  on the kit's pin datatype (2) with their labels (25): nothing is copied. Its items count as
  the router's do (drc_violations; the antenna rules' items into antenna_violations), rule by
  rule (klayout_drc_rule_RULE), except the items of the kit's minimum-density rules (AFil.g,
  AFil.g2, GFil.g, M1.j to M5.j, M1Fil.h to M5Fil.h, TM1.c, TM2.c) whose own measured density is
  below the rule's minimum, which are dropped and counted apart (density_items_dropped; each
  such rule's measured density and minimum printed, density_RULE_percent and
  density_RULE_min_percent). A density item of any other rule (a maximum passed), or one whose
  measure can't be read, is counted.
- Fill: the block is not filled (no Activ, GatPoly or metal fill). The chip's fill must cover
  the macro: Activ, GatPoly and Metal1 to TopMetal2 to the kit's minimum densities, globally and
  in every 800 um window that holds the macro. On the run below the kit's density deck finds
  the block's own densities below the minimum in 8 rules (dropped, density_items_dropped = 8;
  the figures in "Runs"); no layer over a maximum, GatPoly not flagged; the die (645 um) is
  smaller than one 800 um window.
- Equivalence (flow/equiv.tcl): the RTL (slang, SYNTHESIS defined, the hierarchy kept until
  the flattening, as the flow's synthesis reads it), the flow's synthesis (1_2_yosys.v) and the
  routed netlist (6_final.v), each flattened on the kit's cells' Liberty functions (the clock
  gate, which has none, by a model: a latch open while CLK is low, ANDed with CLK), multi-bit
  wires split into bits, the clocks kept as signals (clk2fflogic). Each netlist gets a wire of
  each flop's register name where it has none (a register that resets to 1 is stored inverted
  in a reset-to-0 kit flop: its Q inverted). Yosys's equiv_make pairs the two designs' signals
  by name, and equiv_induct proves the pairs by induction over 2 steps (a count, `-seq 2`);
  the induction's base is the reset, which holds every flop with a reset at its reset value in
  both designs. A pair of designs is proved only where every paired signal is proven; the
  report gives each pair's paired and unproven signals (equiv_PAIR_matched,
  equiv_PAIR_unproven), and a pair not proved counts in `equiv_fail`. The RTL against the
  synthesis is not proved (the design-failure note "flow: the RTL's equivalence with the
  synthesis, not proved"): it stays a failing item, pending. Two gaps of this check are known
  there: a register that resets to 1 gets its wire, but the clean-up drops it (an inversion
  that drives nothing), so those 44 registers are not paired; and the induction's base (the
  reset) is argued, not proved. flow/equiv_step.tcl (by hand) closes both for the RTL pair:
  all 830 of the RTL's flops and latches paired (55 shown constant and the rest named or
  equal to a named register, by claims that are proved like any pair), 1,187 pairs, and the
  base proved by Yosys's sat from any state of both designs with rst_n low and clk toggled
  over 8 steps (25 to 37 s). Its step, through the sequencer's three multipliers, gave no
  verdict in any form tried (Yosys's induction, yosys-abc's iprove on the one-step miter,
  dprove on the output miter; runs of 2026-12-21 on one core, in the note).
- Gate-level cases: benches/logic_gates.tcl on this run's routed netlist (the logic bench's
  Icarus cases, zero delay; the cases built without the calibration at reset on the flow's
  synthesis at their parameters), each log compared with the RTL's line for line, the outputs'
  trace at every edge of clk among its lines.
- LVS: the kit's KLayout deck (run_lvs.py, deep mode) on 6_final.gds against the CDL of
  6_final.v (the stock flow's write_cdl, the kit's cells' CDL appended). The stock flow's
  `make lvs` fails as installed (its platform names no LVS deck, KLAYOUT_LVS_FILE); the kit's
  own deck serves (lvs_mismatch; its figure in "Runs").
- The fb domain's release: its flops (the feedback counters' binary and Gray registers) take
  raw rst_n with no release synchroniser on fbclk; the reason it is safe, in the product's
  build, is written where the counters are instantiated (rtl/jetrelock_ctrl.sv): rst_n low
  clears en_div at once, and en_div low holds the dividers' counter, and so fb, low until the
  calibration's RING state, so the release meets a still fbclk.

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
corners in one run; four threads) empties build/flow and runs flow/run.tcl: the stock flow on
the four threads, then its checks side by side, six processes of one thread each: the timing
(extraction at the two interconnect corners, then the two timing sessions), the equivalence,
the gate-level cases, the kit's DRC main rules with its antenna and density decks, its extra
rules, and LVS. The kit's extra rules take about 15 minutes on one thread in flat mode (28 in
deep mode, and no less on two threads: the design-failure note "flow: the kit's extra DRC rules
no faster on more threads"), as long as the equivalence; these two set the checks' wall time,
and the others end before them. A check that fails to
run fails the bench (its log named); a check's verdict is read from its report. Then it prints
from the reports (measure/flow.py, whose header lists every figure): `setup_slack_ns` and
`hold_slack_ns` (the worst over slow at maximal and fast at minimal interconnect, and the stock
extraction at both, with the derate), `drc_violations` (the detailed router's final report
plus the kit's deck's two runs, rule by rule, density items as above), `antenna_violations`
(the router's check plus the kit's antenna deck), `equiv_fail` with each pair's paired and
unproven signals, `gate_cases` and `gate_failures`, `lvs_mismatch`, the electrical,
pulse-width and unconstrained counts, the Gray crossing's `gray_paths` and `gray_slack_ns`,
`area_um2` and `cells` (fillers excluded), `power_slow_mw` and `power_fast_mw` (report_power
at the tool's default activity), the latest arrival at the DAC lines, each step's time
(`STEP_wall_s`, `checks_wall_s` for the checks side by side), `threads` and `wall_s`. A missing
report or a line it can't read fails the bench. The rows setup_slack, hold_slack, route_drc and
antenna judge the first four; equiv_fail, gate_failures and lvs_mismatch are printed, with no
row of their own.

## Runs

**The CI script's run of 7295e3d** (a clean clone, 2026-12-21, the bench started 15:35 UTC in
`signoff run signoff/jetrelock.toml` beside the other benches, four threads; routed layout,
OpenRCX parasitics, 5% derate; the kit's DRC decks in flat mode): setup +0.452 ns (slow,
maximal interconnect; +0.457 nominal), hold +0.104 ns (fast, minimal and nominal alike); slow
hold +0.329, fast setup +0.709 ns; the DAC lines' latest arrival 2.403 / 0.978 ns; the Gray
crossing's 20 paths, slack +3.232 ns, no other crossing; 0 max slew, capacitance, fanout and
pulse-width violations, 0 unconstrained endpoints; 0 detailed-route violations; the kit's DRC
deck 0 items over 908 rules but the 8 minimum-density items, dropped by rule and measured
density; 0 antenna items (router and kit deck); LVS matching; equivalence: synthesis against
routed 34,848 of 34,848 signals proved, RTL against synthesis 440 of 925 (equiv_fail 1,
pending); 13 gate-level cases, 0 failures; 11,466 cells, 136,971 um2; 17.8 / 27.3 mW at the
tool's default activity. Wall times: the flow 616 s, then side by side the extra DRC rules
847 s, equivalence 603 s, the main DRC rules with antenna and density 585 s, LVS 344 s, the
gate-level cases 92 s, timing 20 s; the bench 1,463 s (24.4 minutes). The figures are those of
the run of 0d51fef below (the same routed netlist); the gate-level failure of that run is gone
with the register bench's stimulus fixed.

The bench's run of 2026-12-21 (started 12:54 UTC) at 0d51fef: `signoff sim
signoff/jetrelock.toml flow`, four threads (benches/flow.tcl's default), routed layout, RCX
parasitics, 5% derate, on a machine shared with other work (load average about 8 to 9 on 8
cores). Every step and every check ran to its end; the command then exited 1 on a check of
flow/run.tcl's own (it looked for the extra rules' own report, which the kit's runner merges
into its folder's merged report and removes; it now reads that deck's log, at 06f2b81), so
signoff printed no figure, and the figures below are `python3 -m measure.flow build/flow` on
that run's reports (the bench's reading of them, unchanged since):

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) |
|---|---|---|
| worst setup slack, sign-off interconnect (slow at maximal, fast at minimal) | +0.452 ns (tdc_q[6] through the decoder to its falling-edge sampling flop idx_s[1]) | +0.709 ns |
| worst setup slack, the flow's nominal extraction | +0.457 ns | +0.718 ns |
| worst hold slack, sign-off interconnect | +0.329 ns | +0.104 ns |
| worst hold slack, nominal extraction | +0.326 ns | +0.104 ns (u_fcnt_f.bin[1] to u_fcnt_f.gray[0]) |
| latest DAC line after the clk edge at the port, sign-off interconnect | 2.403 ns | 0.978 ns |
| Gray crossing, worst slack against 3.8 ns (20 paths, no other crossing) | +3.232 ns | +3.573 ns |
| power, the tool's default activity | 17.8 mW | 27.3 mW |

The rows' figures: setup_slack_ns +0.452 (slow, maximal interconnect), hold_slack_ns +0.104
(fast; the stock final metrics agree with the nominal extraction within 1 ps, as the bench
checks).

| figure | value |
|---|---|
| detailed-route violations | 0 (passes: 2,918, 932, 739, 7, then 0) |
| max slew, max capacitance, max fanout, min pulse width violations; unconstrained endpoints | 0, 0, 0, 0; 0 (both corners, sign-off interconnect); 87 drivers without parasitics (report_parasitic_annotation: the clock tree's dummy loads, clkload*) |
| interconnect | 53.92 pF nominal, 61.31 pF at the maximal and 46.86 pF at the minimal corner (+13.7 %, -13.1 %; 11,406 nets) |
| the kit's KLayout deck | 908 rules over its two runs' merged reports; 0 items counted (drc_violations = 0); main rules, antenna deck, extra rules (sg13g2_maximal): no item; density deck: 8 minimum-density items below their minimum, dropped (density_items_dropped = 8): Activ 26.08 % (AFil.g, 35 % min), Metal1 20.34 %, Metal2 9.28 %, Metal3 8.36 %, Metal4 1.04 %, Metal5 0.77 % (M1.j to M5.j, 35 % min), TopMetal1 8.47 % and TopMetal2 8.49 % (TM1.c, TM2.c, 25 % min); no layer over a maximum |
| antenna violations | 0 nets, 0 pins after routing; 0 items of the kit's antenna deck |
| LVS (the kit's deck, deep mode) | the netlists match (lvs_mismatch = 0), 577 s |
| equivalence (flow/equiv.tcl, induction over 2 steps) | synthesis against routed netlist: proved, 34,848 signals paired, all proven; RTL against synthesis: not proved, 925 paired, 440 proven, 485 unproven (equiv_fail = 1; the design-failure note "flow: the RTL's equivalence with the synthesis, not proved") |
| gate-level cases on the routed netlist (traces compared) | 13 cases, 1 failure: the register bench's trace differs from the RTL's (the design-failure note "flow: the register bench's output trace, the RTL against gates": its stimulus changes standby on the clock's edge); its 31 checks and the other 12 cases' logs and traces equal the RTL's |
| routed netlist | the same file, bit for bit, as the flow's run on two threads of the same day (md5 7d986ab5b4efa470abe1b78542bbb57d) |
| cells, area | 11,466 cells, 136,971 um2 (709 flops; fillers excluded) |
| synthesis | 130,315 um2 (ABC's area script, slow Liberty); the floorplan's resynthesis took the worst slack there from -1.235 to -0.371 ns |

Wall times (four threads): the flow 573 s (detailed routing 354 s, global routing 33 s, global
placement 31 s, the floorplan with its resynthesis 24 s, the final report 30 s), then the checks
side by side, 1,763 s from the first start to the last end: the kit's extra rules 1,763 s (its
runner's forbidden-layer and pin tables 73 s, then the sg13g2_maximal deck 1,679 s, one thread),
equivalence 900 s, the kit's main rules with the antenna and density decks 812 s (main 597 s,
density 53 s), LVS 578 s, the gate-level cases 155 s, the timing 36 s (extraction 8 s, the two
timing sessions 28 s). The whole bench: 39.0 minutes (signoff's wall time). The checks ran as
six one-thread processes: for the gate-level cases' first 155 s six at once on the four
threads, then four. The half hour that the bench is meant to keep is not met: the extra rules'
deck alone takes 28 minutes here (23 minutes on one thread in the flow's run before, on a less
loaded machine) and does not run faster on more threads (the design-failure note "flow: the
kit's extra DRC rules no faster on more threads"), so the bench is the flow's 9.5 minutes plus
those 29, about 9 minutes over.

Earlier runs: before the resynthesis, the same flow missed setup by 0.492 ns at slow (the
design-failure note "flow: the detector's decoder too deep for its window after area mapping").
The first run (45% core, ABC's speed script, no padding) is the design-failure note "flow: the
logic's detailed routing did not converge in time". The run on two threads of the RTL before
2026-12-21's logic changes (57 minutes, its checks one after another) is in those notes and
"flow: the kit's magic RC rules as they stand".
