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
