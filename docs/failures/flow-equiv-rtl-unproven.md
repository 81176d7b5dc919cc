# flow: the RTL's equivalence with the synthesis, not proved

Seen: the formal equivalence of the RTL and the flow's synthesised netlist does not finish with
a proof. First with yosys-abc's `dsec` on the two designs as whole sequential AIGs (every flop
started at 0, the clocks as signals): undecided after 502 s, and undecided with induction depth
8 after 725 s (flow/run.tcl on two threads, 2026-12-21, on the RTL before that day's logic
changes); the same script then could not read the day's RTL at all, since the clock gate
(sg13g2_lgcp_1) has no function in the kit's Liberty. Then with Yosys's structural method on the
day's RTL (flow/equiv.tcl: equiv_make pairs the signals by name, equiv_induct proves the pairs
by induction over 2 steps; the clock gate by a model): 925 signals paired, 440 proven, 485
unproven, after Yosys's generic clean-up of both sides (`opt` before the proof) the same counts,
and with the coarse passes of Yosys's synthesis script added (wreduce, peepopt, `opt -full`) 452
proven and 473 unproven (by hand, not taken: it closes nothing); the synthesised against the
routed netlist, by the same method, is proved (34,848 pairs, all proven). Runs: flow/equiv.tcl
by hand, 2026-12-21, on the database of `tclsh flow/run.tcl -cores 2` of that day; the same
counts in the bench's run ("jetrelock: the logic's OpenROAD flow", section "Runs").

Cause, as far as found: the induction proves a register only where every register it depends on
is paired. Two gaps were found and closed: the clock gate's missing function (modelled in
flow/equiv.tcl as a latch open while CLK is low, ANDed with CLK), and the registers that reset
to 1, which the synthesis stores inverted in a reset-to-0 kit flop and leaves with no net of the
register's name (44 flops: flow/equiv.tcl now names each flop's register, its Q inverted for
those types; 764 pairs became 925, 345 proven became 440). What stays unpaired are the RTL's
registers that the synthesis removed or merged: the divider's dividend's six low bits (always 0:
the sequencer loads it with multiples of 64, 192 times the trim's deviation or D_NOM shifted by
8), duplicate bits of the loop filter's gain tables, the Gray count's top bit (merged with the
binary count's), the lock detector's `trk` and its output counter. In the induction their RTL
copies hold any value, and the sequencer's counters, the divider, the trim's gains and the loop
filter's integrators that depend on them stay unproven (of the 485: 307 signals of the
sequencer, 96 of the loop filter, 8 of the lock detector, the register port's read-back, 8, and
63 at the top level: the codes and their ports).

A second day's work (2026-12-21, one core, the flow's synthesis alone remade by the stock
flow's Makefile target of 1_2_yosys.v through flow/config.mk, 32 s; every proof on that netlist,
the RTL pair only; no routed netlist was made, so the synthesis-against-routed pair was not run):

- flow/equiv.tcl as it stands, the RTL pair alone: 925 paired, 440 proven, 485 unproven, 224 s
  (equiv_induct 206 s). The same counts as the bench's.
- The reset-to-1 registers' wires (above) never reach the proof: each is an inversion of its
  flop's Q that drives nothing, and the first clean-up (opt_clean) drops it, so those 44
  registers stay unpaired (the rise from 764 to 925 pairs came from the reset-to-0 ones). Kept
  (keep attribute), 969 pairs; equiv_induct then gave no verdict after 18 CPU-minutes (stopped
  by hand).
- Claims for the removed and merged registers: Yosys's generic synthesis of the RTL (synth
  -nofsm with its ABC mapping, opt_dff -sat, opt -full; names kept) finds every one of the
  RTL's registers that the netlist does not name to be a constant (55: the dividend's six low
  bits, the lock detector's out_cnt[1], the constant table bits) or equal to a named one (the
  Gray count's top bits, trk, the duplicate table bits); each claim added to the netlist as a
  wire of the register's name (a constant or the other register's net), to be proved like
  any pair: 55 constants and 163 equalities. By a count of names on the two flattened
  designs, every one of the RTL's 830 flops and latches then has a partner (the clock gate's
  latch under its own name); equiv_make pairs 1187 signals. With equiv_induct (2 steps): no
  verdict after 14 CPU-minutes (stopped); with equiv_simple (2 steps) before it: 114 of the
  first 115 pairs tried failed (stopped; likely because under clk2fflogic a flop's sampled
  state is no pair, so a cone does not close at the registers).
- The cause, as far as found (no run has cut them out to show it): the logic's three multipliers (the sequencer's n_acc x int_q4, |A| x D
  and K x R, 9 x 12, 16 x 10 and 12 x 16 bits) lie in the cones of the pairs that the claims
  close (the gains, the trim, the learned offset). Once their inputs are paired, the induction
  has to prove the RTL's multiplier equal to the synthesis's by plain SAT, which does not end
  in those times; the runs before the claims failed these pairs quickly instead.
- The step as one miter for ABC (every pair's cut point shared, the reset-to-1 kit flops
  written as the same function on the register itself so that the register is the state, the
  trigger at a step after seq steps without one; unrolled from any state, yosys-abc iprove):
  2 steps, 110,730 AND nodes, no verdict after 13.5 CPU-minutes; 1 step, 62,830 nodes, none
  after 6 CPU-minutes; 1 step with the RTL's arithmetic first brought to the synthesis's form
  (wreduce, peepopt, alumacc on the RTL side), 61,687 nodes, none after 13.7 CPU-minutes
  (all stopped by hand).
- yosys-abc dprove on the designs' output miter (the clocks as signals, both designs from any
  state, rst_n held low and clk toggled for the first 8 steps): no failing output in 16 frames
  (0.6 s), then no verdict after 11 CPU-minutes (stopped).
- Yosys's fraig through its abc pass on the merged designs, with opt_merge between: 3 of 907
  $equiv cells (those left after its clean-up) proven (43 s): the two designs' sampled states under clk2fflogic do not correspond
  one to one (a reset-to-1 flop, an asynchronous load against a reset), so they never merge.
- The base, now a proof and no longer an argument: from any state of both designs, rst_n low
  and clk toggled over 8 steps (four rising edges), Yosys's sat proves all 1187 pairs equal
  over the last two steps (37 s; over the last one, with the arithmetic passes below, 25 s).
  That half of the proof holds.

These steps are kept as a script run by hand, flow/equiv_step.tcl (the claims, the rewritten
flops, the base and the one-step miter for ABC); the flow does not run it.

Fix: not found. The pairing is complete with the claims and the base is proved; what is left is
the step through the three multipliers. Next to try: the step with the multipliers' products cut
as pairs of their own (a named product in both designs, proved apart by ABC's combinational
check against the same carry-save form), or the RTL's arithmetic mapped with the synthesis's
own techmap before the comparison (trusting those passes). Until then the pair is a failing item
of the bench (equiv_fail = 1, equiv_rtl_synth_unproven printed) and stands on the pending list.
The gate-level cases on the routed netlist (their outputs' trace compared with the RTL's, cycle
by cycle) are the check of the RTL against the netlist meanwhile, over the cases they drive.
