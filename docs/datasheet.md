# jetrelock datasheet (first cut)

8-phase all-digital PLL clock IP, IHP SG13G2. 100 MHz reference; output 100 MHz x N with N = 16,
20 or 24 (1.6, 2.0, 2.4 GHz). CMOS at 1.2 V, HBT and sg13_hv blocks at 2.5 V, each 5% either way;
junction -40 to 125 C.

Every figure is tagged with its source: **transistors** (the closed loop or a block bench on the
kit's devices), **schematic** (a block's netlist with junction areas and estimated wire loads),
**extracted** (the drawn layout; nothing is drawn yet, so no figure here is extracted) or
**model** (the behavioural loop). Each names the run that made it. A figure with no run is not
given. Random jitter is a model **estimate** from simulated sensitivities and device noise (the
noise budget, docs/noise.md); a noiseless transient is never random jitter. "CI run" below is the CI script's run on a clean clone, 2026-12-19
(`bash .ci/run`, which runs `signoff run signoff/jetrelock.toml`).

## Closed loop (transistors)

At 2.0 GHz (N = 20) from preset codes 0.3% fast and a phase error of about +100 ps, 45 reference
cycles (benches/loop.tcl; "locked" = within +-2 TDC steps from that cycle to the end), with the
wire estimates of pll.spice, the logic's input pins on the detector outputs (16 fF each), and
the TDC's step and centre measured in the same surroundings. Run: the CI script's run of commit
b26e37d on a clean clone, 2026-12-19 (bench loop, 8 ps step limit).

| figure | tt | slow | fast | source, run |
|---|---|---|---|---|
| reference cycles to lock (limit 30) | 10 | 10 | 11 | transistors, that run |
| largest phase error over the last 15 of 45 cycles (TDC steps; limit 2) | 0.29 | 0.37 | 0.38 | transistors, same run |
| phase error at the first compared edge (ps) | 100.3 | 100.1 | 103.9 | transistors, same run |
| preset's frequency offset from 2.0 GHz (%; the row asks 0.3) | +0.312 | +0.308 | +0.318 | transistors, same run |
| TDC step, centre in the loop's surroundings (ps) | 20.10, -10.87 | 22.11, -15.55 | 18.04, -0.82 | schematic, the loop bench's TDC deck, same run |
| power from both supplies over the last 15 cycles, locked (mW; limit 30 at tt) | 13.81 | 11.49 (not a row) | 17.00 (not a row) | transistors, same run |
| the model from the same start: largest difference, % of the transistors' peak (limit 20) | 10.98 | 8.29 | 15.05 | model against transistors, same run |
| wall time of the loop bench (min) | 68.1 | 62.4 | 91.3 | same run (each ngspice run on one thread; the corners' benches and hand runs of the model bench and of probe decks sharing the 8 cores) |

The TDC's centre in the loop's surroundings (the reference's kit buffer, the wire estimates,
the BB-PFD and the logic's pins on its inputs and outputs) lies below the one that the same
sweep gives in the tdc bench's surroundings (+2.97, -3.03 and +3.00 ps at tt, slow and fast in
the CI script's run of e9b9932): by 13.8, 12.5 and 3.8 ps. With the bench's centre the
transistor loop had settled about 0.8 steps off the model's lock point at slow and the
agreement row missed there (20.07 %, the CI script's run of e9b9932).

## Blocks

| block | figure | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| dco + dco_dac | lowest frequency, band 0 code 0 (GHz) | 1.252 | 1.154 | 1.271 | schematic (wire estimates in), `signoff sim signoff/jetrelock.toml tuning` at each corner by hand (2026-12-19, the ring redesigned for its extraction) |
| dco + dco_dac | highest frequency, band 7 code 255 (GHz) | 4.255 | 3.269 | 5.371 | schematic, same runs |
| dco + dco_dac | least overlap of adjacent bands (%) | 21.4 | 21.4 | 21.2 | schematic, same runs |
| dco + dco_dac | where 2.0 GHz falls (band, fine code) | 1, 146 | 2, 200 | 0, 224 | schematic, same runs (the kdco points' centre) |
| dco + dco_dac | oscillator gain at 2.0 GHz (MHz per LSB) | 2.01 | 1.31 | 2.94 | schematic, same runs |
| dco + dco_dac | supply pushing at 2.0 GHz, vcc +-50 mV (MHz/V) | -4.9 | | | schematic, the tuning bench at tt by hand (2026-12-19) |
| dco + dco_dac | frequency error 20 ns after enable (%) | 0.0028 | 0.0014 | 0.0022 | schematic, benches/dco_settle.sp by hand at 2 ps steps (tt band 1, slow band 3, fast band 0, codes 96 and 160), `python3 -m measure.settle` |
| dco + dco_dac | frequency error 20 ns after a 64-code step, up / down (%) | 0.0018 / 0.0029 | 0.0007 / 0.0013 | 0.0095 / 0.0024 | schematic, same runs |
| dco_dac | gate line's time constant over the codes (ns) | 5.2 to 5.5 | 6.8 to 7.0 | 4.3 to 4.6 | schematic, a small-signal run by hand (1 uA AC into ib, tau = 1 / (2 pi f-3dB); bands 0, 3, 7) |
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

The DCO's figures are those of the schematic with wire estimates from a floorplan sketch (6 fF
a ring node; circuits/dco.spice), not of a drawn ring: the range rows of the specification are
held on the extracted DCO. The ring was redesigned for that extraction: twice the current at
half the load (the slow corner's top was 2.46 GHz before), both tail mirrors of one kind
(npn13G2v with the same degeneration), two identical followers on every ring node, and buffers
whose input corner lies near 0.2 GHz (docs/failures/dco-extraction-margin.md). The oscillator
gain is over the first-cut 1.5 MHz per LSB at tt and fast: 8 bands of 255 fine codes can't
cover 1.5 GHz at fast and 3.0 GHz at slow with a finer LSB (circuits/dco_dac.spice). The TDC's margin under
mismatch is thin (three of the ten samples have a step of one 4 ps grid point:
docs/failures/tdc-mismatch-monotonic.md).

## Power at 2.0 GHz, typical corner

| part | mW | source, run |
|---|---|---|
| whole loop, both supplies, locked (last 15 cycles) | 13.80 | transistors, CI run (bench loop, tt) |
| dco + dco_dac | about 10.9 | schematic, benches/dco_alone.sp by hand (dco 10.47 with its tuning currents from vcc) plus the DAC's 150 uA reference |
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
schematic (benches/blocks.tcl), then the model around the compiled logic with its calibration
on and its gains designed at the typical corner and trimmed, then the noise budget with the
gains untrimmed. Runs: `signoff sim signoff/jetrelock.toml model --corner C`, 2026-12-19, by
hand (model; block figures schematic).

| figure | tt | slow | fast | limit |
|---|---|---|---|---|
| cold start, reset release to lock (us) | 6.752 | 9.012 | 7.372 | <= 10 |
| relock from standby after 10 C (us) | 0.383 | **0.603 (unmet)** | 0.153 | <= 0.5 (stretch 0.3) |
| closed-loop bandwidth after trim (MHz) | 3.201 | 1.918 | 3.391 | 1.5 to 5 |
| peaking after trim (dB) | 0.31 | 0.223 | 0.492 | <= 1.5 |
| random jitter, 10 kHz to 50 MHz, no trim (ps rms; **estimate**) | 8.28 | 9.50 | 9.12 | <= 10 at slow |
| largest spur of the locked output phase (dBc) | -40.5 | -42.4 | -41.9 | <= -35 (stretch) |
| bench wall time, one thread (s) | 1365 | 1089 | 1411 | |

After the model's hold fix (the held phase without a jump, docs/failures/model-pin-discontinuity.md)
the same bench by hand at tt and slow, 2026-12-19 (model): cold start 6.802 / 8.962 us, relock
0.383 / **0.543 (unmet)** us, bandwidth 3.324 / 2.150 MHz, peaking 0.326 / 0.231 dB, jitter
8.28 / 9.50 ps, spur -40.05 / -40.37 dBc; at fast, in the spec stage of the CI script's
clean-clone run of 884f12c (which gave the same figures at tt and slow): 7.332 us, 0.143 us,
3.565 MHz, 0.436 dB, 9.12 ps, -41.94 dBc. The table above is from before that fix.

Bandwidth and peaking come from the model's response to a sinusoidal phase modulation of the
reference (eleven tones, 0.5 to 8 MHz, 1.25 TDC steps), not from a formula
(docs/failures/model-bandwidth-amplitude.md for the amplitude). The jitter is an estimate from
the ring's impulse sensitivity and `.noise` at its bias points through the cycle, the DAC's
current noise, the TDC's quantisation, the modulator's dither and an assumed reference
(docs/noise.md); at slow: ring 8.49, DAC 3.96, TDC 1.33, modulator 0.82, reference 0.11 ps.
The relock at slow misses (docs/failures/model-relock-slow.md).

![phase noise by source, slow corner](phase_noise_slow.png)

The picture is drawn by measure/noise.py in the model bench's run at slow above (model
estimate): the ring's and the DAC's noise free-running (dotted) and through the loop, the TDC,
the modulator and the reference.

Block figures the model bench measured (benches/blocks.tcl in those runs; schematic):

| figure | tt | slow | fast |
|---|---|---|---|
| TDC step, centre (ps) | 20.07, +2.97 | 22.03, -3.03 | 18.07, +3.00 |
| band nearest 2.0 GHz, its frequency at code 128 (GHz), gain (MHz/LSB) | 2, 1.988, 1.203 | 5, 1.983, 0.693 | 1, 2.119, 1.967 |
| DCO drift for the row's 10 C change (%) | -0.867 (+10 C) | +1.203 (-10 C) | -0.458 (+10 C) |
| divider chain delay at 2.0 GHz (ps) | 477.5 | 685.7 | 339.6 |
| first fb edge after the dividers' restart (ns) | 6.849 | 9.718 | 6.439 |
| DAC and ring settling after a 16-LSB step: time constant, delay (ps) | 386, 267 | 557, 310 | 283, 277 |

