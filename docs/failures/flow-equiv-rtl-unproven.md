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

Fix: not found. An induction strengthened with the removed registers' constant values (found by
simulation, as dsec does, or given from the synthesis's log), or a proof of the RTL against the
synthesis before its flop optimisations, would close it. Until then the pair is a failing item
of the bench (equiv_fail = 1, equiv_rtl_synth_unproven printed) and stands on the pending list.
The gate-level cases on the routed netlist (their outputs' trace compared with the RTL's, cycle
by cycle) are the check of the RTL against the netlist meanwhile, over the cases they drive.
