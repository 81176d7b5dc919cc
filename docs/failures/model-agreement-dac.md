# model: the measured DAC delay and pole agree worse with the transistors at fast

**Seen.** The loop bench's section 6 by hand on the transistor runs of the current loop bench
(tt and fast, their cycles_transistors.txt and printed start, 2026-12-20), the model as it now
stands (detectors deciding after the later edge, the seven measured TDC transitions, the DAC as
a delay and a pole, model/design_CORNER.par): model_error_pct 13.33 % at tt (cycle 13) and
21.15 % at fast (cycle 8; limit 20, aim 15), against 12.31 and 19.47 % from the former model in
those same runs.

| fast, the same start and logic | model_error_pct |
|---|---|
| as it stands: DAC 402 ps delay + 205 ps pole (the model bench's step deck at fast) | 21.15 |
| BB-PFD offset set to the TDC's centre (as before) | 21.15 |
| default.par (tt figures) for what the loop bench does not measure | 21.29 |
| DAC 306 ps + 355 ps (tt's step figures) | 21.29 |
| DAC 300 ps + 100 ps | 21.42 |
| DAC 200 ps + 205 ps | 20.38 |
| DAC as the former single pole of 650 ps (no delay) | 19.51 |

**Cause (not settled).** The detectors' timing and the TDC's thresholds do not move the figure;
the DAC's representation does. The delay and pole come from a 16-LSB step of one thermometer
cell (t8); in the step response the loop moves mostly the binary LSBs l0 .. l3 under the
modulator's dither, whose settling that step does not measure. At fast one LSB held one cycle
moves the phase by 0.58 TDC steps, so one cycle's code of difference is 10 % of the peak.

**Fix.** Not found: the row is not at 15 % at fast. Next: the DAC's step for an LSB (l0) and for
a band of codes near the lock code, in the model bench's step deck, and a model that gives each
code line its own delay.

**Run.** By hand: model/run_model.tcl -par model/design_CORNER.par -scenario step with the loop bench's start,
gains and TDC transitions as section 6 passes them, then measure.agreement, 2026-12-20, on the loop bench runs loop_base_tt
and loop_base_fast; each variant with name=value on top of model/design_fast.par.

## 2026-12-20: the model's start frequency from the run itself, tried and withdrawn

**Seen.** The loop bench at fast on 1f87ece (by hand, run build/sim/loop_fast, the unmerged
extraction): model_error_pct 17.41 % (cycle 8). The pre-run read 1.993242 GHz at preset 213,
6.12 LSB from the preset frequency; the preset was moved to 219 and its frequency taken as the
oscillator gain's estimate, 2.005754 GHz, where the model started.

**Tried.** The model started at the transistors' frequency in the run: N over the feedback
period that ends at the first compared edge, while the logic still holds the preset. The run's
feedback periods from about 7 ns on show the extracted ring still settling from its devices'
self-heating after enable (docs/failures/dco-extracted-self-heating.md):

| run (v(fb), 20 / period) | 1st | 2nd | 3rd (ends at the compared edge) | 4th |
|---|---|---|---|---|
| fast, build/sim/loop_fast (preset 219) | 2.01989 | 2.00744 | 2.00558 | 2.00523 |
| tt, build/sim/land/loop_tt (58c3dac, preset 200) | 2.03528 | 2.00857 | 2.00592 | 2.00534 |

(GHz; the 4th period holds the first code changes.) Model runs of the step scenario on each
run's transistor cycles, start, gains and TDC (by hand in build/ag, 2026-12-20):

| the model's start frequency | fast | tt |
|---|---|---|
| the pre-run's figure, or its estimate at a moved preset (the bench as it is) | 17.40 % (2.005754 GHz) | 8.43 % (2.005471 GHz) |
| the run's 3rd feedback period | 12.12 % (2.005571 GHz) | 23.06 % (2.005915 GHz) |

At fast also: 0.25 MHz under the estimate 15.56 %, 0.53 MHz under 17.23 % (cycle 40); the DCO
gain 1.05 / 0.95 times the tuning search's 16.71 / 28.47 %; the DAC's pole 300 / 100 ps for
205 ps 17.79 / 17.01 %; its delay 500 / 300 ps for 402 ps 17.82 / 17.01 %.

**Cause.** The ring is still drifting, by a few tenths of an LSB a cycle, when the loop is
released, and it goes on drifting through the response: no single start frequency stands for
it, and a tenth of an LSB in the start moves the figure by about 5 %. The run's last period
is the frequency at the release, above the one the response sees at tt and nearer it at fast.

**Withdrawn.** The bench keeps the pre-run's figure (or the estimate at a moved preset). What
would settle it, not done: a model DCO with the ring's thermal settling after enable (its
amplitude and time constant measured in the model bench's blocks stage), or the loop released
later, once the ring has settled (40 ns more, about 8 % of the run's simulated time).
