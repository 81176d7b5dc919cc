# model: relock from standby at the slow corner

**Seen.** The model bench's relock (wake from standby to lock after the corner's 10 C change
while asleep) misses the specification's 0.5 us at the slow corner. Runs of
`model/run_model.tcl -scenario relock` with the block figures that benches/blocks.tcl measured
at each corner (schematic blocks, model loop):

| attempt | what | tt | slow | fast |
|---|---|---|---|---|
| 1 | the acquisition gear alone from the dividers' restart (restart offsets of 0.7, 1, 2, -3 ns at tt's other figures) | 0.43, 0.51, 0.73, not locked | | |
| 2 | the restart's offset learned after the cold start's lock and taken out before the first compare (COMP), the release edge chosen so that the offset is within a quarter period | 0.363 | 0.543 | 0.153 |
| 3a | attempt 2 with the integral path's weight at saturation raised (SAT_I 24, 32 half steps, against 16) | 0.43, 0.41 | 0.52, 0.52 | |
| 3b | attempt 2 with other acquisition gains: alpha 0.375, beta 0.049 | 0.293 | 0.413 | 0.263 |
| 3c | attempt 2 with alpha 0.27, beta 0.05 / alpha 0.28, beta 0.045 | 0.413 / 0.393 | 0.603 / 0.613 | 0.213 / 0.243 |

The model bench itself (`signoff sim signoff/jetrelock.toml model`, 2026-12-19, attempt 2's
design, the DAC's settling taken as its measured time constant plus its delay: 0.67 / 0.87 /
0.56 ns) gave 0.383 / 0.603 / 0.153 us at tt / slow / fast.

Attempt 3b meets the row at all three corners, but the large-signal sweep of the logic's
integer model (`measure.loopsim`, DCO-gain errors 0.7 to 1.4 and initial errors +-100, +-50,
0 ps) finds limit cycles that never lock at DCO-gain errors of 1.2 and 1.4 at every corner's
gain and step, where alpha 0.30, beta 0.040 lock within 23 cycles over the whole sweep. The trim
leaves gain errors of up to about 15 % at the slow corner (one count of eight), so 3b was not
taken: the design stays at attempt 2 with alpha 0.30, beta 0.040, and the row stays pending
with its best figure, 0.543 us at slow.

**Cause.** The slow corner's DCO runs 1.2 % (24 MHz, 35 LSB) faster after the row's -10 C
(from 125 C; tt: -0.87 % for +10 C, fast -0.46 %). That is a phase drift of about 120 ps, 5.5 TDC
steps, a reference cycle, against the TDC's range of +-3.5 steps: from the first compare on the
detector is saturated and the loop acquires the frequency as a bang-bang loop, at the
integrator's slew under saturation (Ki x 8 steps, about 1.1 LSB a cycle after trim), with its
overshoot. The restart's own offset (about 2 ns at tt, 5 ns at slow from the falling edge) is
taken out by attempt 2; what is left is the frequency.

**Fix (not made).** The DCO's temperature coefficient: the ring's frequency falls about
870 to 1200 ppm/C, and the DAC's reference current is the bandgap's, with no temperature term
of its own. A reference current with a positive coefficient, or loads whose coefficient cancels
the ring's, would cut the drift; it belongs with the ring's redesign for its extraction.

**Fixed with the ring's redesign.** With both tail mirrors of one kind (npn13G2v with the same
degeneration; circuits/dco.spice) the share that sets the frequency no longer follows the
temperature through two different mirrors, and the DCO's drift for the row's 10 C fell to
-0.023 % at tt (+10 C) and +0.838 % at slow (-10 C), from -0.867 % and +1.203 %; with the larger
gain of the new ring that is about 13 LSB at slow instead of 35. The model bench by hand
(`signoff sim signoff/jetrelock.toml model --corner C`, 2026-12-19, the redesigned schematic
before the block was drawn): relock 0.173 us at tt and 0.283 us at slow, the design of attempt 2
unchanged. The rows on the drawn block's extraction are in the datasheet.
