# model: with the logic's own reset gains four model rows fail at slow

**Seen.** With the model running the logic's own reset gains (rtl/jetrelock_ctrl.sv: KP_ACQ 307,
KI_ACQ 328, KP_TRK 246, KI_TRK 262, D_NOM 15) in place of the gain formula's values that the
model bench used to impose (512, 546, 410, 437 at 1.2 MHz per LSB and 20 ps), the model bench
gave, 2026-12-20 (model, block figures at each corner):

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| cold start (us) | 9.382 | **10.122** | 7.372 | <= 10 |
| relock (us) | 0.323 | **0.793** | 0.313 | <= 0.5 |
| bandwidth after trim (MHz) | 1.541 | **1.236** | 1.681 | 1.5 to 5 |
| peaking (dB) | 0.737 | 0.425 | 0.664 | <= 1.5 |
| random jitter, untrimmed (ps, estimate) | 10.47 | **10.69** | 11.00 | <= 10 at slow |
| spur (dBc) | -32.69 | -46.66 | -39.06 | <= -35 (stretch) |

**Cause.** The tracking gains are 0.60 of the formula's: the untrimmed loop is narrower, so
more of the ring's noise stays (slow: ring 9.65 ps, DAC 4.28, modulator 1.18, TDC 1.25), and
after the trim the bandwidth at slow is 1.24 MHz. At slow the learning restart's first feedback
edge comes 4.98 ns late (docs/failures/model-detector-foresight.md), the learning takes two
rounds and the cold start ends at 10.12 us; the former, acausal model gave 10.09 us with these
gains, so the detector model is not the cause.

**Fix.** Not in the model: the gains and the restart are the logic's. The model now takes
them from the RTL (run_model.tcl passes the RTL's values to the build; benches/model.tcl reads
KP_TRK and KI_TRK there for the noise budget), so a change there shows in the next run.

**Run.** `signoff sim signoff/jetrelock.toml model --corner CORNER --out build/sim/NAME`: tt
new_tt, slow new2_slow, fast new_fast (2026-12-20, commits fc90a10 to 9b5031c; the
tt run with the standby at 11 to 12 us, slow and fast at 13 to 14 us).

**Later.** With the reset gains redesigned at the typical corner's measured DCO gain and TDC step
(KP_ACQ 420, KI_ACQ 448, KP_TRK 336, KI_TRK 359, D_NOM 36, the trim counting both feedback
edges) and the restart released at the rising edge first, the same bench on commit 1f87ece
(hand runs, 2026-12-20, the DCO's unmerged extraction) gave at tt / slow: cold start 6.59 /
5.67 us, relock 0.143 / 0.333 us, bandwidth 2.73 / 3.00 MHz, peaking 0.52 / 0.28 dB, jitter
9.31 / 9.37 ps (estimate): every row met.
