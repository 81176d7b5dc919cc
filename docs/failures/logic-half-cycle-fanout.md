# logic: the half-cycle path failed in a plain synthesis

**Seen.** The project's timing check (model/synth_logic.tcl: ABC mapped for delay with
buffering, OpenSTA at the slow Liberty, 5% derate) gave +0.626 ns on the half-cycle path from
the detector's sampling flops to the code registers. A plain Yosys synthesis of the same RTL
(`synth -flatten`, `abc -liberty` with no delay target and no buffering) timed by OpenSTA with
an ideal 10 ns clock and the inputs 2 ns after the reference edge gave -3.088 ns on that path
(run by hand, 2026-12-19).

**Cause.** Between the falling-edge sampling flops and the rising-edge code registers sat the
ones count of the TDC code (an XOR tree), the saturation choice and the 8-way selection of the
loop filter's next state: about 70 state bits, so each select line drove over 100 gate inputs.
Unbuffered, one NOR2 on that fan-out took 3.06 ns and the next gate 1.69 ns; the decode added
1.9 ns. The path lived on the synthesis's buffering.

**Fix.** The decoder (jetrelock_perr) now works on the detector's levels as they arrive, ahead
of the sampling flops: the levels are valid about 1 ns after the later compared edge and the
falling edge samples them 5 ns after it, so the decode has about 3 ns. The sampling flops hold
the decoded outcome, one-hot (8 flops) and as perr2 for the lock detector (6), and the filter
selects its next state by an AND-OR of the one-hot lines. Same sample instant, same outcome:
the loop's function and latency are unchanged (the logic bench's nine cases, 0 failures; the
model's step scenario, lock 10 cycles and hold 0.190 steps as before; the model bench's
figures at tt, slow and fast the same as before in the CI script's run of b26e37d).

**Run.** model/synth_logic.tcl: setup 1.710 ns at slow (half-cycle 2.616, the new input path
1.724, full-cycle 1.710), hold 0.118 ns at fast, 8963 cells, 666 flops. The plain synthesis
above: +0.879 ns (the input path at 2 ns), half-cycle +2.271 ns. The detector outputs now load
the decoder's first gates (2.6 to 16.2 fF a net in the typical Liberty), which the loop bench
carries as 16 fF on each.
