# jetrelock datasheet (first cut)

8-phase all-digital PLL clock IP, IHP SG13G2. 100 MHz reference; output 100 MHz x N with N = 16,
20 or 24 (1.6, 2.0, 2.4 GHz). CMOS at 1.2 V, HBT and sg13_hv blocks at 2.5 V, each 5% either way;
junction -40 to 125 C.

Every figure is tagged with its source: **transistors** (the closed loop or a block bench on the
kit's devices), **schematic** (a block's netlist with junction areas and estimated wire loads),
**extracted** (the drawn DCO, signoff's extraction of its layout, capacitance only; in every
bench that holds the dco since commit 37e3d50) or **model** (the behavioural loop). Each names
the run that made it. A figure with no run is not given. Random jitter is a model **estimate**
from simulated sensitivities and device noise (the noise budget, docs/noise.md); a noiseless
transient is never random jitter. Each section names its runs; the newest is first. "CI run"
in the sections from "Closed loop" on is the CI script's run on a clean clone of
commit 37e3d50, 2026-12-19 (`bash .ci/run`, which runs `signoff run` on signoff/dco.toml and
signoff/jetrelock.toml), where nothing else is named.

## The runs of 2026-12-21, evening: the fourth DCO design

The README's table of results holds the figures of the CI script's run on a clean clone of
2b8ca5f (2026-12-21, 22:39 UTC, `make test` 78.9 minutes on 8 cores): signoff/dco.toml SIGNOFF
PASS, signoff/jetrelock.toml **SIGNOFF PASS**, 30 of 30 rows judged met (the relock row among
them, met only where the wake repeats the learned first fb edge: pending, below), 4 of 4 faults
caught. The DCO
in it is the fourth design (the ring at twice its current with a wiring load on every node,
larger buffers, matched loads in place of the dummies: circuits/dco.spice, layout/dco.tcl), and
the noise budget reads the DCO's sensitivities against a run of its deck without steps
(docs/noise.md). The other circuits are the afternoon's. New or changed since the afternoon's run
(each figure from that CI run unless it names another):

| block | figure | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| dco | largest error of adjacent phase spacing at 2.0 GHz over the ten mismatch samples (ps; limit 5) | 1.78 to 4.21, all ten within | | | extracted, the phases bench |
| dco | fmin (band 0 code 0) / fmax (band 7 code 255) (GHz); least overlap (%) | 1.175 / 3.775; 21.23 | 1.137 / 3.090; 21.17 | 1.158 / 4.491; 21.05 | extracted, the tuning bench |
| dco | gain at 2.0 GHz (MHz/LSB); supply pushing (MHz/V) | 1.587; +12.7 | 1.187; +12.2 | 2.087; +5.4 | extracted, the tuning bench |
| dco | devices; area (reported only) | 127 (125 instances, two of them m=2); 117.6 um x 239.4 um, 28,150 um2 | | | the drawing, signoff/dco.toml |
| loop | lock (cycles); hold (TDC steps); power (mW) | 10; 0.191; 24.10 | 10; 0.228; 19.61 | 10; 0.510; 29.91 | transistors, DCO extracted (power a row at tt only) |
| loop | model against transistors (%) | 10.99 | 6.90 | 11.33 | model against transistors |
| model | cold start (us), relock after 10 C (us; met only where the wake repeats the learned first fb edge: pending) | 6.332, 0.133 | 5.862, 0.233 | 8.382, 0.143 | model |
| model | relock after 10 C (us) with the wake's first fb edge minus / plus the restart bench's spread over releases (1.489 / 1.658 / 1.886 ns, the third DCO's swing) from the learned one; with the chain deck's learning-restart and wake forms | 0.503 / 0.533; 0.123 | 0.663 / 0.603; 0.183 | not relocked within 2 us / 0.613; 0.183 | model, the model bench's blocks by hand and a copy of the model with the wake's own twake, 2026-12-22 (docs/failures/relock-wake-restart-spread.md; the row unmet: signoff/pending relock_wake_spread) |
| model | bandwidth (MHz), peaking (dB) after trim | 2.666, 0.396 | 2.725, 0.275 | 3.384, 0.421 | model |
| model | random jitter, no trim (ps rms, **estimate**): ring, DAC, TDC, modulator, reference; total | 6.64, 4.82, 1.72, 1.90, 0.15; 8.60 | 7.27, 4.44, 1.55, 1.40, 0.12; **8.77** | 5.99, 4.82, 1.99, 2.72, 0.19; 8.40 | model estimate (the row is at slow) |
| model | reference spur (dBc; stretch -35) | -36.99 | -41.03 | -39.75 | model |
| faults | the TDC's slow-cell resistor 8.5 um for 6.5 um: jitter at slow (ps; row 10) | | 10.21 (caught) | | model estimate, the fault stage |
| whole analog IP, fourth DCO | standby power (mW); the DCO's standby current, vcc / vdd (mA) | 13.95; 2.89 / 1.82 | 11.19; 2.52 / 1.25 | 17.56; 3.38 / 3.16 | schematic, `make standby STATES_J=3` by hand after the CI run, 2026-12-22 (the corners' own temperatures) |
| dco, third design with standby switches (built, not in the tree) | standby power of the IP (mW) | 4.54 | 3.80 | 4.72 | schematic, `make standby` by hand, 2026-12-21 (docs/failures/dco-standby-switches-third-design.md) |

![the DCO's tuning curves at tt, slow and fast](dco_tuning.png)

The tuning curves (each band's frequency at fine codes 0 and 255, joined by a line, with the
DCO-gain points near 2.0 GHz; extracted fourth DCO, the tuning bench of this CI run at tt, slow
and fast; the dotted lines the range rows' 1.6 and 2.4 GHz) are drawn by `python3 -m
measure.tuning --plot docs/dco_tuning.png tt=DIR slow=DIR fast=DIR` from that run's folders.
The lock transient (README) and the phase noise by source (below) are drawn from the same run.
The sections after this one are of the third DCO design where they name its runs.

## The runs of 2026-12-21, afternoon

The README's table of results holds the figures of the CI script's run on a clean clone of
7295e3d (2026-12-21, 15:16 UTC, `make test` 51.1 minutes on 8 cores): the logic's flow
with its checks made whole (the kit's full DRC and antenna decks, its LVS deck, the interconnect
corners, formal equivalence, the gate-level cases on the routed netlist), the loop bench's model
figures measured in its own run, the model bench's code-step deck reading the DCO after its own
start has settled, and the noise budget's held points each a deck of its own. The circuits are
the morning's. New or changed since the morning's run:

| block | figure | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| model | cold start (us), relock after 10 C (us; for a wake that repeats the learned first fb edge) | 6.682, 0.153 | 6.032, 0.373 | 8.362, 0.153 | model, the CI run |
| model | bandwidth (MHz), peaking (dB) after trim | 2.834, 0.309 | 3.047, 0.306 | 3.454, 0.375 | model, the CI run |
| model | random jitter, no trim (ps rms, **estimate**): ring, DAC, TDC, modulator, reference; total | 7.82, 4.45, 1.68, 1.82, 0.15; 9.34 | 8.37, 3.70, 1.45, 1.20, 0.11; **9.35** | 8.09, 4.80, 1.96, 2.66, 0.19; 9.97 | model estimate, the CI run (the row is at slow) |
| model | reference spur (dBc; stretch -35) | -39.04 | -43.25 | -42.72 | model, the CI run |
| model | the DCO's local gain in its band at 2.0 GHz (MHz/LSB); the DAC's delay + pole (ps) | 1.491; 416 + 270 | 1.006; 372 + 404 | 2.099; 456 + 158 | extracted DCO, the model bench's code-step deck (the step at 16 ns, the DCO read from 10 ns), the CI run |
| loop | model against transistors (%), with the model's block figures from the same run | 11.79 | 10.35 | 17.10 | model against transistors, the CI run |
| loop | the same run's BB-PFD offset (ps), resolve (ps), reset delay and width (ps); tco (ps); the DAC's delay + pole (ps); the TDC's resolve (ps) | +2.23, 526, 361 and 350; 205; 417 + 270; 1099 | +3.05, 741, 507 and 494; 286; 373 + 404; 1517 | +1.80, 366, 265 and 252; 150; 456 + 158; 763 | schematic and extracted, the loop bench's block decks, the CI run |
| logic (routed) | worst setup / hold slack (ns): slow at maximal, fast at minimal interconnect, 5 % derate | +0.452 (slow) / +0.104 (fast) | | | the OpenROAD flow and OpenRCX, the CI run |
| logic (routed) | cells; area (um2); power at the tool's default activity, slow / fast (mW) | 11,466 (fillers excluded); 136,971; 17.8 / 27.3 | | | same |
| logic (routed) | detailed-route, the kit's KLayout DRC deck (908 rules) and antenna violations; LVS | 0, 0, 0 (8 minimum-density items of the chip's fill, printed apart); the netlists match | | | same |
| logic (routed) | equivalence: synthesis against routed netlist; RTL against synthesis (signals proved of paired) | proved (34,848 of 34,848); not proved (440 of 925) | | | same (pending) |
| logic (routed) | the logic bench's gate-level cases on the routed netlist, outputs' traces compared with the RTL's | 13 cases, 0 failures | | | same |
| dco, fourth design (drawn, then not kept; in the tree since the evening's run) | phase spacing under mismatch, worst over the ten samples (ps); jitter at slow (ps, **estimate**); the IP's power at tt (mW) | 1.78 to 4.21, all ten within 5 ps; 24.10 | 13.25 (the row missed; the bench's reading of the ring's drift, since measured against a run without steps: 8.77) | spur -34.79 dBc (stretch, missed) | extracted, its own branch's runs of 2026-12-21 (docs/failures/dco-phase-spacing-mismatch.md, "Fourth attempt drawn") |


## The runs of 2026-12-21, morning

The README's table of results held the figures of the CI script's run on a clean clone of
3b6cc12 (2026-12-21, 10:37 UTC, `make test` 44.0 minutes on 8 cores): the BB-PFD cleared on
en_div, the model's BB-PFD as two flops with that clear, the logic's repairs (en_div from one
flop at a time, en_dco and en_div low from reset, the learning re-armed after a standby, gain
writes that take effect, the logic's clock gated in standby) and the trim's design point at the
secant (D_NOM 37), the model bench's chain deck releasing en_div 20 ns after the DCO's enable.
The closed loop's table below is of that run too. New or changed since the runs of 2026-12-20:

| block | figure | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| bbpfd | decision's turn (ps), settled after the later edge (ns), later edge to reset (ps), reset width (ps) | +2.22, 0.533, 361, 350 | +3.05, 0.744, 506, 494 | +1.80, 0.366, 264, 252 | schematic, the bbpfd bench by hand, 2026-12-21 (before the clear: +1.77 / +2.70 / +1.42 ps, 320 / 452 / 234 ps to reset) |
| bbpfd | wrong decisions among the first 8 after a restart, worst of 8 restarts (first fb edge 4.2, 3.3, 1.9, 0.34, 0.04 ns early; 0.3, 1.7, 2.5 ns late) | 0 | 0 | 0 | schematic, the bbpfd_wake bench, the CI run (with the clear left out, the planted fault: 8 at every corner) |
| bbpfd | standby current, vdd (uA) | 0.005 | 0.009 | 0.006 | schematic, `make standby` by hand, 2026-12-21 (34 / 24 / 0.004 uA before the clear: its fb flop's floating edge node) |
| whole analog IP | standby power (mW) | 10.45 | 8.46 | 12.69 | schematic, same run |
| dividers, model | first fb edge after en_div, en_div 20 ns after en_dco (ns) | 7.96 | 9.04 | 5.56 | schematic and extracted, the model bench's chain deck, the CI run |
| model | cold start (us), relock after 10 C (us; for a wake that repeats the learned first fb edge) | 6.692, 0.193 | 6.032, 0.363 | 8.342, 0.153 | model, the CI run |
| model | bandwidth (MHz), peaking (dB) after trim | 2.938, 0.207 | 3.004, 0.264 | 3.378, 0.421 | model, the CI run |
| model | random jitter, no trim (ps rms, **estimate**): ring, DAC, TDC, modulator, reference; total | 7.79, 4.43, 1.70, 1.85, 0.15; 9.31 | 8.40, 3.71, 1.45, 1.19, 0.11; **9.37** | 8.10, 4.81, 1.95, 2.65, 0.19; 9.98 | model estimate, the CI run (the row is at slow) |
| model | reference spur (dBc; stretch -35) | -36.29 | -39.82 | -40.18 | model, the CI run |
| logic | the trim's count D at 2.0 GHz, and its gain error D_true / D - 1 | 37, -0.2 % | 25, +0.9 % | 53, -2.5 % | the loop bench's tuning decks at codes 32 and 224, by hand, 2026-12-21 (docs/logic.md) |
| logic (routed) | worst setup / hold slack, slow and fast Liberty, 5 % derate (ns) | +0.615 (slow) / +0.097 (fast) | | | the OpenROAD flow, the CI run |
| logic (routed) | cells; power at the tool's default activity, slow / fast (mW) | 11,405; 18.0 / 27.5 | | | same |
| logic (routed) | detailed-route, DRC (the platform's minimal KLayout deck) and antenna violations | 0, 0, 0 (13 density-rule items of the chip's fill, printed apart) | | | same |
| tdc | the transitions' own spread over the ten mismatch samples: largest sigma (ps), as a share of the step | 6.80, 0.34 | | | schematic, `signoff sim signoff/jetrelock.toml tdc --corner tt --samples 10`, 2026-12-21, `python3 -m measure.tdc --spread` (the target, a sixth, not met: signoff/pending) |
| dco | phase spacing under mismatch, fourth attempt's best candidate (a study on the extraction changed in place; not drawn): worst over the ten samples (ps), spacing rms (ps), the IP's power (mW) | 2.19 to 4.60, all ten within 5 ps; 1.88; about 24.1 | top 3.105 GHz | range held | docs/failures/dco-phase-spacing-mismatch.md, 2026-12-21 |

Power-on and supply order (docs/states.md, "Supply order and power-on"): vdd first, then vcc, at
power-up, and vcc first at power-down; each supply ramping in 20 ns or slower; vcc final at least
0.1 us before rst_n is released (the DAC's currents settle within 121 ns of vcc at slow; the
sequencer's bias wait is 80 ns), and at least 1.5 us after a vcc ramp faster than 100 ns (the
bandgap's PTAT loop then starts late: 1.28 us after the ramp at tt, -40 C, schematic,
2026-12-21).

## The runs of 2026-12-20

The README's table of results holds the figures of the CI script's run on a clean clone of
1b72716 (2026-12-20, 21:04 UTC): the logic's redesigned reset gains, its trim counting both
feedback edges, the model's detectors deciding after the later edge and its parameters measured
at each corner, the benches shortened, the loop deck on Sparse at the slow corner, the logic's
drivers as kit inverters, and the dividers driven as the extracted DCO drives them up to its
highest frequency at each corner. The closed loop's table below is of that run too. The other tables are of the runs they name (most of them
the CI script's run of 37e3d50, 2026-12-19, with the logic and model before those changes);
where a figure of 2026-12-20 replaces one, the README's is the newer. New since then:

| block | figure | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| logic (routed) | worst setup / hold slack, slow and fast Liberty, 5 % derate (ns) | +0.802 (slow) / +0.113 (fast) | | | the OpenROAD flow (flow/), the CI script's run of debd25f |
| logic (routed) | cells; power at the tool's default activity, slow / fast (mW) | 11,677; 17.9 / 27.4 | | | same |
| logic (routed) | detailed-route, DRC and antenna violations | 0, 0, 0 (13 density-rule items of the chip's fill, printed apart) | | | same |
| tdc | step (ps), transitions' centre (ps); the bench's sweep (113 cycles in that run; 91 since, with the same figures where compared) | 20.15, +1.98 | 22.88, -2.01 | 18.18, +6.01 | schematic, same run |
| tdc + bbpfd | resolve after the later edge: TDC, BB-PFD (ns) | 1.007, 0.491 | 1.470, 0.694 | 0.746, 0.350 | schematic, the model bench's blocks stage (hand runs of 2026-12-20) |
| logic output to DCO | the logic's flop clock to Q (ps); the DAC's delay + pole after it (ps) | 203; 306 + 355 | 284; 414 + 379 | 148; 402 + 205 | schematic and extracted, same; with the flop into the output inverter (the CI script's run of 1b72716): 205, 286, 150 ps, the DAC's the same |
| dividers | chain delay at 2.0 GHz (ps) | 533.4 | 755.9 | 384.3 | schematic, the CI script's run of debd25f |
| dividers | highest input that all three ratios divide (GHz), at the extracted DCO's least swing and output impedance | >= 3.4 | >= 2.8 | >= 4.2 | schematic, the CI script's run of 1b72716 (every point to the corner's top passing; by hand the same day: delay 532.1 / 756.0 / 388.1 ps, docs/failures/dividers-source-and-top.md) |

## Closed loop (transistors)

At 2.0 GHz (N = 20) from preset codes 0.3% fast and a phase error of about +100 ps, 45 reference
cycles (benches/loop.tcl; "locked" = within +-2 TDC steps from that cycle to the end), with the
drawn DCO's extraction, the wire estimates of pll.spice, the logic's input pins on the detector
outputs (16 fF each), and the TDC's step and centre measured in the same surroundings. Run: the
CI script's run of 3b6cc12, 2026-12-21 (bench loop, 8 ps step limit; KLU at tt and fast, Sparse
at slow; the logic's codes through kit inverters; the gains from the trim's count at codes 32
and 224 of the band).

| figure | tt | slow | fast | source, run |
|---|---|---|---|---|
| reference cycles to lock (limit 30) | 9 | 10 | 9 | transistors (DCO extracted), CI run of 3b6cc12 |
| largest phase error over the last 15 of 45 cycles (TDC steps; limit 2) | 0.254 | 0.293 | 0.345 | same |
| phase error at the first compared edge (ps) | 100.3 | 101.1 | 103.8 | same |
| preset's frequency offset from 2.0 GHz (%; the row asks 0.3) | +0.272 | +0.297 | +0.287 | same |
| band, preset fine code; DCO gain there (MHz per LSB) | 2, 200; 1.49 | 4, 154; 1.00 | 1, 219; 2.09 | same (the bench's tuning search) |
| TDC step, centre in the loop's surroundings (ps; the loop bench's 6 ps sweep) | 20.20, -10.92 | 22.19, -15.50 | 18.12, -0.88 | schematic, the loop bench's TDC deck, same run |
| power from both supplies over the last 15 cycles, locked (mW; limit 30 at tt) | 16.46 | 13.38 (not a row) | 20.14 (not a row) | transistors (DCO extracted), same run |
| the model from the same start: largest difference, % of the transistors' peak (limit 20) | 11.71 | 10.26 | 17.06 | model against transistors, same run |
| wall time of the loop bench (min, about) | 25.9 | 27.1 | 34.3 | same run (each ngspice run on one thread, the CI's benches sharing the 8 cores; a host about twice as fast as that of the CI script's run of e980194, where they took 59.1 / 62.1 / 72.7) |

The TDC's centre in the loop's surroundings (the reference's kit buffer, the wire estimates,
the BB-PFD and the logic's pins on its inputs and outputs) lies below the one that the same
sweep gives in the tdc bench's surroundings (+2.97, -3.03 and +3.00 ps at tt, slow and fast in
the CI script's run of e9b9932): by 13.8, 12.5 and 3.8 ps. With the bench's centre the
transistor loop had settled about 0.8 steps off the model's lock point at slow and the
agreement row missed there (20.07 %, the CI script's run of e9b9932).

## Blocks

| block | figure | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| dco + dco_dac | lowest frequency, band 0 code 0 (GHz) | 1.017 | 0.954 | 1.014 | extracted, the tuning bench in the CI run (slow: the same bench by hand after the pushing points' fix, `signoff sim signoff/jetrelock.toml tuning --corner slow`, 2026-12-19; the CI run's slow point failed at 2.325 V: docs/failures/tuning-pushing-supply.md) |
| dco + dco_dac | highest frequency, band 7 code 255 (GHz) | 3.388 | 2.651 | 4.196 | extracted, same runs |
| dco + dco_dac | least overlap of adjacent bands (%) | 21.56 | 21.43 | 21.55 | extracted, same runs |
| dco + dco_dac | oscillator gain at 2.0 GHz (MHz per LSB) | 1.47 | 1.00 | 2.05 | extracted, same runs |
| dco + dco_dac | supply pushing at 2.0 GHz (MHz/V; tt, fast: vcc +-50 mV, slow: 2.375 to 2.400 V) | +13.9 | +31.3 | -6.0 | extracted, same runs |
| dco + dco_dac | the same, schematic with the 6 fF estimates: fmin, fmax (GHz), overlap (%), kdco (MHz/LSB) | 1.252, 4.255, 21.4, 2.01 | 1.154, 3.269, 21.4, 1.31 | 1.271, 5.371, 21.2, 2.94 | schematic, the tuning bench by hand before the block was drawn; pushing at tt -4.9 MHz/V |
| dco | the block alone at the DAC's two ends, ideal currents: fmin, fmax (GHz) | 1.017, 3.372 | 0.916, 2.679 | 1.095, 4.139 | extracted, benches/dco_range.sp in `signoff run signoff/dco.toml` (the CI run; row alone_fmax, at least 2.4) |
| dco | extracted over schematic (with the 6 fF estimates), fmin / fmax | 0.814 / 0.797 | 0.828 / 0.812 | 0.801 / 0.783 | the two above |
| dco + dco_dac | frequency error 20 ns after enable (%) | 0.0028 | 0.0014 | 0.0022 | schematic, benches/dco_settle.sp by hand at 2 ps steps (tt band 1, slow band 3, fast band 0, codes 96 and 160), `python3 -m measure.settle` |
| dco + dco_dac | frequency error 20 ns after a 64-code step, up / down (%) | 0.0018 / 0.0029 | 0.0007 / 0.0013 | 0.0095 / 0.0024 | schematic, same runs |
| dco_dac | gate line's time constant over the codes (ns) | 5.2 to 5.5 | 6.8 to 7.0 | 4.3 to 4.6 | schematic, a small-signal run by hand (1 uA AC into ib, tau = 1 / (2 pi f-3dB); bands 0, 3, 7) |
| dco | largest error of adjacent phase spacing at 2.0 GHz, no trim (ps; limit 5) | 3.39 to 10.58 over 10 mismatch samples (unmet); 0.39 without mismatch | | | extracted, the phases bench in the CI run (samples); without mismatch a hand run of benches/phases.sp |
| tdc | mean step (ps) | 20.11 | 22.05 | 18.05 | schematic, `signoff sim signoff/jetrelock.toml tdc --corner tt,slow,fast` by hand |
| tdc | centre, t(fb) - t(ref) at the 3 -> 4 code (ps) | +1.94 | -1.95 | +6.07 | schematic, same runs |
| tdc | monotonic (up and down sweeps) | 1 | 1 | 1 | schematic, same runs |
| tdc | largest difference of a transition between the up and down sweeps (ps, 4 ps grid) | 0 | 0 | 0 | schematic, same runs |
| tdc | outputs valid after the later edge, near-ties included (ns) | 1.09 | 1.56 | 0.78 | schematic, same runs |
| tdc | mean step, 10 mismatch samples at tt (ps) | 18.05 to 22.11, monotonic in every sample | | | schematic, `... tdc --corner tt --samples 10` by hand |
| bbpfd | decision turns from dn to up at (ps) | +1.77 | +2.70 | +1.42 | schematic, benches/bbpfd.sp by hand (an earlier landing) |
| dividers | highest input that all three ratios divide (GHz) | >= 4.0 | >= 4.0 | >= 4.0 | schematic, `signoff sim signoff/jetrelock.toml dividers` at each corner by hand, 2026-12-19 (1.0 to 4.0 GHz, driven at the DCO's least swing: 305 / 300 / 310 mV through 210 / 280 / 140 ohm) |
| dividers | chain delay, DCO-side edge to fb at 2.0 GHz (ps) | 533.5 | 755.9 | 384.3 | schematic, same runs |
| bgr | ib_div at -40 / 27 / 125 C (uA) | 152.5 / 151.4 / 147.7 | 139.0 / 138.1 / 134.9 | 169.1 / 167.8 / 163.6 | schematic, benches/bgr.sp by hand at each corner |
| bgr | ib_dac at -40 / 27 / 125 C (uA) | 153.1 / 151.9 / 148.1 | 139.0 / 138.1 / 134.8 | 170.5 / 169.0 / 164.5 | schematic, same runs |

This paragraph is of the third DCO design (the fourth's figures: the evening section above).
The DCO is drawn (layout/dco.tcl; picture below, the fourth design) and judged on its own in signoff/dco.toml:
zero errors in the kit's DRC deck, an LVS match against circuits/dco.spice, the extraction, and
its row (the block alone reaches 2.68 GHz at slow against 2.4), SIGNOFF PASS in the CI run, where
its layout fault (the buffers' coupling capacitor drawn 5 um square) was caught by LVS. 146
devices (144 instances, two of them m=2); 72.6 um x 213.7 um, 15,510 um2 (reported only); extracted wiring: ring nodes 12.35 to
12.40 fF each, buffer gate nodes 7.72 to 7.75 fF. The ring was redesigned for that extraction:
twice the current at half the load (the slow corner's top was 2.46 GHz before), both tail
mirrors of one kind (npn13G2v with the same degeneration), two identical followers on every ring
node, and buffers whose input corner lies near 0.2 GHz (docs/failures/dco-extraction-margin.md);
drawn, it runs at 0.78 to 0.83 of its schematic with the floorplan sketch's estimates. The
oscillator gain at 2.0 GHz is over the first-cut 1.5 MHz per LSB at fast (2.05): 8 bands of 255
fine codes can't cover the range at every corner with a finer LSB (circuits/dco_dac.spice). The
phases' spacing misses under mismatch: the buffers' long first stage (about 147 ps from follower
to clk) turns their devices' mismatch into up to 10.6 ps (two attempts recorded in
docs/failures/dco-phase-spacing-mismatch.md: in the drawing, 6.0 ps without mismatch became
0.39 ps once the buffers' gate nodes were walled and equalised; on the schematic, a first
inverter of four times the area cut the samples' sigma from 2.02 to 1.63 ps only).

![the drawn DCO](dco_layout.png)

The picture is drawn by layout/plot_layout.py (KLayout's view with the kit's layer colours) from
build/layout/dco.gds as layout/dco.tcl builds it.

The TDC's margin under
mismatch is thin (three of the ten samples have a step of one 4 ps grid point:
docs/failures/tdc-mismatch-monotonic.md).

## States: start-up, supply ramps, wake and standby (schematic)

Runs of the make targets of 2026-12-20 (docs/states.md has every figure and the benches;
`signoff sim benches/states.toml BENCH --corner tt,slow,fast`, not sign-off benches), schematic.

| block | figure | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| bgr | starts from a 100 us and a 100 ns vcc ramp and after brown-outs to 0.5 .. 2.0 V, at -40, 27 and 125 C | every case | every case | every case | schematic, `make bgr-startup` |
| bgr | worst time for ib_div and ib_dac to be within 1 % for good, after vcc reaches its final value (ns) | 25.8 | 20.5 | 32.2 | schematic, same run (the 100 ns ramp at 27 C) |
| bgr | overshoot of the currents after a brown-out, worst over -40 .. 125 C (%) | 5.15 | 5.49 | 4.77 | schematic, same run |
| bgr | PTAT and CTAT currents of the core at 27 C (uA) | 14.70, 35.45 | 13.36, 32.49 | 16.31, 39.18 | schematic, same run |
| bgr | largest Vce of a core HBT while vcc ramps (V; model limit 1.6) | **1.709** (XQ3, -40 C) | **1.716** (XQ3, -40 C) | **1.903** (XQ6, 27 C) | schematic, same run (docs/failures/bgr-startup-vce.md) |
| cml2cmos | supply ramps accepted by the thin-oxide gates, vcc and vdd in either order | 20 ns or slower | 20 ns or slower | 20 ns or slower | schematic, `make supply-ramps` (a 10 ns vcc ramp puts 1.63 / 1.61 / 1.51 V on a thin-oxide gate; 15 ns at most 1.31 V); at fast the pair's Vce passes 1.6 V at every ramp (next row) |
| cml2cmos | largest Vce of the pair while the supplies ramp (V; model limit 1.6) | 1.570 | 1.379 | **1.690** | schematic, same run (docs/failures/cml2cmos-ramp-vce.md) |
| bbpfd | first decision after 2 us of standby right, fb back 3.3 / 1.9 / 0.34 ns early, 0.3 / 1.7 ns late | yes at every offset | the same | the same | schematic, `make bbpfd-wake`, 2026-12-21, with the clear on en_div (before it, 2026-12-20: no / no / no, yes / yes; docs/failures/bbpfd-wake-stale-reference.md) |
| bbpfd | wrong decisions of the first 8 after the wake, fb back 3.3 or 1.9 ns early | 0 | 0 | 0 | schematic, same run (8 / 8 / 8 before the clear) |
| whole analog IP | standby power, en_dco and en_div low, ref running (mW) | **10.49** | **8.48** | **12.69** | schematic, `make standby` (locked at 2.0 GHz, tt: 16.46) |
| whole analog IP | standby current, vcc / vdd (mA) | 3.650 / 1.134 | 3.210 / 0.754 | 3.917 / 1.914 | schematic, same run |
| dco | standby current: followers (vcc), output buffers (vdd) (mA) | 1.901, 0.970 | 1.663, 0.626 | 2.212, 1.736 | schematic, same run (docs/failures/standby-current.md) |
| dco_dac, bgr | standby current, vcc (mA) | 0.832, 0.312 | 0.738, 0.279 | 0.728, 0.274 | schematic, same run |
| cml_div2 (each), cml2cmos, tdc | standby current (mA) | 0.303, 0.041, 0.089 | 0.265, 0.026, 0.078 | 0.352, 0.075, 0.103 | schematic, same run |

## Power at 2.0 GHz, typical corner

| part | mW | source, run |
|---|---|---|
| whole loop, both supplies, locked (last 15 cycles) | 16.46 | transistors with the DCO extracted, CI run (bench loop, tt) |
| dco + dco_dac | about 10.9 | schematic, benches/dco_alone.sp by hand (dco 10.47 with its tuning currents from vcc, 7.99 before the ring's redesign) plus the DAC's 150 uA reference |
| each cml_div2 | 1.98 | schematic, dividers bench at tt by hand |
| cml2cmos | 0.50 | schematic, same run |
| div456 | 0.03 | schematic, same run |
| bgr (with the 150 uA it sources into ib_div) | 0.78 | schematic, same run |

## Logic

| figure | value | source, run |
|---|---|---|
| cells, flops, area after synthesis to the typical Liberty | 8963 cells, 666 flops, about 113,000 um2 | `tclsh model/synth_logic.tcl` by hand, 2026-12-19 (Yosys; not the OpenROAD flow) |
| worst setup slack, slow Liberty, 5% derate, ideal clocks (ns) | 1.710 (a full-cycle path; half-cycle paths 2.616, the detector's inputs to the sampling flops 1.724) | same, with OpenSTA (model/sta_logic.tcl) |
| worst hold slack, slow / fast (ns) | 0.277 / 0.118 | same |
| loop delay, compared edge to the DAC lines changing | 1 reference cycle plus clock-to-output | rtl/ (docs/logic.md, "Pipeline") |
| reset release to the loop's start (band search, trim, restart) | about 560 reference cycles | rtl/ (docs/logic.md, "Start-up, calibration and standby") |
| outputs unknown after reset, of bits read (two builds: from presets, and calibrating) | 0 of 126 | `tclsh benches/reset.tcl` by hand (Icarus) |
| logic bench: cases, failed checks | 9, 0 | `tclsh benches/logic.tcl` by hand, 2026-12-19 (model around the logic, and Icarus) |

## Model (behavioural loop)

The model bench (benches/model.tcl) at each corner: the blocks measured through the corner's
netlists (benches/blocks.tcl; the DCO extracted, the other blocks schematic), then the model
around the compiled logic with its calibration on and its gains designed at the typical corner
and trimmed, then the noise budget with the gains untrimmed. Run: the CI run at tt and slow; at
fast the CI run's noise stage stopped (a held operating point, docs/failures/noise-held-point-fast.md)
and the figures there come from the same bench by hand after that fix (`signoff sim
signoff/jetrelock.toml model --corner fast`, 2026-12-19).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| cold start, reset release to lock (us) | 8.192 | 8.462 | 6.712 | <= 10 |
| relock from standby after 10 C (us; for a wake that repeats the learned first fb edge) | 0.143 | 0.333 | 0.233 | <= 0.5 (stretch 0.3) |
| closed-loop bandwidth after trim (MHz) | 3.150 | 2.741 | 3.247 | 1.5 to 5 |
| peaking after trim (dB) | 0.402 | 0.224 | 0.473 | <= 1.5 |
| random jitter, 10 kHz to 50 MHz, no trim (ps rms; **estimate**) | 8.52 | 8.82 | 9.34 | <= 10 at slow |
| largest spur of the locked output phase (dBc) | -37.40 | -44.89 | -41.01 | <= -35 (stretch) |
| bench wall time, one thread (s) | 1622 | 1586 | 1828 (hand run) | |

Before the ring's redesign (the CI script's run of b26e37d and hand runs after the model's hold
fix, schematic DCO): cold start 6.80 / 8.96 / 7.33 us, relock 0.383 / 0.543 (unmet) / 0.143 us,
bandwidth 3.32 / 2.15 / 3.57 MHz, jitter 8.28 / 9.50 / 9.12 ps at tt / slow / fast. The
relock's miss at slow came from the DCO's drift through two tail mirrors of different kinds
(docs/failures/model-relock-slow.md); with the matched mirrors and the drawn ring it relocks in
0.333 us there. Every relock figure in this section is the model bench's, one first fb edge for
every restart: a wake that repeats the learned edge.

Bandwidth and peaking come from the model's response to a sinusoidal phase modulation of the
reference (eleven tones, 0.5 to 8 MHz, 1.25 TDC steps), not from a formula
(docs/failures/model-bandwidth-amplitude.md for the amplitude). The jitter is an estimate from
the ring's impulse sensitivity and `.noise` at its bias points through the cycle, the DAC's
current noise, the TDC's quantisation, the modulator's dither and an assumed reference
(docs/noise.md); at slow (the CI script's run of 7295e3d, 2026-12-21): ring 8.37, DAC 3.70,
TDC 1.45, modulator 1.20, reference 0.11 ps, 9.35 in all; at tt ring 7.82, DAC 4.45, TDC 1.68,
modulator 1.82 ps (in the CI run of 37e3d50: ring 7.90, DAC 3.37, TDC 1.59, modulator 1.21,
reference 0.15 ps at slow).

![phase noise by source, slow corner](phase_noise_slow.png)

The picture is drawn by measure/noise.py in the model bench's run at slow in the CI script's
run of 2b8ca5f (model estimate, the fourth DCO extracted; by source: ring 7.27, DAC 4.44, TDC 1.55, modulator 1.40, reference 0.12 ps, 8.77 in all): the ring's and the DAC's noise free-running (dotted) and through the loop, the TDC,
the modulator and the reference.

Block figures the model bench measured (benches/blocks.tcl in those runs; the DCO extracted,
the other blocks schematic):

| figure | tt | slow | fast |
|---|---|---|---|
| TDC step, centre (ps) | 20.07, +2.97 | 22.03, -3.03 | 18.07, +3.00 |
| each band's frequency at code 128, band 0 .. 7 (GHz) | 1.249, 1.588, 1.901, 2.199, 2.483, 2.755, 3.013, 3.249 | 1.109, 1.343, 1.564, 1.776, 1.981, 2.179, 2.368, 2.545 | 1.352, 1.822, 2.240, 2.634, 3.011, 3.372, 3.712, 4.024 |
| each band's gain, band 0 .. 7 (MHz/LSB) | 1.77, 1.60, 1.52, 1.44, 1.38, 1.32, 1.24, 1.11 | 1.20, 1.13, 1.07, 1.04, 1.00, 0.97, 0.91, 0.85 | 2.53, 2.16, 2.00, 1.92, 1.84, 1.75, 1.63, 1.48 |
| DCO drift for the row's 10 C change (%) | -0.276 (+10 C) | +0.993 (-10 C) | +0.407 (+10 C) |
| divider chain delay at 2.0 GHz (ps; settled, at the third fb edge; since 2026-12-21 the bench reads the first edge's: 576.1 / 812.8 / 400.2 ps in the CI script's run of e980194) | 476.1 | 684.3 | 338.6 |
| first fb edge after the dividers' restart (ns) | 8.095 | 9.657 | 6.670 |
| DAC and ring settling after a 16-LSB step: time constant (ps) | 355 | 379 | 205 |
