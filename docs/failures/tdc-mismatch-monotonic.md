# tdc: code not monotonic under mismatch with the sense-amplifier flops

**Seen.** `signoff sim signoff/jetrelock.toml tdc --corner tt --samples 10`, with the StrongARM
flops (schematic; slow cells' rppd 5 um, entry rppd 22 um, latch input pair 1.0 um and
cross-coupled pairs 0.5 um): the mean step held in every sample (12.71 to 18.02 ps) but the
code was a clean monotonic thermometer in 4 of 10 samples (2, 5, 7, 10). Samples 1, 6, 8 and 9
show a bubble (a cell firing before its lower neighbour, e.g. 0100000 at -54 ps in sample 8);
in samples 3 and 4 two transitions fall within one 4 ps grid step, so one count never appears.
Single steps ranged from 0 to 40 ps against 11.8 to 16.2 ps without mismatch. hyst_ps stayed at
most 0.04 ps.

**Cause.** Each transition moves by about 5 ps rms on its own (a step between a long and a
short one, 24 / 4 ps, is one displaced transition): with a mean step of 14.7 ps a step below
the 4 ps grid or below zero was a common event. In a hand deck of sample 2's seed, doubling the
latch's input pair (2 um) and cross-coupled pairs (1 um) moved that sample's worst steps from
4 / 24 to 8 / 20 ps, so the latch's own offset is a large part; quadrupling them compressed the
mean step to 11 to 12 ps (heavier kickback on the shared reference and slower data edges) and
left sample 4's two coincident transitions, so the data buffer and the line cells also count.

**Fix.** Two changes, no added device (241 transistors as before):
- a larger step: slow cells' rppd 5 -> 6.5 um (tt 14.7 -> 20.1 ps, slow 22.0 ps, fast 18.1 ps),
  with the fb entry rppd 22 -> 26 um to keep the 3 -> 4 transition near zero (+1.9 / -2.0 /
  +6.1 ps at tt / slow / fast);
- the latch's input pair 1.0 -> 2.0 um and cross-coupled pairs 0.5 -> 1.0 um; the clock pins
  (tail 1.0 um, precharge 0.3 um) keep their size, so the fast taps' load and the step do not
  move (20.04 against 20.06 ps in the reduced sweep at tt).
After it all 10 samples are monotonic on both sweeps, mean steps 18.05 to 22.11 ps. The margin
is thin: in samples 1, 4 and 9 the narrowest step is one grid step (4.05, 4.19, 4.13 ps), and
each transition's position still spreads by 7 to 12 ps rms across the samples. Not tried, for
more margin: a larger first stage in the data buffer, a larger reference capacitor.

**Run.** Before: the 10-sample signoff run above (tt, 12.7 min at four runs at a time); hand
decks in build/tdcfix (m2_big, m2_b4, m2_b4b, m4_b4: seeds 2 and 4, 41-cycle up sweeps). After:
`signoff sim signoff/jetrelock.toml tdc --corner tt,slow,fast --samples 0 -j 3` (build/tdcmm/
c1_corners, 5.2 min) and `... --corner tt --samples 10 -j 4` (build/tdcmm/c1_mm, 17.8 min with
other simulations on the machine); reduced-sweep hand decks of the closed-loop bench at tt,
slow and fast (build/tdcmm/rA..rD, c1_rtt, c1_rslow, c1_rfast).
