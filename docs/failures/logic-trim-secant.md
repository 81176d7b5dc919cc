# logic: D_NOM set from the local gain where the trim counts the secant

**Seen.** D_NOM was 36, the trim's count at the design point's local gain (1.47 MHz/LSB at
2.0 GHz, tt). The trim counts fb's edges at fine codes 32 and 224, so its D is the secant
across the fine range: 1.5147 MHz/LSB at tt (D 37), 2.157 at fast (D 53) against local gains
of 1.4665 and 2.053. Every trimmed loop sat 2.9 % (tt), 1.8 % (slow) and 5.1 % (fast) below
the design point, and the loop bench's gains (D from the local gain) and the logic notes'
table overstated the trimmed gain by that much.

**Cause.** The DAC's fine range is not linear; the design point took one gain for both.

**Fix.** D_NOM = 37, the count of the secant at the design point (1.515344 MHz/LSB, band 2 at
tt: 37.24). The loop bench measures codes 32 and 224 of its band (stage 2b) and gives the
trim's count from them to the trim's arithmetic (`measure.loopsim gains --trimmed --f-lo
--f-hi`). Gain error D_true / D - 1 (D_true = D_NOM x KDCO / 1.47 MHz) -0.2 / +0.9 / -2.5 % at
tt / slow / fast, before the counts' quantisation.

**Run.** The loop bench's tuning deck at codes 32 and 224 alone (a scratch runner of its
procedure through `signoff sim`, extracted ring, 2026-12-21): tt band 2 1.75589 / 2.04671 GHz,
slow band 4 1.88472 / 2.07748, fast band 1 1.61493 / 2.02911; about 25 s a corner. The closed
loop was not run. The logic bench with D_NOM 37: 21 cases, 0 failures.
