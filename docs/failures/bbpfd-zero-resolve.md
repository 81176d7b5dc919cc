# bbpfd: decisions lost near zero offset

**Seen.** In the first cut of the true-single-phase-clock bbpfd, the reset was a kit NAND2 of upp
and dnp and one kit inverter, with no delay cell. On the bbpfd bench at tt both frequency-error
cases were right in 100% of the cycles, but in the fine sweep (-3.5 to +8.5 ps) the outputs never
moved: every cycle read up, the decision of the first cycle, and `measure.tdc --bbpfd` stopped
with "the sweep never reads both up and dn". With a kit NOR2 of bu and bd and a
sg13g2_dlygate4sd1_1 as the reset, the sweep turned from dn to up at +3.76 ps; the cycles from
+1.6 to +3.5 ps kept dn.

**Cause.** Near zero offset the arbiter's cross-coupled NAND2 pair sits near mid-rail for 100 to
200 ps (its regeneration time constant is about 50 ps with the catch NOR2 gates as its load). The
catch latch flips only once s (or r) is well high, and without a long enough delay the reset
cleared the flops, and with them the arbiter, before that: in a scratch deck of the fine sweep's
detector alone (tt, cycle at +2 ps, sd1 delay cell) s rose to 0.43 V and fell back. A cycle
whose arbiter has not resolved keeps the previous decision, so near the balance point the
detector has a hysteresis band, which a sweep in one direction reads as a shifted turn.

**Fix.** The reset's delay cell is sg13g2_dlygate4sd2_1 (later edge to reset 320 / 452 / 234 ps
at tt / slow / fast). The bbpfd bench's sweep turns at +1.77 / +2.70 / +1.42 ps, and the same
sweep run from up to dn turns at +0.6 / +0.2 / +0.6 ps, so the band is about 1.2 / 2.5 / 0.8 ps
wide. sg13g2_dlygate4sd3_1, longer still, turned at +1.42 / +1.80 ps (tt / slow) but settled
0.92 ns after the later edge at slow, against 0.70 ns with sd2: sd2 was kept.

**Run.** bbpfd bench at tt with no delay, with sd1 and with sd2, at slow and fast with sd2, at
tt and slow with sd3 (scratch copies with the delay cell swapped); the fine-sweep detector alone
with its internal nodes written, forward and reversed, at the three corners.
