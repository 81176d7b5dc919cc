# jetrelock: the loop bench's comparison model

The loop bench (benches/loop.tcl, the sign-off bench `loop`) runs the closed loop on transistors
at one corner and then the behavioural model (model/run_model.tcl, scenario step) from the same
start, and compares the two phase errors cycle by cycle (the model-agreement row:
model_error_pct, the largest difference over the 45-cycle step response as a share of the
transistors' peak; the specification's limit 20 %).

## Where the model's figures come from

The specification has the model take its parameters from block simulations made in the same
run at the same corner. Each figure that the step scenario uses, and the run that gives it:

| model figure | from |
|---|---|
| TDC step, centre, the seven transitions tq1 .. tq7 | the bench's TDC deck (stage 1: the tdc bench's deck, the loop's surroundings) |
| TDC resolve time tres_tdc | the same deck (measure.blocks detector, as the model bench reads its own) |
| DCO frequency at the preset, oscillator gain kdco, band, preset code | the tuning search and the pre-run (stages 2 and 4) |
| the logic's gains | the trim's arithmetic at the trim's two codes (stage 2b) |
| BB-PFD offset bboff, resolve time tres_bb, reset delay trst_bb and width twrst_bb | the model bench's BB-PFD deck (benches/blocks.tcl), run beside the closed-loop run |
| the logic's output delay tco | the model bench's output-flop deck, beside the closed-loop run |
| the DAC's delay tdac_delay and pole tdac | the model bench's 16-LSB code step in the run's band, beside the closed-loop run |
| start error | the transistor run's first compared edge |

The bench loads benches/blocks.tcl's procs (its `proc` commands only, in a namespace of their
own) and runs those three decks one after the other while the closed-loop deck runs (two ngspice
runs at once). The model's other parameters are model/default.par's: its own settings (target,
N, vdd, edges, time step) and block figures that the step scenario does not use (the other
bands' lines, the drift, twake: the step scenario's dividers run from the start).

Until 2026-12-21 the BB-PFD's offset and resolve time, tco and the DAC's delay and pole were read
from model/design_CORNER.par (copies of an earlier commit's model bench runs), and the BB-PFD's
reset delay and width, which those files lack, were default.par's tt figures at every corner.

## Figures (transistors, DCO extracted, the other blocks schematic)

`signoff sim signoff/jetrelock.toml loop --corner tt`, `slow` and `fast` by hand, 2026-12-21
(runs build/sim/loopp_tt, loopp_slow and loopp_fast, one after the other, other simulations on the machine's
cores); the figures before the change from the CI script's run of 3b6cc12 (2026-12-21), with
model/design_CORNER.par's figures:

| figure | tt | slow | fast |
|---|---|---|---|
| model_error_pct (model against transistors; before the change) | 11.71 % at cycle 16 (11.71 %) | 10.25 % at cycle 10 (10.26 %) |17.07 % at cycle 8 (17.06 %) |
| lock_cycles, hold_err_steps, power_mw | 9, 0.254, 16.461 | 10, 0.293, 13.379 |9, 0.345, 20.144 |
| bboff, tres_bb (ps; model/design_CORNER.par) | 2.23, 525.8 (1.77, 491.4) | 3.05, 741.1 (2.70, 694.3) |1.80, 366.0 (1.42, 350.4) |
| trst_bb, twrst_bb (ps; default.par's tt 361, 350 at every corner before) | 361.2, 350.4 | 506.9, 493.9 |264.5, 252.0 |
| tco (ps; design_CORNER.par) | 204.6 (202.8) | 286.1 (283.6) |149.7 (148.4) |
| tdac_delay, tdac (ps; design_CORNER.par the same) | 305.75, 355.39 | 414.5, 378.84 |401.75, 204.66 |
| tres_tdc (ps; design_CORNER.par, the model bench's TDC deck) | 1098.8 (1006.9) | 1516.7 (1447.8) |762.9 (745.7) |
| the three block decks beside the run (wall) | 38.4 s, inside the run's 1,187 s | 47.4 s, inside the run's 1,262 s |43.1 s, inside the run's 1,570 s |
| the bench's wall time | 22.1 minutes (wall_s 1,327.9) | 24.4 minutes (wall_s 1,462.4) |29.7 minutes (wall_s 1,779.1) |

The BB-PFD's figures are the model bench's deck's on the circuit as this commit holds it (the
design_CORNER.par files come from a model bench run of 2026-12-20, commit bce2624, before the
detector's clear on en_div added its series device); the TDC's resolve time is longer than the
model bench's because the loop bench's TDC deck has the loop's surroundings (the real BB-PFD on
ref and fb, the logic's pins on the outputs).

The agreement does not move (0.01 point at slow and fast): the model's step response is insensitive to
these figures, the slow corner's reset delay and width 40 % longer than the tt figures it had
before included. At tt the same model inputs by hand (model/run_model.tcl, the run's start with its offset rounded to
0.2724 %), once with this run's block figures and once with model/design_tt.par's, gave
11.69 % and 11.68 % (cycle 16 both), and per-cycle phase errors within 0.002 TDC steps of each
other (2026-12-21). What the difference of about 12 % at tt comes from is not these figures
(the design-failure note on the model's DAC agreement: the DAC's representation moves it).
