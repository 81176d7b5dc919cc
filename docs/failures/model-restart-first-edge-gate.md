# model: the first feedback edge after a restart came on the next reference edge

**Seen.** With the model's BB-PFD made as the circuit is (two flops on the reference and the
feedback edges, their delayed reset, the clear on en_div: model/loop_body.cir) and its clear
left out (`bb_clear=0`, the detector as drawn before it had one), the model's cold start at tt
on model/design_tt.par first came out 6.63 us against 6.59 us with the clear: the stale
reference flop hardly showed. Its trace (the deck run again with up, dn, fb, ref and en_div
written) put the first fb edge after each restart 9.81 ns after en_div rose, on the reference
edge, where the restart puts it 8.10 ns after (twake at tt): 1.7 ns early.

**Cause.** The deck's divider output was gated by a flop clocked on the reference edge: fb
passed from the first reference edge after en_div rose, so that it made no edge of its own when
en_div rose. But the divider's waveform is already high at that reference edge wherever the
first edge comes before it (twake plus the logic's clock to Q under a period: every corner's
restart at the rising edge), so the gate made the first rising edge on the reference edge
itself. The folded detector read its offset from x and so took the sign right; a detector that
pairs edges saw a first fb edge coincident with the reference edge, so the stale state rights
itself after one decision where the circuit keeps it for every decision.

**Fix.** The gate opens at the first moment after en_div rose at which the divider's waveform
is low (an AND of en_div and the waveform's low level clocks it, en_div low clears it), so the
first fb edge is the waveform's next rising edge, twake after en_div, before the reference edge
where it belongs. With the clear in, the model's figures did not move (cold start 6.592 us and
relock 0.183 us at tt on model/design_tt.par, the same as the folded detector's with the old
gate, run_model.tcl by hand). With the clear left out the cold start took 11.15 us, and after
the learning restart every decision read up for a first fb edge 1.7 ns early (-84 TDC steps),
as the circuit's states bench showed (the design-failure note "bbpfd: after standby, a stale
reference edge pairs every later comparison one period off").

The same gate in the step scenario (the loop bench's comparison: no restart, twake = 0, the
dividers running from the start and x held at the preset offset until the first reference edge)
gave the same first fb edge (3.092 ns) and the same decisions and codes over the first cycles,
but its run at the defaults came out at 12 cycles to lock and 0.235 steps held, against 11 and
0.535 before; the same deck with other vectors saved came out as before, so that run turns on
the deck's make-up, not on the gate. The step scenario keeps the gate of the first reference
edge (an `.if` on twake in model/loop_body.cir), and its run is as before (11 cycles, 0.535
steps); the restart gate serves every scenario that restarts the dividers. On the model bench's
block figures of this change the cold start, relock, spur and bandwidth runs came out the same
with the `.if` as without it (tt and fast, by hand).

**Run.** `tclsh model/run_model.tcl -par model/design_tt.par -scenario coldstart` (and
`-scenario relock`), with `bb_clear=0` and `bb_clear=1`, on this change and on the commit
before it, 2026-12-21, model (the decks run again by hand with the detector's nets written
for the trace); the step scenario at the defaults, with each gate, by hand the same day.
