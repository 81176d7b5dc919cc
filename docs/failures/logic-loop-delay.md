# logic: loop delay and acquisition

Seen: with the straightforward pipeline (detector sampled on the falling edge, the whole
filter to the code registers on the next falling edge: 1.5 cycles of loop delay, 1.53 with the
model's analog tail), a sweep of the gear-shift PI loop in measure/loopsim (acquisition alpha
0.2 to 0.5, beta 0.02 to 0.08, SAT_STEPS 4 to 15, TRK_N 4 to 24, saturation-boosted integral
too; DCO gain 0.7 to 1.4 of the design; +-100, +-50, 0 ps; 15 ps steps) found at best 23 cycles
to lock from 0.3% fast, and no pair that locked from 0.5% within 45 cycles. The same sweep at
1.03 cycles gave 14 (0.3%) and 29 to 32 (0.5%); at 0.53 cycles (the first cut, whose timing
failed) 11.

Cause: 0.3% at 2 GHz is a drift of 2 TDC steps a cycle against a TDC range of +-3.5 steps;
the pull-in runs mostly in the saturated (bang-bang) region, where the extra half cycle of
delay turns the proportional drive into ringing at the high DCO gain and the integral drive
is too weak at the low one.

Fix: the filter computes its eight possible next states ahead of the sample and only selects
among them in the half cycle after it (the design-failure note "logic: the filter's path from
the detector pins to the code registers"): one cycle of delay. Gains redesigned for it:
acquisition alpha 0.30, beta 0.040, tracking alpha 0.12, beta 0.0020, SAT_STEPS 8, TRK_N 16.

Run: python3 -m measure.loopsim sweep (design point 1.5 MHz/LSB, 15 ps, N = 20): worst 14
cycles, hold 0.77 steps from 0.3%; 32 cycles from 0.5%. The behavioural model run (default
parameters): lock in 11 cycles, hold 0.39 steps.
