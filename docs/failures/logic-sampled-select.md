# logic: a sampled one-hot select

**Seen.** The filter's select `sel` was one-hot over eight flops, each sampling its own decode of
the detector's changing levels at the falling edge. A sample taken while the decode changes can
leave two lines high or none: two candidate next states ORed into the code registers, or all of
them masked, which writes 0 to the integrator and the code.

**Cause.** One-hot lines decoded before the flops are not one signal: each flop resolves on its
own.

**Fix.** The flops hold the decoder's 3-bit index (three flops for fourteen); the one-hot select
and perr2 are decoded after them (one gate on the half-cycle path). Whatever bits the flops
take, exactly one line is high. An index in Gray code (so that a sample between neighbouring
outcomes gives one of the two) cost 0.39 ns on the input path (0.565 ns of slack against 0.951)
and was not taken: the restart's timing puts every compared edge's levels in place before the
sample (the design-failure note "logic: the restart's first edge after the sample").

**Run.** model/synth_logic.tcl -plain and the default mapping (2026-12-20), the detector's
levels 2 ns after the reference edge: worst setup +0.951 ns at slow in both (the input path;
+0.695 before), half-cycle paths +1.620 (plain) and +2.291 ns; the unit bench's 45 checks pass.
