# The model bench: 14 to 20 minutes a corner, against 15 asked

**Seen.** The model bench (benches/model.tcl) by hand, `signoff sim signoff/jetrelock.toml model
--corner C` on 1f87ece (2026-12-20, the dco extracted, the other blocks schematic, with about
eight other simulations on the 8 cores): wall_s 837 s at tt, 1,074 s at slow and 1,180 s at fast
(14.0 / 17.9 / 19.7 minutes). Asked: at most 15 minutes a corner. Met at tt only.

**Where the time goes** (the same runs, each deck's ngspice wall time; the bench runs two decks
at once):
- The blocks stage (benches/blocks.tcl, every block measured again at the corner, since benches
  share no results): 499 / 612 / 704 s of wall time at tt / slow / fast for 974 / 1,207 / 1,339 s
  of ngspice. Its longest decks are the two band decks of the tuning (tune_a, tune_b: 228 and
  230 s at tt, 282 and 279 at slow, 370 and 363 at fast; the ring with its DAC, bandgap and
  first divider at codes 32 and 224 of each of the eight bands, four bands a deck, one
  transient a point), then the TDC sweep (193 / 240 / 189 s), the chain deck
  (the dividers from the DCO to fb at 2 GHz, 182 / 227 / 235 s), the drift deck (61 / 79 / 76 s)
  and the code-step deck (52 / 71 / 73 s).
- The model and noise stage: 339 / 462 / 476 s, the noise budget's two decks (ISF kicks beside
  the 16 held phases, 326 / 405 / 462 s from start to end with their waits) on one place, the
  bandwidth tones (135 / 172 / 142 s) and then the relock run (157 / 246 / 214 s) on the other.
  The relock run holds the cold start (reset, band search, trim, lock) before its standby.

**Cause.** The blocks stage is the model's parameter measurement at the corner, and it needs
the ring on transistors at 16 points for the bands' lines (each point must settle past the
extracted ring's self-heating drift: docs/failures/dco-extracted-self-heating.md) and the TDC's
seven transitions on a 6 ps grid; the noise budget's held phases are sixteen `.noise` runs of
the ring with its DAC and bandgap. With two decks at once the wall time is about half of the
ngspice time, and the two places are full from start to end.

**Not met.** 15 minutes at slow and fast. Not tried: fewer held phases in the noise budget
(12 of the cycle in place of 16) or shorter settling windows in the band decks; each would need
an accuracy study of its own against the present figures at the three corners.

## 2026-12-20: the bands that the calibration reaches, not all eight

**Seen.** The model bench, one run at a time, on 22adbe7 (`signoff sim signoff/jetrelock.toml model --corner
C`, 2026-12-20, by hand, the dco extracted, the other blocks schematic; other benches shared the
8 cores, load 2 to 9): wall_s 768 / 1,008 / 1,076 s at tt / slow / fast (12.9 / 16.9 / 18.0
minutes by `time`), against 15 minutes a corner in CI, about 12 alone. Each deck's ngspice
time (s) at tt / slow / fast: tco 5 / 5 / 6, bbpfd 25 / 26 / 20, the two band decks 190 + 183
/ 231 + 224 / 285 + 283, chain 141 / 186 / 230, tdc 155 / 192 / 173, step 45 / 69 / 72, drift
45 / 76 / 76; then the bw run 116 / 167 / 138 (and 24 / 29 / 22 s for its figures, read from a
table of a million rows), the noise budget's period run 48 / 78 / 79, its ISF run 299 / 340 /
360, its noise run 155 / 247 / 176 (the transient 80 / 79 / 86 s, the sixteen held phases 3.5 /
10.5 / 5.6 s each), the relock run 45 / 53 / 42. Blocks stage 397 / 515 / 612 s, model and noise
stage 371 / 493 / 464 s. The bench took 6 / 6 / 11 % more than half its ngspice time (1,452 /
1,894 / 1,941 s): the rest is the figures' Python (24 s for the bw run's alone), the logic's
build (12 to 18 s) and, at fast, the chain deck outlasting the TDC's by 57 s: the schedule keeps
both places nearly full, and only less simulation shortens it much. The model and noise stage is bound by the longer of the
noise budget's period and ISF runs (347 / 418 / 439 s in a row) on one place and the bw, noise
and relock runs with their figures (about 350 / 506 / 380 s) on the other.

**Cause.** Half the blocks stage's ngspice time was the sixteen band points (codes 32 and 224
of all eight bands), though the model reads a band's line only while its band voltage decodes
to that band: the logic's search (rtl/jetrelock_seq.sv, SRCH) tries band 4, then 2 or 6, then
an odd band, counts band 0 only where no trial was kept, then takes b or b + 1, and the trim
moves the band by one at most, toward the target. At tt the search never leaves bands 2 .. 4,
at fast bands 1 .. 4: bands 5 .. 7, the dearest points (a point's cost rises with its
frequency), were simulated for nothing.

**Fix.** benches/blocks.tcl measures the bands one deck a point and queues them as the search's
path comes to light (measure.blocks reach): band 4 and the preset band first, then each trial
that the measured lines lead to, both ways where a band's code-128 frequency lies within 3 % of
the target (the search's count over 64 cycles is quantised by 1.6 %, and the relock's 10 C
asleep moves the ring by up to 1 % at slow, where a new search could run), b and b + 1, the
trim's move where the preset falls within that margin of 8 .. 247, and every band between (the
model's band voltage passes through the bands between two trials). The other bands' lines are
0 Hz in blocks.par, named there as not measured, and benches/model.tcl fails a model run whose
band leaves the measured run while its dividers run (measure.blocks bandcheck on each run's
table), from the calibration's first BIAS state on. Before BIAS, while the logic is held in
reset (the first 13 ns), the model's band voltage rises from 0 to the preset band 3 with the
dividers on, so the model does integrate bands 0 .. 2 there; BIAS then stops the dividers and
the model's DCO pulls its phase to where their restart puts it (1 ps time constant), whatever
it was: with bands 0 and 1 at 0 Hz the relock and bw tables from 50 ns on were the same, row for
row (353,085 and 1,088,244 rows), as the baseline's with every band measured (tt, the runs
below; one row more before 50 ns). The bands measured: 2 .. 4 at tt (6 points), 2 .. 6 at slow
(10: band 4 lies 0.9 % under the target there, so both ways are followed), 1 .. 4 at fast (8).
Each measured point, in a deck of its own, gave the same frequency as in the eight-point decks,
to the printed 1 kHz, and blocks.par's measured lines and every other block figure were the
same to their seven digits at tt and slow.

**Accuracy.** Nothing is shortened: the measured bands' points, the other decks and the model
and noise runs are the same simulations. The rows and times, old (every band, 22adbe7) and new
(the bands reached), each corner one run at a time with other benches on the cores:

| figure (s for the times) | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| coldstart_us | 6.5920 | 6.5920 | 5.6720 | 5.6720 | 8.2320 | 8.2320 |
| relock_us | 0.1430 | 0.1430 | 0.3330 | 0.3330 | 0.2630 | 0.2630 |
| bw_mhz | 2.728 | 2.728 | 3.002 | 3.002 | 3.365 | 3.365 |
| peaking_db | 0.519 | 0.519 | 0.281 | 0.281 | 0.446 | 0.446 |
| rj_ps | 9.30544 | 9.30544 | 9.37305 | 9.37305 | 9.97922 | 9.97922 |
| spur_dbc | -36.60 | -36.60 | -39.93 | -39.93 | -39.45 | -39.45 |
| tdc_step_ps | 20.172 | 20.172 | 22.189 | 22.189 | 18.217 | 18.217 |
| stage_blocks_s | 397.305 | 335.852 | 514.895 | 448.459 | 611.727 | 490.949 |
| stage_model_noise_s | 370.511 | 347.828 | 492.795 | 422.548 | 463.785 | 418.208 |
| wall_s | 767.816 | 683.68 | 1007.691 | 871.007 | 1075.513 | 909.158 |
| minutes by `time` | 12.9 | 11.4 | 16.9 | 14.6 | 18.0 | 15.2 |

(wall times depend on the other benches' load on the shared cores: the same decks ran up to
25 % apart between the two runs of a corner, e.g. the slow ISF run 340 s old, 300 s new.)

**Not met.** At most 15 minutes a corner in CI (about 12 alone): alone, with other benches on the
cores, the bench now takes 684 s at tt, 871 s at slow and 909 s at fast (against 768, 1,008
and 1,076), 11 to 16 % less; tt meets about 12 minutes alone, slow and fast do not. What is left
is simulation that every figure reads: at slow and fast the chain deck (173 to 240 s, not this
bench's to shorten), the TDC sweep, and the noise budget's ISF run and held phases, each of
which would need a study of its own.

**Not kept.** Fewer held phases in the noise budget, tried on the runs' own sixteen held points
(every second one, 8 phases, through measure.noise budget): rj_ps 9.305 -> 10.025 at tt,
9.373 -> 9.853 at slow: the ring's noise into p1 changes too fast over the cycle for eight
samples, and twelve (not a subset of sixteen) would need runs of their own. A schedule that
starts the noise budget's decks inside the blocks stage (they need only the band and the step
deck's code): with both places full from start to end in either form it would save about 20 s
at tt, against a second slot protocol between two scripts; not done. Not tried: shorter band
windows, fewer ISF kicks, fewer or shorter bandwidth tones (each changes a figure and needs its
own study at the three corners); the KLU solver for the ring decks (the tuning bench's record:
KLU moved its points by up to 103 ppm at fast, and its operating point failed at slow). A point
in a deck of its own ran 3 to 7 s longer than in the eight-point decks (24 to 28 s at tt, 34 to
41 s at slow, each deck reading the netlists and finding its operating point); the two codes
of a band in one deck would save part of that.

**Run.** By hand, 2026-12-20, `signoff sim signoff/jetrelock.toml model --corner C --out
build/sim/NAME -j 1` in the worktree (new: 840b16c) and in an unchanged copy of 22adbe7 (old),
one bench at a time, other benches on the 8 cores: old tt 18:46 to 18:59 UTC (load about 7),
new tt 20:36 to 20:48 (load 3); old slow 19:13 to 19:30, new slow 19:30 to 19:45 (load 8); old fast 20:01 to
20:19, new fast 20:19 to 20:35 (load 2 to 5). The planted fault (tests/faults/tdc_slow_resistor.patch
on a copy of 840b16c) at slow, 19:47 to 20:00: step 31.27 ps, rj_ps 10.9495 ps against its
limit of 10 (the jitter row missed, as the fault expects; relock 0.353 us, the stretch row
relock_fast missed with it, the other rows met), bands 2 .. 6, wall_s 728 s (12.2 minutes).

## 2026-12-21: one deck a band, the chain deck to its first fb edge, less kept and less tried

**Seen.** In the CI script's run of 1b72716 (2026-12-20, clean clone, 8 cores, the loop benches
and others beside it) the model bench took 1,020 / 1,137 / 1,142 s at tt / slow / fast (17.0 /
18.9 / 19.0 minutes), against at most 15 a corner in CI (about 12 alone), and its run with the
planted slow-cell fault at slow, the longest of the fault stage, 12.3 minutes. At slow its
blocks stage took 590 s (1,154 s of ngspice, two at once: the ten band points 41 to 52 s each,
the chain deck 233, the TDC sweep 258, drift 86, step 76, BB-PFD 33, tco 6), then the model and
noise stage 547 s: the logic's build (19 s, both places empty), the bw run (187 s) and then
the noise deck (273 s) and the relock run (55 s) on one place, the period run (77 s) and the
ISF run (387 s) on the other.

**Cause.** Time spent on what no figure reads:
- the chain deck ran 31 ns past en_div to trace the settled chain delay at its third fb edge
  (tdiv); the model's parameter from this deck is twake, en_div to the first fb edge (6.7 to
  9.7 ns at fast to slow), and no model parameter reads tdiv;
- a deck a band point: each deck read the netlists and found its operating point again;
- the model runs saved every node of the behavioural model (about 150 vectors a step, 1.6 GB
  in the bw run's million steps) for a table of eleven;
- each of the noise deck's 21 operating points after its transient (the 16 held points'
  noise runs, phase 0's op and ac, the three DAC noise runs) tried a plain Newton solve from the
  junction defaults first; it failed at every one at tt, slow and fast (the logs: "Starting
  dynamic gmin stepping" at every operating point of the deck), and gmin stepping (and source
  stepping after it, where it fails) starts again from zero volts;
- the model's figures read the bw run's table of a million rows line by line (18 s).

**Fix.**
- benches/blocks.tcl, chain deck: the run ends 13 ns after en_div (16 ns in all, against 34).
  The table up to the first fb edge was the same row for row as the 34 ns run's (all but its
  last row, at the new end; slow and fast, the decks of the CI run), and twake the same to its
  seven digits (9.617427 / 6.650676 ns at slow / fast). The bench prints the first edge's
  trace (tdiv_first, 812.8 ps at slow) in place of the settled delay (684.3 ps at slow in the
  CI run), which this bench no longer measures.
- benches/blocks.tcl, band decks: both points of a band (codes 32 and 224) in one deck, `reset`
  between them, as the eight-point decks had them: the same two tables byte for byte as a deck
  a point (slow, band 4, the CI run's decks), in 42 s against 26 + 24 s.
- model/run_model.tcl: `.save` of the table's eleven vectors: the same bw table byte for byte
  (slow, the CI run's deck), 123 s against 135 s run side by side, 0.3 GB against 1.6 GB.
- benches/noise.tcl: `option noopiter` after the noise deck's transient, so that its held
  points, phase 0's op and ac and the three DAC noise runs go straight to gmin stepping; the
  transient's own operating point, from which the ring starts, keeps its plain attempt. The
  held points' spectra differ in their last printed digits (the pivots of a fresh
  factorisation), rj_ps and every rj_<source>_ps were the same, and every other noise_ figure
  but noise_gamma_eff_dc, the effective ISF's mean (4.7032e-05 -> 4.70313e-05 of a gamma_eff_rms
  of 0.29959) (slow, the CI run's deck and ISF table: rj_ps 9.37315 both ways), the deck 207 s
  against 222 s run side by side. (A later try of the tuning deck's code drivers as kit inverters, not taken, stopped this
  noise deck at slow with and without noopiter: see the tuning bench's run-time note.)
- measure/model.py: the table read by numpy's reader (measure.logiccheck read_table: the same
  values and the same failures as the line-by-line reader), 5 s against 18 s for the bw table.

**Accuracy.** Every printed figure the same to its printed digits at the three corners, and
blocks.par the same file, comments and all; the relock and bw tables the same byte for byte as
the CI run's at tt, slow and fast. Old: the CI script's run of 1b72716 (its figures; f867fe0,
the commit before these changes, differs from it in benches/tuning.sp's pushing points only,
which these decks replace). New: this branch, each
corner one run at a time by hand, other simulations on the 8 cores.

| figure (s for the times) | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| coldstart_us | 6.6420 | 6.6420 | 5.8120 | 5.8120 | 8.1520 | 8.1520 |
| relock_us | 0.1930 | 0.1930 | 0.3430 | 0.3430 | 0.2630 | 0.2630 |
| bw_mhz | 2.811 | 2.811 | 2.976 | 2.976 | 3.501 | 3.501 |
| peaking_db | 0.595 | 0.595 | 0.292 | 0.292 | 0.491 | 0.491 |
| rj_ps | 9.30555 | 9.30555 | 9.37315 | 9.37315 | 9.97934 | 9.97934 |
| spur_dbc | -35.28 | -35.28 | -39.87 | -39.87 | -39.68 | -39.68 |
| tdc_step_ps | 20.172 | 20.172 | 22.189 | 22.189 | 18.217 | 18.217 |
| stage_blocks_s (CI) / alone | 513.2 | 237.6 | 590.2 | 334.0 | 627.6 | 350.6 |
| stage_model_noise_s (CI) / alone | 506.8 | 310.4 | 546.7 | 344.2 | 513.9 | 415.9 |
| wall_s (CI) / alone | 1,020.0 | 548.0 | 1,136.9 | 678.1 | 1,141.5 | 766.5 |

(The old wall times in the table are the CI run's, with the loop benches and others on the
cores.) Alone, one bench at a time by hand with other simulations on the 8 cores, old
(f867fe0, the commit before these changes, on a copy with the same build) and new (bb1e9b6),
with two unchanged decks as a measure of the load (the TDC sweep and the ISF run, s):

| run (slow) | wall_s | blocks stage | model and noise stage | blocks' ngspice | chain deck | band points | TDC sweep | ISF run |
|---|---|---|---|---|---|---|---|---|
| new, 00:32 | 678.1 | 334.0 | 344.2 | 648.7 | 75.7 | 270.2 (5 decks) | 162.1 | 261.7 |
| old, 01:23 | 678.0 | 356.8 | 321.2 | 688.5 | 148.9 | 267.3 (10 decks) | 154.9 | 221.7 |
| new, 01:37 | 616.8 | 277.7 | 339.1 | 536.2 | 66.9 | 225.2 (5 decks) | 134.9 | 234.6 |
| old at fast, 01:49 | 1,184.8 | 575.5 | 609.3 | 1,126.7 | 283.8 | 373.8 (8 decks) | 224.9 | 469.5 |
| new at fast, 00:57 | 766.5 | 350.6 | 415.9 | 684.7 | 100.7 | 280.7 (4 decks) | 161.5 | 334.1 |

The load moved the same decks by up to 18 % between these runs (the ISF run 222 to 262 s), as
much as the changes save: the chain deck halves (149 -> 67 to 76 s at slow), the band points
and the model and noise stage change by less than the load does. The blocks stage's share of
the bench fell from 53 % to 45 to 49 %. The old run at fast had the heaviest load of all (its TDC
sweep and ISF run 1.4 times the new run's): scaled by them, about 850 s against the new 766 s,
its chain deck about 200 s against 101; in the model and noise stage the bw, noise and relock
runs (about 320 s at slow) on one place now bind against the period and ISF runs (281 to 312 s)
on the other.

Where the new runs' time went: at slow the blocks stage 334 s (649 s of ngspice: the five band
decks 49 to 56 s, chain 76, TDC 162, step 51, drift 58, BB-PFD 26, tco 6), then the model and
noise stage 344 s: the logic's build 11 s, the bw run 116 s, the noise deck 172 s and the relock
run 40 s on one place (328 s), the period run 50 s and the ISF run 262 s on the other (312 s).
At fast the ISF chain binds: the period run 56 s and the ISF run 334 s (390 s from the build's
end) against the bw run 97 s, the noise deck 158 s and the relock run 33 s on the other place,
which then stood empty for the ISF run's last 103 s; at tt the blocks stage 238 s, the model and
noise stage 310 s.

The planted fault (tests/faults/tdc_slow_resistor.patch on a copy of bb1e9b6 and its build) at
slow: step 31.273 ps, rj_ps 10.9496 against its limit of 10 (the jitter
row missed, as the fault expects; relock 0.353 us, the stretch row relock_fast missed with it,
the other rows met: cold start 5.862 us, bandwidth 1.908 MHz, peaking 0.27 dB, spur -39.59
dBc), bands 2 .. 6, wall_s 594.5 s (9.9 minutes; 728 s on 840b16c): blocks stage 290 s, model
and noise stage 304 s.

**Not met.** At most 12 minutes alone at fast: 766 s (12.8 minutes; tt 548 s and slow 617 to 678
s meet it), and the bench alone at slow did not get measurably shorter than the old one under
the load of these runs (678 s both, an hour apart). What binds at fast is the ISF run after the
period run (390 s of the model and noise stage's 416), which starts only once the blocks stage
is through.

**Not kept.** 30 ISF kicks in place of 40 (the same schedule, 50.4 ns in place of 62.5; slow,
the CI run's period, deck and noise folder): rj_ps 9.37315 -> 9.01204, the ISF's linearity
check -0.04 % -> 2.85 % on 5 check kicks in place of 8: the ISF is sampled too coarsely where it
is large, and the figure moves by 0.36 ps. (The 30-kick run took 253 s at slow beside one
other deck, against 222 to 262 s for 40 kicks in the bench's runs.)

**Not done.** `option noopiter` for the decks whose ring starts from their operating point
(band points, step, drift, chain, period, ISF): a plain attempt costs about 1.2 s an operating
point at slow (5.2 s against 6.4 s for the period deck's op alone; 7.1 against 10.4 s for the
chain deck's, whose itl1 is 400), but the operating point then differs in its last digits (2e-13
V at p1) and the ring's start with it: band 4 code 32 at slow moved by 0.19 ppm (367 Hz, under
blocks.par's 1 kHz digit, but not the same table). Starting the noise budget's period and ISF
runs inside the blocks stage, once the step deck is through (they need its band, code and gain
only): at fast the ISF chain would overlap the blocks stage's last decks, about 30 to 60 s less
wall time there, with one slot protocol for both scripts (the logic's build, two compile jobs,
would still have to wait for a place of its own). Not tried: shorter band windows, fewer or
shorter bandwidth tones, KLU for the ring decks, the period read inside the ISF run (each
changes a figure and needs its own study at the three corners).

**Run.** By hand, 2026-12-21, `signoff sim signoff/jetrelock.toml model --corner C --out
build/sim/new_C -j 1` in the worktree on bb1e9b6, one bench at a time, other simulations on the
8 cores (load 6 to 8): new slow 00:32:45 to 00:44:06, new tt 00:45:27 to 00:54:38, new fast
00:57:12 to 01:10:30; the fault 01:10:38 to 01:20:35; old slow 01:22:57 to 01:34:19, new slow again 01:37:30 to 01:47:50, old fast 01:48:46 to 02:08:35 (every figure the same as the new run's). Deck-level checks in build/exp
(the CI run's decks at slow and fast, two at once): the two-point band deck, the bw deck with
`.save`, the noise deck with `option noopiter`, the 16 ns chain deck, the 30-kick ISF deck.
