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

LOOP-TABLE

## Blocks

| block | figure | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| dco + dco_dac | lowest frequency, band 0 code 0 (GHz) | 1.218 | 1.000 | 1.381 | schematic, `signoff sim signoff/jetrelock.toml tuning` |
| dco + dco_dac | highest frequency, band 7 code 255 (GHz) | 3.235 | 2.474 | 4.102 | schematic, same run |
| dco + dco_dac | least overlap of adjacent bands (%) | 20.7 | 21.0 | 20.7 | schematic, same run |
| dco + dco_dac | oscillator gain at 2.0 GHz (MHz per LSB) | 1.20 | 0.70 | 2.11 | schematic, same run |
| dco + dco_dac | frequency settling after a 64-code step (ns) | 0.75 to 1.64 over the corners | | | schematic, benches/dco_settle.sp by hand |
| tdc | mean step (ps) | 15.37 | 15.08 | 16.05 | schematic, `signoff sim signoff/jetrelock.toml tdc` |
| tdc | monotonic | 1 | 1 | 1 | schematic, same run |
| tdc | centre, t(fb) - t(ref) at the 3 -> 4 code (ps) | -0.97 | -11.0 | +7.0 | schematic, same run |
| tdc | outputs valid after the later edge (ns) | 1.06 | 4.18 (a near-tie) | 1.14 | schematic, same run |
| bbpfd | decision turns from dn to up at (ps) | +3.0 | not run | not run | schematic, benches/bbpfd.sp by hand |
| dividers | highest input that all three ratios divide (GHz) | >= 4.0 | >= 4.0 | >= 4.0 | schematic, `signoff sim signoff/jetrelock.toml dividers` (sweep top 4.0) |
| dividers | chain delay, DCO-side edge to fb at 2.0 GHz (ps) | 602 | 842 | 438 | schematic, same run |
| bgr | ib_div at -40 / 27 / 125 C (uA) | 152.3 / 151.2 / 147.5 | 138.8 / 138.0 / 134.8 | 168.9 / 167.6 / 163.4 | schematic, benches/bgr.sp by hand |

The DCO's figures are those of the bare schematic. An extracted ring runs at 0.45 to 0.8 of its
bare schematic, so the slow corner's top of 2.47 GHz leaves no room for it yet: the range rows of
the specification are held on the extracted DCO, which is not drawn.

## Power at 2.0 GHz, typical corner

| part | mW | source, run |
|---|---|---|
| whole loop, both supplies, locked | POWER | transistors, closed-loop run below |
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
