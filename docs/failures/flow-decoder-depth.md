# flow: the detector's decoder too deep for its window after area mapping

Seen: with the detector inputs' bound at 4.1 ns after the reference edge (the restart's late
first edge plus the TDC's resolve at slow; flow/jetrelock_ctrl.sdc), the routed logic missed
setup by 0.492 ns at the slow corner (flow/run.tcl on two threads, 2026-12-21, nominal
extraction; the stock final metrics agree), from tdc_q[0] through the decoder (jetrelock_perr)
to the falling-edge sampling flop idx_s[1]: 14 levels, about 2.2 ns of logic at slow. The flow's
repair after global routing stopped at -0.546 ns after 8 buffers and 15 resizes ("Unable to
repair all setup violations").

Cause: synthesis maps with ABC's area script against the whole 10 ns period, so it sees no
reason to make the decoder shallow; it has under a nanosecond between the inputs' latest edge
and the 5 ns sample, and sizing and buffering can't take away logic depth.

Fix: after the floorplan's own repair, OpenROAD's timing-driven resynthesis of the cones that
miss setup at slow (flow/resynth.tcl: resynth_annealing, seed 1, 50 iterations; 31 s). At the
floorplan (no wires) it took the worst slack from -1.170 to -0.192 ns; OpenROAD's plain `resynth
-corner slow` was tried first and made it worse (-1.431 ns), and was withdrawn. Runs:
flow/run.tcl on two threads, 2026-12-21, on the RTL before that day's logic changes: +0.267 ns
at slow on the flow's extraction, +0.258 ns at the maximal interconnect; the bench's run on the
day's RTL ("jetrelock: the logic's OpenROAD flow", section "Runs"): at the floorplan the step
took the worst slack from -1.235 to -0.371 ns, and the routed logic times at +0.457 ns at slow
on the flow's extraction and +0.452 ns at the maximal interconnect, the decoder's path (tdc_q[6]
to idx_s[1]) still the worst. The equivalence of the synthesised and routed netlists
(flow/equiv.tcl) covers the resynthesised logic. Registering the raw levels on the falling edge
and decoding in the following half period, in the RTL, would give the decoder 5 ns instead of
under one.

The synthesis check while designing (model/synth_logic.tcl, in `make build`) still times the
detector's inputs at 2 ns, their bound in lock: with 4.1 ns there, its ABC-mapped netlist misses
setup at slow by 1.149 ns (by hand, 2026-12-21), so that check does not cover the restart's late
edge; only the flow's netlist, the one signed off, is timed at 4.1 ns. Moving the decoder after a
falling-edge register of the raw levels (above) would let both meet the same bound.
