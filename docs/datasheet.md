# jetrelock datasheet (first cut)

8-phase all-digital PLL clock IP, IHP SG13G2. 100 MHz reference; output 100 MHz x N with N = 16,
20 or 24 (1.6, 2.0, 2.4 GHz). CMOS at 1.2 V, HBT and sg13_hv blocks at 2.5 V, each 5% either way;
junction -40 to 125 C.

Every figure is tagged with its source: **transistors** (the closed loop or a block bench on the
kit's devices), **schematic** (a block's netlist with junction areas and estimated wire loads),
**extracted** (the drawn layout; nothing is drawn yet, so no figure here is extracted) or
**model** (the behavioural loop). Each names the run that made it. A figure with no run is not
given. Jitter is not given yet: the noise budget is not built, and a noiseless transient is never
random jitter.

## Closed loop (transistors)

| figure | tt | slow | fast | source, run |
|---|---|---|---|---|
| reference cycles to lock (limit 30; 46 = never within +-2 steps) | 46 | 46 | not run | transistors, CI run 2026-12-19 (bench loop) |
| largest phase error over the last 15 of 45 cycles (TDC steps) | 308.7 | 286.9 | not run | transistors, same run |
| phase error at the first compared edge (ps) | 101.3 | 100.0 | not run | transistors, same run |
| preset's frequency offset from 2.0 GHz (%; the row asks 0.3) | +1.13 | +1.29 | not run | transistors, same run |
| power from both supplies, last 15 cycles (mW) | 13.45 | 11.19 | not run | transistors, same run |
| ngspice wall time of the loop bench, one thread (min) | 44 | | | same run |

The loop does not lock yet (docs/failures/loop-preset-settling.md); at the fast corner the
bench's tuning step lost its operating point (docs/failures/dco-tuning-operating-point.md).
The power is that of the unlocked run's last 15 cycles, not yet of a locked loop.

## Blocks

| block | figure | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| dco + dco_dac | lowest frequency, band 0 code 0 (GHz) | 1.205 | 0.991 | not measured | schematic, CI run 2026-12-19 (`signoff run`, bench tuning) |
| dco + dco_dac | highest frequency, band 7 code 255 (GHz) | 3.213 | 2.458 | not measured | schematic, same run |
| dco + dco_dac | least overlap of adjacent bands (%) | 20.75 | 21.12 | not measured | schematic, same run |
| dco + dco_dac | oscillator gain at 2.0 GHz (MHz per LSB) | 1.19 | 0.70 | not measured | schematic, same run |
| dco + dco_dac | frequency settling after a 64-code step (ns) | 0.75 to 1.64 over the corners | | | schematic, benches/dco_settle.sp by hand |
| tdc | mean step (ps) | 15.37 | 15.08 | 16.05 | schematic, CI run 2026-12-19 (bench tdc) |
| tdc | monotonic | 1 | 1 | 1 | schematic, same run |
| tdc | mean step, 10 mismatch samples at tt (ps) | 14.43 to 17.78, all monotonic | | | schematic, same run |
| tdc | centre, t(fb) - t(ref) at the 3 -> 4 code (ps) | -0.97 | -11.05 | +7.02 | schematic, same run |
| tdc | outputs valid after the later edge (ns) | 1.06 | 4.18 (a near-tie) | 1.14 | schematic, `signoff sim signoff/jetrelock.toml tdc` by hand |
| bbpfd | decision turns from dn to up at (ps) | +1.77 | +2.70 | +1.42 | schematic, benches/bbpfd.sp by hand |
| bbpfd | outputs settled after the later edge (ns) | 0.49 | 0.70 | 0.35 | schematic, same runs |
| dividers | highest input that all three ratios divide (GHz) | >= 4.0 | >= 4.0 | >= 4.0 | schematic, `signoff sim signoff/jetrelock.toml dividers` by hand (sweep top 4.0) |
| dividers | chain delay, DCO-side edge to fb at 2.0 GHz (ps) | 602 | 842 | 438 | schematic, same runs |
| bgr | ib_div at -40 / 27 / 125 C (uA) | 152.3 / 151.2 / 147.5 | 138.8 / 138.0 / 134.8 | 168.9 / 167.6 / 163.4 | schematic, benches/bgr.sp by hand |

At the fast corner two points of the tuning deck lose their operating point
(docs/failures/dco-tuning-operating-point.md), so the fast corner's tuning figures are not
measured. The DCO's figures are those of the bare schematic. An extracted ring runs at 0.45 to 0.8 of its
bare schematic, so the slow corner's top of 2.47 GHz leaves no room for it yet: the range rows of
the specification are held on the extracted DCO, which is not drawn.

## Power at 2.0 GHz, typical corner

| part | mW | source, run |
|---|---|---|
| whole loop, both supplies (not yet locked) | 13.45 | transistors, closed-loop run above |
| dco + dco_dac | about 8.1 | schematic, tuning deck by hand |
| each cml_div2 | 1.98 | schematic, dividers bench |
| cml2cmos | 0.49 | schematic, dividers bench |
| div456 | 0.03 | schematic, dividers bench |
| bgr (with the 150 uA it sources) | 0.78 | schematic, dividers bench |

## Logic

| figure | value | source, run |
|---|---|---|
| cells, flops, area after synthesis to the typical Liberty | 1426 cells, 111 flops, 18,100 um2 | `tclsh model/synth_logic.tcl` (Yosys; not the OpenROAD flow) |
| outputs unknown after reset, of bits read | 0 of 63 | `signoff sim signoff/jetrelock.toml reset` (Icarus) |

## Model (behavioural loop, placeholder block figures)

| figure | value | source, run |
|---|---|---|
| lock from 0.3% and +100 ps (cycles) | 15 | model, `tclsh model/run_model.tcl` with the placeholder gains 1.5 MHz/LSB and 15 ps |
| bandwidth, peaking of the tracking gear | 3.57 MHz, 0.92 dB | model, discrete-time estimate (measure/loopsim.py), not a simulated sweep |

These model figures use placeholder block figures, not the block benches at a corner; the
specification's model rows wait for the model bench.
