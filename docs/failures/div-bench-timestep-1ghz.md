# dividers bench: timestep too small at 1.0 GHz

**Seen.** With the sweep started at 1.0 GHz (the DCO's lowest frequency at the slow corner) and
the source at the DCO's weakest swing, the slow corner's 1.0 GHz run stopped twice, and signoff
voided the corner each time; the other six runs, and all seven at tt and fast, ran through:
- step cap 1/25 of an input period (40 ps there): at 38.578 ns, "Timestep too small ... trouble
  with xd1.xqtm" (the first divider's master tail), 0.58 of an input period into a cycle;
- step cap 20 ps: at exactly 133 ns, timestep 2.5e-23 s, trouble with xd2.xqhs2's collector;
  with the recovery clock made a sine, again at exactly 116 ns (t56, the select change).

**Cause.** Two. (1) The 40 ps step, twice the 20 ps of the 2.0 GHz point, is as long as the
latch's edge: the switched-HBT stall of the design-failure note "dividers bench: timestep too
small while the first divider switches". (2) 133 ns is a rising edge of the recovery clock's
pulse source and 116 ns a corner of the select line's PWL: breakpoints. After a breakpoint
ngspice steps 0.1, 0.2, 0.4 and 0.8 of the cap, then the cap, so the next breakpoint lies on its
grid whenever the two are (n + 1/2) caps apart, which the bench's 50 ps ramps and its periods
(1.95 ns, 69.95 ns at 20 ps) are. Adding the steps one by one then left the time a rounding
remainder (more than ngspice's 1e-11 of the maximum step) short of the breakpoint, and the step
of that remainder did not converge: the failure of the note "dividers bench: last step of a run
shrinks to a rounding remainder", at a source's corner instead of the stop time. The pulse
source of the recovery clock put about 200 breakpoints into each run.

**Fix.** The step is capped at 1/25 of an input period and at 20 ps, the step of the 2.0 GHz
point, which has run at every corner. The recovery clock is a sine from 0 to vdd into its kit
buffer (the buffer's output has the real edges), and the reset release and select steps are
smooth tanh steps (40 ps from 10 to 90 %) of behavioural sources, each into its kit buffer as
before: no source of the bench has a breakpoint, and the run ends half a step after its last
period as before. The 1.0 and 1.6 GHz runs take 2 and 1.25 times the time points they took with
the 1/25 cap alone.

**Run.** `signoff sim signoff/jetrelock.toml dividers --corner slow` with each change in turn
(schematic): the 1.0 GHz run stopped as above with the first two, and all seven runs finished
with the third, at tt, slow and fast.
