# Closed loop: the loop bench took 44 minutes at tt

**Seen.** The first loop bench (benches/loop.tcl) printed no wall time and took about 44 minutes
of one ngspice thread at tt in the CI script's run: more than the 20 minutes planned.

**Cause.** Four things, measured on hand decks of the whole transistor loop at tt (20 and 40 ns
probes, `rusage all`): (1) the run itself costs about 2.0 s of ngspice a simulated ns: 2,036
time points in 20 ns (the 10 ps step limit; a 20 ps limit gave 2,030 accepted and 389 rejected
points, and trtol 20 or 40 changed nothing, so the step is not set by the truncation-error
tolerance), about 4 Newton iterations a point, and 83% of the time in device evaluation of 589
PSP103 MOSFETs (TDC 171, DAC 116, kit buffers 108, counter 54, BB-PFD 52), 71 HBTs and 72
kit resistors; reltol 2e-3 with vntol 1e-5 and abstol 1e-10 saved only 7% in iterations and
nothing in time, so the deck keeps the default tolerances. (2) The whole 18-point tuning deck
(about 6 minutes) ran to find one band and code. (3) Two pre-runs of the whole deck (32 and
52 ns). (4) Every node's vector was kept for the 500 ns run.

**Fix.** A tuning search of four points (two codes of band 3, then a pair 24 codes apart in the
band that centres the preset, by a secant step on the DAC's unit count; about 45 s), a TDC sweep
of 37 cycles at 6 ps (about 50 s), one pre-run of 42 ns (about 90 s; a second only where the
preset misses by more than 2 LSB), `.save` of the written vectors only, and `wall_s` printed.

**Run.** The reworked bench on the previous circuits and logic (hand run with the corner's
header, tt): 19.7 minutes, of which 16.3 in the 485 ns closed-loop run. With the TDC's
sense-amplifier flops (241 transistors against 171) the same bench took 24.6 minutes alone at tt
(`signoff sim signoff/jetrelock.toml loop --corner tt`, of which 20.7 in the run) and 28.3 in the
CI script's run with eight simulations at once. The run alone is the floor at this device count;
neither the 20 minutes first planned nor the 15 aimed for since is met.

**Later runs.** The CI script's run on a clean clone of 37e3d50 (2026-12-19; the DCO drawn and
simulated extracted, 198 devices in its extraction against 144 in its schematic, 8 ps step
limit): 63.2 minutes at tt, 59.1 at slow and 79.0 at fast, with the CI's other benches sharing
the 8 cores. Still over the 15 minutes asked at tt; not met.

## 2026-12-20: toward 30 minutes at tt

**Seen.** The CI script's last run: 59.1 / 56.1 / 75.9 minutes at tt / slow / fast; at fast the
TDC deck beside the tuning search 370 s, the pre-run 358 s, the 45-cycle run 3,773 s. The
unchanged bench by hand on 2026-12-20 (`signoff sim signoff/jetrelock.toml loop --corner tt`,
run build/sim/base_tt, with about nine simulations of other blocks on the 8 cores, load average
9): 61.0 minutes (wall_s 3,657), of which tuning search 110 s (two decks of 55 s), TDC deck
277 s (beside it), logic builds about 14 s each, pre-run 271 s, run 3,052 s.

**Cause.** In a loop deck (tt, 20 ns, alone) every time point sits at the 8 ps step limit with
3.83 Newton iterations a point, and 83 % of the time is device evaluation (PSP103 alone 63.5 %),
9 % the LU factor; the deck used Sparse 1.3. The deck's 697 MOSFETs by block: TDC 241, DAC
113, DCO (its extraction) 106, the logic's 26 output buffers in the top netlist 104, counter
54, BB-PFD 52, bandgap 14, level shifter 5, CML dividers 4, the bench's reference buffer 4.
Beside that, the TDC deck (277 s at tt) ran longer than the tuning search (110 s) that it ran
beside, and the pre-run waited for both.

**Fix.**
- `.options klu` on the loop deck (the pre-run and the run).
- The dco simulated from its extraction with the parallel MOSFET fingers merged (the dco's
  `extracted` in the sign-off configuration, written by layout/build.sh with
  layout/merge_fingers.tcl from Magic's extraction of the drawn block: 106 MOSFETs into 52,
  the same nets and all 752 capacitors). The deck then held 643 MOSFETs. Withdrawn after the
  CI script's run of debd25f (2026-12-20): the noise budget's held-point decks lost their
  operating point on the merged netlist at tt and slow (docs/failures/dco-merged-extraction-op.md),
  so the sign-off simulates the unmerged extraction again (697 MOSFETs) and the 6 % goes.
- The pre-run starts as soon as the tuning search ends, beside the TDC deck, with a logic
  build from the presets alone; the run's logic, with the gains from the TDC's step, is built
  while the pre-run runs. In reset the logic's gains play no part: the pre-run deck of run
  build/sim/base_tt with a logic built with the default gains wrote a waveform table
  byte-identical to the one with the run's gains (build/scratch/pre_gains, 2026-12-20, tt).
- Each stage's wall time is noted in the bench's log (`stage`).

**Accuracy.** The merged extraction moved the tuning search's four frequencies at tt by +19,
-52, +30 and +25 ppm (2.10714 / 2.29180 / 1.98587 / 2.02160 GHz before, 2.10718 / 2.29168 /
1.98593 / 2.02165 GHz after; 1/25 of an LSB), which put the searched preset at 196 instead of
197; the pre-run moved it to 200 as before. The phases bench at tt without mismatch gives the
same 0.39 ps spacing error on it (run build/sim/phases_merged_tt). The pre-run decks of runs
build/sim/base_tt and build/sim/base_fast by hand (build/scratch/ab_*, fab_*), each old and new
deck side by side under the same load:
  tt, KLU alone: 2.001006198 GHz and feedback edge 37.14807492 ns, equal to the last digit
      printed (edge within 0.1 fs) to Sparse's;
  tt, KLU and the merged dco: 2.001013590 GHz (+3.7 ppm, 0.005 LSB), 207 s of CPU against
      246 s (wall 270 against 310 s);
  fast, KLU and the merged dco: 1.993487994 GHz against 1.993240930 GHz (+124 ppm, 0.12 LSB
      of the fast corner's 2.09 MHz), the feedback edge after 30 ns 0.48 ns later (about one
      DCO cycle: the ring's start-up), 269 s of CPU against 323 s (wall 426 against 487 s).
  fast, KLU alone: 1.993241547 GHz (+0.3 ppm) and the edge within 1 fs: the fast corner's
      +124 ppm is the merged fingers' (258 s of CPU, on its own under a lighter load, not
      comparable with the pairs above).
The pre-run measures both in the deck that runs the loop, so the run is aligned to its own
frequency and edge.

**Tried and withdrawn.** The TDC's two dummy loads as bare inverters (the kit buffer's input
stage: 4 MOSFETs and a resistor fewer). The tdc bench at tt gave step 20.07 ps, centre +1.94 ps,
steps 19.88 to 20.21 ps (run build/sim/tdc_dummy_tt), but the loop bench's own TDC sweep moved
its last transition by one 6 ps grid step: step 21.09 against 20.10 ps at tt (run
build/sim/after_tt_dummy), which changes the loop's gains. The whole-cell dummies stay.

**Not built.**
- One transient in place of the pre-run and the run: the preset is a parameter compiled into
  the d_cosim logic (model/cosim.tcl), and the pre-run moved it in both runs at tt (by 3 LSB
  in run build/sim/base_tt, by 4 in build/sim/after_tt), which needs another logic build and so
  another deck. The reference (a B-source) and the reset release could be moved in a stopped
  transient through a node voltage that `alter` sets, but the preset can't until the logic
  takes it from an input.
- The DAC's 22 hv inverters (44 MOSFETs): each bit reaches the DAC through a kit buffer and
  then the cell's own hv inverter. Driving the line with a kit inverter and dropping the DAC's
  inverter inverts every DAC port's sense (or, kept, the logic's codes), and every deck that
  drives the DAC's ports through kit buffers (benches/tuning.sp, benches/dco_settle.sp, and
  the loop's tuning search through the tuning deck) and the logic would need the inverted
  sense at the same time.
- The BB-PFD's arbiter (two NAND2 and two inverters of the 28 devices of arbiter and catch
  latch): the decoder reads up and dn only at a saturated TDC code (more than 3.5 steps, about
  70 ps), so a catch latch set at the first edge (s = NOR(bu, dnp), r = NOR(bd, upp)) would do
  there, at the cost of a dead band of the latch's minimum set pulse around zero; 8 MOSFETs
  (1.2 % of the deck's) for a new characterisation of the block at three corners.

**Run.** The bench with these changes at tt (`signoff sim signoff/jetrelock.toml loop --corner
tt`, run build/sim/after_tt, 2026-12-20, transistors with the extracted dco, load average 8 to
10 from other simulations): 54.3 minutes (wall_s 3,256) against 61.0 for the unchanged bench
in the same conditions an hour earlier (build/sim/base_tt): tuning search 181 s, TDC wait after
it 220 s (its deck 400 s), pre-run 63 s after that (its deck 268 s, beside the TDC deck), run
2,756 s against 3,052 s, model and agreement 26 s. Figures: lock_cycles 10 (10 before),
hold_err_steps 0.239 (0.219), power_mw 16.455 (16.461), start_error_ps 101.1 (100.4),
model_error_pct 11.74 (12.31), tdc_step_ps 20.1003 and centre -10.8737 ps (the same), preset
200 (the same). Not run after the changes: fast (its unchanged bench took 81.0 minutes in the
same conditions, build/sim/base_fast: lock_cycles 10, hold_err_steps 0.285, power_mw 20.14,
model_error_pct 19.47) and slow.

**Not met.** 30 minutes at tt. Where the time goes (the after run): 85 % in the 45-cycle run
deck, whose cost is set by its 643 MOSFETs and 84 HBTs evaluated at every Newton iteration of
every 8 ps point; the rest is the tuning search and the pre-run in series (about 4 minutes)
and the model. These wall times were taken on a machine with 8 to 10 simulations at once; the
side-by-side pre-run decks give the change's share without that noise: -16 % of CPU at tt and
-17 % at fast for the whole deck, the TDC wait gone from the path at both.

## 2026-12-20 (later): measured, not yet taken

- **The logic's 26 output drivers as kit inverters.** pll.spice gives each logic output a kit
  sg13g2_buf_1 (four MOSFETs). A probe of the pre-run deck at tt (run build/sim/land/loop_tt of
  58c3dac, its first 20 ns, by hand in build/invx, one thread each, two at once on a machine with
  four other simulations) with every sg13g2_buf_1 of pll.spice replaced by sg13g2_inv_1 and the
  co-simulated logic's output bridge inverted (out_low 1.2 V, out_high 0 V), so that every analog
  input sees the same level from a kit inverter's output stage: 74.9 s of analysis against 84.4 s
  (-11.4 %), 52 MOSFETs fewer. The divider output's mean over the 20 ns moved from 1.5105 to
  1.5113 V (the ring's enable one inverter delay earlier). Not taken in this commit: it changes
  the deck that the loop rows are signed on, and the three corners' loop runs (about 55 minutes
  each) and the model bench's logic output delay (blocks.tcl) have to be run again with it.
- **The slow corner on Sparse** (docs/failures/loop-klu-operating-point-slow.md): the loop bench
  at slow by hand, with four other simulations on the cores (run build/sim/land/loop_slow2):
  57.5 minutes (wall_s 3,449).

## 2026-12-20 (evening): the logic's drivers as inverters, taken

- **Change.** circuits/pll.spice takes each of the logic's 26 codes and enables into its block
  through one kit sg13g2_inv_1 (the kit buffer's output stage) in place of an sg13g2_buf_1; its
  ports b0_n .. s1_n are the inverters' inputs, which the co-simulated logic drives with the
  complement (model/cosim.tcl -drive inverter: the 26 driven nets through a dac_bridge from vdd
  for 0 to 0 V for 1). 52 MOSFETs fewer in the loop deck (645 against 697). The model bench's
  divider-chain deck (benches/blocks.tcl, chain) drives the same ports with the complements,
  and its tco deck loads the logic's output flop with the inverter's input. The tuning deck
  keeps its kit buffers (its derived decks, the noise budget's among them, enable the ring
  through them), so the model's DAC delay, measured from a buffer's input, counts the buffer's
  first stage (one small inverter) more than the loop deck's path has.
- **Runs** (`signoff sim signoff/jetrelock.toml loop --corner C`, runs build/sim/inv_tt and
  build/sim/inv_fast and build/sim/inv_slow, 2026-12-20, transistors with the extracted dco,
  load average 3 to 9 from other simulations; in brackets the CI script's run of e77a73c, 8
  benches at once):

  | | tt | slow | fast |
  |---|---|---|---|
  | pre-run: frequency at the searched preset | 2.000983 GHz (2.001006) | 2.003943 GHz (2.003942) | 1.993221 GHz (1.993242) |
  | pre-run: feedback edge after 30 ns | 37.090 ns (37.148) | 38.645 ns (38.715) | 36.850 ns (36.900) |
  | preset | 200 (200) | 154 (154) | 219 (219) |
  | lock_cycles | 10 (10) | 10 (10) | 9 (9) |
  | hold_err_steps | 0.253 (0.236) | 0.450 (0.696) | 0.372 (0.284) |
  | power_mw | 16.459 (16.460) | 13.378 (13.38) | 20.143 (20.14) |
  | model_error_pct | 9.80 (8.43) | 13.33 (12.82) | 17.58 (17.41) |
  | closed-loop run, wall | 2,696 s (2,790) | 2,404 s (2,991) | 3,449 s (3,504) |
  | bench, wall | 50.7 min (56.2) | 46.5 min (60.0) | 66.6 min (70.9) |

  The feedback edge comes about 55 ps earlier (the ring's enable one inverter stage earlier);
  the pre-run aligns the reference to it, so the start error stays near 100 ps (100.2 / 103.8 ps at tt / fast). The
  wall times were taken under a different load from the CI run's and are not a measure of the
  change alone; the 20 ns probe of the same decks side by side gave -11.4 % of analysis time.
  The loop deck now prints its analysis time, time points and Newton iterations (rusage) for
  later comparisons.
- **The model bench with the inverters** (its chain deck and tco deck as above, with the model
  bench's band-reach change; `signoff sim signoff/jetrelock.toml model --corner C`, runs
  build/sim/model_tt, model_slow, model_fast, 2026-12-20, three at once beside a logic run): at
  tt tco 204.6 ps (202.8 through the buffer's input) and twake 8.0688 ns (8.0953); relock
  0.193 / 0.343 / 0.263 us (0.143 / 0.333 / 0.263), cold start 6.642 / 5.812 / 8.152 us,
  bandwidth 2.811 / 2.976 / 3.501 MHz, peaking 0.595 / 0.292 / 0.491 dB, rj 9.306 / 9.373 /
  9.979 ps, spur -35.28 / -39.87 / -39.68 dBc (the stretch row, -36.60 at tt before): every row
  met as before (relock_fast, a stretch row, missed at slow as before). The wake's first
  compared edge moves with twake, so 26 ps of it moved the typical relock by five reference
  cycles, inside the row.
- **Why fast is the longest.** The first 20 ns of each run deck (build/probe_tt, build/probe_fast:
  the decks of runs build/sim/inv_tt and inv_fast cut at 20 ns, `rusage all`, one thread each,
  two at once with about three other simulations on the cores, 2026-12-20): tt 2,524 accepted
  points and 9,619 Newton iterations (3.81 a point) in 95.4 s of analysis, of which 83.0 s
  device evaluation (matrix load) and 6.0 s LU factor; fast 2,527 points and 12,750 iterations
  (5.05 a point) in 117.3 s, 102.9 s of it device evaluation. Both sit at the 8 ps limit and cost
  about 9.5 ms an iteration; the fast corner needs a third more Newton iterations a point.
- **Not met.** 30 minutes at tt alone: the run deck's 645 MOSFETs and 84 HBTs at every Newton
  iteration of every 8 ps point remain the floor; the fast corner's bench (66.6 minutes here)
  stays the sign-off's longest.

## 2026-12-21: the tuning search on KLU, the pre-run with the TDC reduced to its inputs

- **Seen.** In the CI script's run of 1b72716 the loop bench at fast spent 338 s in the tuning
  search and 410 s in the pre-run before its 45-cycle run (3,135 s), with about 13 processes on
  the 8 cores during the first stages; at tt 198 s and 166 s (the pre-run beside the TDC deck).
- **Cause.** (1) The search's decks replace the tuning deck's control block, and with it the
  tuning bench's `option klu` after each reset: they ran on Sparse at every corner. (2) The
  pre-run simulated the whole TDC (241 of the deck's 645 MOSFETs) for figures that the TDC does
  not act on: with the logic in reset, the detector's outputs go nowhere, and the TDC touches ref
  and fb only through its input stages.
- **Fix.** (1) The search's decks take the tuning bench's solver: `option klu` after each reset
  at tt and fast, Sparse at slow (and the save list set again after each reset). (2) The
  pre-run's netlist (prerun_netlist) keeps of the TDC its two input stages on each side, the fb
  entry resistor, the first cell of each line and those nets' wire estimates, and holds q0..q6 at
  vss through 1 kOhm; the BB-PFD stays whole (its inputs' load depends on its state). The
  closed-loop run simulates the whole TDC as before.
- **Accuracy.** The pre-run decks of the CI script's run of 1b72716 (the same presets and logic),
  run again by hand with only the netlist reduced (hand decks outside the tree, one
  thread each, 2026-12-21, other simulations on the machine), against that run's own pre-run
  figures (measure.loopbench on both tables):

  | | tt | slow | fast |
  |---|---|---|---|
  | frequency, whole TDC | 2.000982722 GHz | 2.003943254 GHz | 1.993221447 GHz |
  | frequency, reduced | 2.000982524 GHz (-0.1 ppm) | 2.003943074 GHz (-0.09 ppm) | 1.993228652 GHz (+3.6 ppm, 0.003 LSB) |
  | feedback edge after 30 ns, whole | 37.0904218 ns | 38.6448394 ns | 36.8498846 ns |
  | the same, reduced | +0.05 ps | +0.004 ps | -0.43 ps |
  | reference edge after 30 ns | equal | equal | -0.05 ps |
  | analysis time, reduced | 144.7 s | 169.6 s | 184.7 s |

  The fast corner's 0.43 ps is 2 % of its 18 ps TDC step, in the start's phase error, which the
  run measures on its own deck (start_error_ps) and the model starts from. The search on KLU
  gave the CI run's four frequencies at fast to the six digits printed, the same band, preset
  and oscillator gain (2.08544 against 2.08545 MHz/LSB) and the same trimmed gains.
- **Run.** The bench with both changes at fast (`signoff sim signoff/jetrelock.toml loop --corner
  fast --out build/sim/v2_fast`, 2026-12-21 00:16 to 01:09 UTC, transistors with the extracted
  dco, load average 6 to 9 from other simulations), against the CI script's run of 1b72716 in
  brackets: tuning search 163.6 s (338), TDC wait after it 59 s (14), pre-run 152.7 s after that
  (410; its deck 197 s beside the TDC deck), closed-loop run 2,777 s (3,135), wall_s 3,171
  (3,930). Figures: lock_cycles 9 (9), hold_err_steps 0.450 (0.372), power_mw 20.144 (20.143),
  start_error_ps 104.07 (103.77), model_error_pct 18.19 (17.58), preset 219 (219), the same
  TDC step and centre and the same trimmed gains. The start's 0.3 ps moved the bang-bang
  loop's later decisions: the hold figure and the agreement moved within their rows (2 steps,
  20 %), as the same bench's repeated runs under other changes of a fraction of a picosecond
  have moved them before (0.28 to 0.37 steps, 17.4 to 19.5 %). The wall times were taken
  under a different load from the CI run's; the stages' shares say where the time went. tt and
  slow were not run by hand with these changes.
- **In the CI script's run of e980194** (clean clone, 2026-12-21 02:46 UTC): the stages before
  the closed-loop run took 473 / 540 / 586 s at tt / slow / fast against 526 / 563 / 763 s in the
  run of 1b72716; the figures at tt and slow came out as there (hold 0.253 / 0.450, agreement
  9.82 / 13.35 %) and at fast as in the hand run above (0.450, 18.19 %). The whole bench took
  59.1 / 62.1 / 72.7 minutes: the host ran about a fifth slower than in the run of 1b72716 (the
  closed-loop run deck at tt, with the same 240,190 Newton iterations, 3,044 s of analysis
  against 2,500 s). **Not met:** 30 minutes at tt alone, 40 inside the CI run.
