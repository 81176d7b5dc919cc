# tdc: the tdc bench took 10 to 12 minutes a run

**Seen.** The tdc bench (125 cycles of 100 MHz, the offset swept up from -120 to +124 ps and
down to -120 ps on a 4 ps grid; trap, reltol 1e-4, trtol 3, 100 ps step limit) took 11.0 min at
tt, 10.5 at slow and 12.6 at fast (wall; 10.9 / 10.2 / 11.1 min of CPU), 12.3, 12.4 and 12.0 min
in mismatch samples 1 to 3, on one core of the 8-core host with 7 to 10 other simulations running
(2026-12-20, schematic); sixteen such runs in the CI script. The host was never free, so no run
here is alone; CPU minutes are given beside the wall time.

**Cause.** Of the 42,106 accepted time points at tt, 77% lie in the 1.25 ns after each rising
and each falling edge of the two inputs (about 8 ps a step while the edges cross the two lines
and the flops decide or precharge: the falling edge costs as much as the rising one), 21% are
the 100 ps step limit between edges. The cost is Newton iterations over some 270 PSP103 MOSFETs (241 in the TDC), 3.2 to
3.7 ms each and about 5 an accepted point (rusage of the variants below).

**What was tried** (hand decks of the bench with the corner's and the samples' headers as the
signoff run writes them, tt unless named; "codes" compares the count read at every cycle that
both decks read, by sweep and grid offset):

| variant | wall (CPU) | accepted time points | codes against the old deck | result |
|---|---|---|---|---|
| old deck | 11.0 (10.9) min | 42,106 | - | reference |
| KLU, `.save` of the written vectors, 1 ns step limit | 9.5 (8.7) min | 34,140 | all 123 equal | kept |
| the same and trtol 7 | 8.2 (7.6) min | 25,056 | all 123 equal | kept |
| the same and reltol 3e-4 | 4.9 (4.5) min | 16,133 | 12 of 119 differ, monotonic 0, step 19.09 ps | no |
| the same and reltol 1e-3 | - | - | stopped at 362 ns: time step too small | no |
| period 4 ns (KLU, `.save`, trtol 3, 100 ps limit; read by a hand copy of measure.tdc that samples at half the period, 2 ns) | 8.7 (8.6) min | 34,588 | 11 of 123 read one count lower: t1 .. t4 one grid step (4 ps) higher on the up sweep, step 19.40 against 20.11 ps, centre 5.97 against 1.94 ps | no |

The period: the TDC resolves within 1.6 ns at slow, so a 4 ns period (the outputs read 2 ns
after the edge) would still read settled codes, but it moved the transitions at tt. The cycles
that changed are the first offset of each count (-56.4, -36.2, -16.2 and +3.9 ps on the up
sweep, the like on the down sweep), so at tt every transition lies just below a grid point and
the 4 ps grid can't size the shift (it may be a fraction of a ps). With the 10 ns period and the
new solver settings the same cycles read the same codes, so the shift is the period's; one
candidate, not shown, is the reference divider's time constant (about 0.7 ns, estimated from its
4.6 kOhm and the 10 x 10 um cap_cmim) against the 2 ns between the precharge and the next
evaluation. Not shown equivalent, the period stays at 10 ns, as the design runs it; the
reference source is unchanged.

The sweep: in the old deck every transition lay within -66.3 ps (t1 at slow) and +68.0 ps (t7
in sample 1) at the corners and in samples 1 to 3, inside a sweep of -120 to +124 ps. The sweep
now runs from -104 to +116 ps and back to -104 ps on the same 4 ps grid (113 cycles against
125); the new deck's transitions at the corners and in all ten samples, and their distance to
the sweep's ends, are under the table below.

**Fix.** benches/tdc.sp: `.options method=trap reltol=1e-4 trtol=7 klu`, `.save` of the ten
written vectors, a 1 ns step limit, the sweep -104 .. +116 .. -104 ps (113 cycles), and `rusage`
of the analysis time, the time points and the iterations at the end of the log. Every line that
the closed-loop and block benches replace is kept as it was; those decks now also get KLU,
the `.save` and the rusage lines.

**Equivalence** (old deck against the new, each the same corner or sample header; transitions,
step, centre in ps; "codes" as above; the offsets are read from the waveforms, so a transition
reads up to about 1 ps apart when its bracket is the same):

| run | deck | t1 | t2 | t3 | t4 | t5 | t6 | t7 | step | centre | hyst | hyst mid | monotonic | valid_ns | held | codes that differ | wall (CPU) min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | old | -58.36 | -38.17 | -18.17 | 1.94 | 22.19 | 42.23 | 62.31 | 20.11 | 1.94 | 0.00 | 0.35 | 1 | 1.09 | 1 | | 11.0 (10.9) |
| tt | new | -58.54 | -38.25 | -17.97 | 1.98 | 22.20 | 42.13 | 62.38 | 20.15 | 1.98 | 0.00 | 0.00 | 1 | 1.09 | 1 | 0 of 111 | 7.2 (6.5) |
| slow | old | -66.26 | -46.40 | -26.16 | -1.95 | 17.91 | 42.39 | 66.01 | 22.04 | -1.95 | 0.00 | 4.16 | 1 | 1.56 | 1 | | 10.5 (10.2) |
| slow | new | -70.79 | -46.48 | -26.70 | -2.01 | 18.27 | 42.22 | 66.46 | 22.88 | -2.01 | 0.00 | 4.33 | 1 | 1.52 | 1 | 3 of 111 | 6.9 (6.0) |
| fast | old | -50.26 | -30.01 | -14.01 | 6.07 | 22.08 | 42.32 | 58.06 | 18.05 | 6.07 | 0.00 | 0.10 | 1 | 0.78 | 1 | | 12.6 (11.1) |
| fast | new | -50.74 | -29.88 | -14.30 | 6.01 | 22.14 | 42.35 | 58.33 | 18.18 | 6.01 | 0.00 | 3.86 | 1 | 0.79 | 1 | 1 of 111 | 7.7 (6.9) |
| s1 | old | -52.19 | -28.33 | -8.31 | 11.88 | 36.02 | 40.07 | 68.00 | 20.03 | 11.88 | 0.00 | 3.83 | 1 | 1.19 | 1 | | 12.3 (11.6) |
| s1 | new | -53.11 | -28.34 | -8.19 | 12.03 | 36.12 | 39.96 | 68.67 | 20.30 | 12.03 | 0.00 | 4.08 | 1 | 1.15 | 1 | 1 of 111 | 7.1 (6.5) |
| s2 | old | -62.46 | -34.39 | -18.50 | -2.29 | 25.71 | 45.72 | 57.66 | 20.02 | -2.29 | 0.06 | 4.08 | 1 | 1.21 | 1 | | 12.4 (11.1) |
| s2 | new | -62.80 | -34.56 | -18.34 | -2.36 | 25.73 | 45.74 | 58.13 | 20.15 | -2.36 | 0.00 | 3.91 | 1 | 1.10 | 1 | 3 of 111 | 7.5 (6.3) |
| s3 | old | -51.95 | -35.97 | -11.82 | -3.76 | 16.40 | 40.45 | 60.48 | 18.74 | -3.76 | 0.08 | 4.06 | 1 | 1.07 | 1 | | 12.0 (10.9) |
| s3 | new | -52.29 | -35.99 | -11.96 | -3.82 | 12.24 | 36.59 | 60.69 | 18.83 | -3.82 | 0.00 | 4.30 | 1 | 1.24 | 1 | 4 of 111 | 7.6 (6.3) |
| s4 | new | -62.92 | -42.54 | -30.49 | 9.77 | 21.66 | 45.55 | 53.92 | 19.47 | 9.77 | 0.00 | 4.34 | 1 | 1.12 | 1 | | 6.9 (5.9) |
| s5 | new | -52.24 | -27.80 | 4.47 | 24.36 | 40.35 | 56.61 | 76.83 | 21.51 | 24.36 | 0.00 | 4.20 | 1 | 1.09 | 1 | | 6.6 (5.9) |
| s6 | new | -59.90 | -47.81 | -23.50 | 0.61 | 8.67 | 36.73 | 56.82 | 19.45 | 0.61 | 0.00 | 0.10 | 1 | 1.11 | 1 | | 6.3 (5.9) |
| s7 | new | -55.16 | -34.69 | -26.72 | -10.84 | 21.66 | 37.74 | 54.25 | 18.23 | -10.84 | 0.00 | 3.90 | 1 | 1.09 | 1 | | 6.0 (5.6) |
| s8 | new | -60.73 | -52.71 | -32.01 | -7.66 | 16.35 | 36.66 | 68.99 | 21.62 | -7.66 | 0.00 | 4.11 | 1 | 1.13 | 1 | | 6.7 (6.2) |
| s9 | new | -66.12 | -37.71 | -29.44 | 6.66 | 11.00 | 34.96 | 55.65 | 20.30 | 6.66 | 0.00 | 3.91 | 1 | 1.12 | 1 | | 7.2 (6.2) |
| s10 | new | -69.56 | -28.81 | -16.78 | -0.64 | 23.52 | 47.51 | 63.84 | 22.23 | -0.64 | 0.00 | 4.32 | 1 | 1.18 | 1 | | 8.1 (6.3) |

Over these runs the new deck reads t1 from -70.79 ps and t7 up to 76.83 ps: at least 33 ps inside the sweep's lower end (-104 ps) and 39 ps inside its upper end (+116 ps).

Cycles that differ (sweep, offset: old deck up / down, new deck up / down, count of ones):
- slow, down sweep at -24 ps: old 3 / 3, new 3 / 2
- slow, down sweep at +20 ps: old 5 / 4, new 5 / 5
- slow, up sweep at -68 ps: old 0 / 0, new 1 / 0
- fast, down sweep at +24 ps: old 5 / 5, new 5 / 4
- s1, down sweep at +40 ps: old 6 / 6, new 6 / 5
- s2, down sweep at -32 ps: old 2 / 1, new 2 / 2
- s2, down sweep at +0 ps: old 4 / 3, new 4 / 4
- s2, down sweep at +48 ps: old 6 / 5, new 6 / 6
- s3, down sweep at +16 ps: old 4 / 4, new 5 / 5 (each deck reads both its sweeps alike here)
- s3, down sweep at +64 ps: old 7 / 7, new 7 / 6
- s3, up sweep at +16 ps: old 4 / 4, new 5 / 5 (each deck reads both its sweeps alike here)
- s3, up sweep at +40 ps: old 5 / 5, new 6 / 5

All ten samples of the new deck against the figures of the earlier 10-sample signoff run
(`signoff sim signoff/jetrelock.toml tdc --corner tt --samples 10`, recorded in the TDC
circuit's header; it kept no transitions):

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| mean step, earlier 10-sample run / new deck (ps) | 20.03 / 20.30 | 20.02 / 20.15 | 18.74 / 18.83 | 19.41 / 19.47 | 20.75 / 21.51 | 19.38 / 19.45 | 18.05 / 18.23 | 22.11 / 21.62 | 20.09 / 20.30 | 22.09 / 22.23 |
| narrowest step, earlier / new (ps) | 4.05 / 3.84 | 11.94 / 12.39 | 8.06 / 8.14 | 4.19 / 8.37 | 15.74 / 15.98 | 7.86 / 8.06 | 7.93 / 7.97 | 8.33 / 8.01 | 4.13 / 4.33 | 11.97 / 12.04 |
| monotonic, earlier / new | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |

In the cycles that differ (the list before the sample table) one of the two decks mostly reads that grid
offset differently on its own two sweeps: a transition lies on that grid point to a fraction of
a ps, and a shift of that size moves its reading by one grid step. The exception is t5 of
mismatch sample 3, which reads one grid step lower on both sweeps of the new deck (12.24
against 16.40 ps: +16 ps reads 5 ones on both sweeps of the new deck, 4 on both of the old): the
new settings moved it across the +16 ps grid point, by more than its distance to that point and
less than 8 ps, which the 4 ps grid can't size (t6 at +40 ps and t7's down sweep at +64 ps in
that sample are grid-point cases as above; t1 to t4 read the same brackets). The step changes by one grid step's share (4 / 6 ps) only where t1 or t7 is
such a transition (slow: 22.88 against 22.04 ps); hyst_ps stays 0 to 0.08 ps and hyst_mid_ps
0 or one grid step, as for a memoryless TDC; monotonic and every row's verdict are unchanged.

**Fault.** The latch fault (the SR latch's set and clear on the wrong StrongARM outputs) applied
to a copy of the project, the new deck at tt (`signoff sim signoff/jetrelock.toml tdc --corner
tt --samples 0`, 7.1 min): monotonic 0, step -20.15 ps (the code falls with the offset: the
unpatched deck's transitions in reverse order), so tdc_monotonic and tdc_step_low miss; the
unpatched new deck at tt reads monotonic 1 (the table's tt row).

**Run.** 2026-12-20, schematic, one ngspice thread a run, two of these at a time beside the other
simulations on the host (load 7 to 10 on 8 cores). Old deck: `signoff sim signoff/jetrelock.toml
tdc --corner tt`, `--corner slow`, `--corner fast` (`--samples 0`);
mismatch samples 1 to 3 by hand with the header signoff writes for a sample (the `_mismatch`
model sections, `.option seed=N`; the figures of samples 1, 2 and 3 are those of the earlier
10-sample signoff run to the digit: mean step 20.03, 20.02, 18.74 ps, narrowest step 4.05,
11.94, 8.06 ps). New deck and the variants: hand runs of the deck with the same headers; the
fault by `signoff sim` in the patched copy.

**Not met.** The 4 minutes a run aimed for. The new deck takes 6.0 to 8.1 min a run on this
loaded host (tt 7.2 against 11.0 min; 22,602 accepted time points against 42,106), about 35% less; the
CI script's sixteen runs would go from about 173 to about 115 CPU-minutes (an estimate from
that ratio; the CI script was not run). What is left: reltol can't be eased (3e-4 changed the code), and the 4 ns period moved the transitions at tt. A 5 or 6 ns
period with a fine sweep (0.2 ps a cycle across t1, t4 and t7) against the 10 ns deck, to show
the shift in fractions of a ps, is the next step; the 4 ps grid alone can't tell a 0.1 ps shift
from a 1 ps one where the transitions sit next to grid points.

## 2026-12-20 (later): 91 cycles, the 4 ps grid only where the transitions lie

**Seen.** With the settings above the bench still took 5.3 min at tt (`signoff sim`, 316 s, the
host's load average 3.8 to 7.2 on 8 cores) and 4.7 to 7.9 min at slow, fast and in samples 1
to 3 (load 4.4 to 9.7), against an aim of 4 min a run alone.

**Cause.** Where the time goes, from the tt run's time points (wrdata keeps every accepted
point) and rusage: 22,603 accepted points (29,864 with the rejected), 119,548 Newton
iterations. 48.6% of the accepted points lie from 0.25 ns before to 1.25 ns after each
reference rising edge, 45.5% in the same window of the falling edge: for about 1 ns after each
edge the step stays near 12 ps while the reference's slow line (eight cells) and the fast line
move and the flops decide or precharge. The rest of the cycle is 6% of the points (11.9 a
cycle, at the 1 ns limit). So the cost follows the number of cycles, about 1,060 iterations
each; a shorter period would save at most that 6% (and the reference source, whose 10 ns the
closed-loop and block decks inherit, stays as it is). The sweep read every 4 ps from -104 to
+116 ps, while every transition of every run (the table below: tt, slow, fast, samples 1 to 10)
lies between -70.79 ps (t1 at slow) and +76.83 ps (t7 in sample 5): 19 of the 56 offsets of
the up sweep read only the plateaus of counts 0 and 7 in every run.

**Fix.** The fb source's offsets: the 4 ps grid from -76 to +84 ps (41 offsets), which holds
every transition with one grid point to spare at each end, and 12 ps beyond it: -100 and -88,
+96 and +108 ps, more than one TDC step past the outermost transitions (-70.79 - 22.88 =
-93.67 ps at slow; 76.83 + 21.51 = 98.34 ps in sample 5). Up through the 45 offsets, down
through 44 (the turn at +108 ps counts in both sweeps), two start-up cycles at -100 ps: 91
cycles, tran to 910 ns. Only the `vfs fsrc` and `tran` lines changed, so the closed-loop and
block decks, which replace both, are the same as before. measure.tdc now prints bracket_ps,
the widest bracket of the fourteen transitions: the grid they were read on (4.1 to 4.8 ps in
these runs, 4 ps and the interpolation of the offsets), 12 ps where a transition has moved into
the coarse margin, whose readings are then that much coarser; a transition beyond -100 or
+108 ps still raises ("widen it"), as its tests show.

**What was tried** (tt, hand decks with the header the signoff run writes):

| variant | cycles | codes against the 113-cycle deck | iterations | analysis (wall) s | result |
|---|---|---|---|---|---|
| 113-cycle deck (-104 .. +116 ps, 4 ps everywhere) | 113 | - | 119,548 | 313 (316) | reference |
| A: 4 ps everywhere from -96 to +100 ps (one step past the outermost transitions) | 101 | 0 of 100 differ | 106,572 (-10.9%) | 329 (330) | superseded by C |
| B: A, and the fb pulse falls with the ref pulse (5 ns after the ref edge, whatever the offset) | 101 | 0 of 100 differ | 104,382 (-12.7%) | 345 (347) | not kept: 1.8% against A, for a precharge that no longer follows fb's own edge |
| C: 4 ps from -76 to +84 ps, 12 ps beyond it to -100 and +108 ps | 91 | 0 of 90 differ | 95,740 (-19.9%) | 321 (323) | kept |

A and B ran side by side at a load average of 6.1 to 8.5, C at 6.4 to 7.4, the reference at
3.8 to 7.2 (a load average counts these runs too): the wall times follow the host's load more than
the deck (one iteration took 2.3 to 4.1 ms over these runs), so the iterations are the
measure. Not tried: a step limit above 1 ns (the quiet part is 6% of the points); one start-up
cycle (measure.tdc drops the first two cycles of every table, the closed-loop deck's too).

**Equivalence** (the 113-cycle deck, "old", against the 91-cycle deck, "new", each with the same
corner or sample header; transitions, steps, centre, hysteresis and bracket in ps, valid in ns;
"codes" compares the count read at every cycle that both decks read, by sweep and offset;
analysis and wall time in s):

| run | deck | t1 | t2 | t3 | t4 | t5 | t6 | t7 | step | centre | hyst | hyst_mid | monotonic | valid | held | min_step | max_step | bracket | codes that differ | analysis (wall) | iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | old | -58.54 | -38.25 | -17.97 | 1.98 | 22.20 | 42.13 | 62.38 | 20.15 | 1.98 | 0.00 | 0.00 | 1 | 1.09 | 1 | 19.93 | 20.29 | 4.38 |  | 313 (316) | 119548 |
| tt | new | -58.54 | -38.25 | -17.97 | 1.98 | 22.20 | 42.13 | 62.38 | 20.15 | 1.98 | 0.00 | 0.00 | 1 | 1.09 | 1 | 19.93 | 20.29 | 4.38 | 0 of 90 | 321 (323) | 95740 |
| slow | old | -70.79 | -46.48 | -26.70 | -2.01 | 18.27 | 42.22 | 66.46 | 22.88 | -2.01 | 0.00 | 4.33 | 1 | 1.52 | 1 | 19.78 | 24.69 | 4.73 |  | 384 (388) | 112036 |
| slow | new | -70.79 | -46.48 | -26.70 | -2.01 | 18.27 | 42.22 | 66.46 | 22.88 | -2.01 | 0.00 | 4.33 | 1 | 1.52 | 1 | 19.78 | 24.69 | 4.73 | 0 of 90 | 349 (350) | 89824 |
| fast | old | -50.74 | -29.88 | -14.30 | 6.01 | 22.14 | 42.35 | 58.33 | 18.18 | 6.01 | 0.00 | 3.86 | 1 | 0.79 | 1 | 15.58 | 20.87 | 4.23 |  | 282 (282) | 124985 |
| fast | new | -50.74 | -29.88 | -14.30 | 6.01 | 22.14 | 42.35 | 58.33 | 18.18 | 6.01 | 0.00 | 3.86 | 1 | 0.79 | 1 | 15.58 | 20.87 | 4.23 | 0 of 90 | 348 (350) | 99555 |
| s1 | old | -53.11 | -28.34 | -8.19 | 12.03 | 36.12 | 39.96 | 68.67 | 20.30 | 12.03 | 0.00 | 4.08 | 1 | 1.15 | 1 | 3.84 | 28.71 | 4.36 |  | 455 (457) | 120356 |
| s1 | new | -53.11 | -28.34 | -8.19 | 12.03 | 36.12 | 39.96 | 68.67 | 20.30 | 12.03 | 0.00 | 4.08 | 1 | 1.15 | 1 | 3.84 | 28.71 | 4.36 | 0 of 90 | 400 (401) | 96658 |
| s2 | old | -62.80 | -34.56 | -18.34 | -2.36 | 25.73 | 45.74 | 58.13 | 20.15 | -2.36 | 0.00 | 3.91 | 1 | 1.10 | 1 | 12.39 | 28.24 | 4.14 |  | 468 (471) | 120145 |
| s2 | new | -62.80 | -34.56 | -18.34 | -2.36 | 25.73 | 45.74 | 58.13 | 20.15 | -2.36 | 0.00 | 3.91 | 1 | 1.10 | 1 | 12.39 | 28.24 | 4.14 | 0 of 90 | 366 (368) | 96385 |
| s3 | old | -52.29 | -35.99 | -11.96 | -3.82 | 12.24 | 36.59 | 60.69 | 18.83 | -3.82 | 0.00 | 4.30 | 1 | 1.24 | 1 | 8.14 | 24.34 | 4.60 |  | 449 (451) | 118704 |
| s3 | new | -52.29 | -35.99 | -11.96 | -3.82 | 12.24 | 36.59 | 60.69 | 18.83 | -3.82 | 0.00 | 4.30 | 1 | 1.25 | 1 | 8.14 | 24.34 | 4.60 | 0 of 90 | 330 (332) | 95291 |
| s4 | new | -62.92 | -42.54 | -30.49 | 9.77 | 21.66 | 45.55 | 53.92 | 19.47 | 9.77 | 0.00 | 4.34 | 1 | 1.12 | 1 | 8.37 | 40.26 | 4.60 |  | 342 (344) | 95732 |
| s5 | new | -52.24 | -27.80 | 4.47 | 24.36 | 40.35 | 56.61 | 76.83 | 21.51 | 24.36 | 0.00 | 4.20 | 1 | 1.09 | 1 | 15.98 | 32.27 | 4.44 |  | 341 (343) | 95383 |
| s6 | new | -59.90 | -47.81 | -23.50 | 0.61 | 8.67 | 36.73 | 56.82 | 19.45 | 0.61 | 0.00 | 0.10 | 1 | 1.11 | 1 | 8.06 | 28.06 | 4.80 |  | 297 (299) | 96017 |
| s7 | new | -55.16 | -34.69 | -26.72 | -10.84 | 21.66 | 37.74 | 54.25 | 18.23 | -10.84 | 0.00 | 3.90 | 1 | 1.09 | 1 | 7.97 | 32.50 | 4.19 |  | 262 (263) | 95187 |
| s8 | new | -60.73 | -52.71 | -32.01 | -7.66 | 16.35 | 36.66 | 68.99 | 21.62 | -7.66 | 0.00 | 4.11 | 1 | 1.13 | 1 | 8.01 | 32.33 | 4.44 |  | 308 (310) | 95851 |
| s9 | new | -66.12 | -37.71 | -29.44 | 6.66 | 11.00 | 34.96 | 55.65 | 20.30 | 6.66 | 0.00 | 3.91 | 1 | 1.12 | 1 | 4.33 | 36.10 | 4.49 |  | 318 (319) | 95883 |
| s10 | new | -69.56 | -28.81 | -16.78 | -0.64 | 23.52 | 47.51 | 63.84 | 22.23 | -0.64 | 0.00 | 4.32 | 1 | 1.18 | 1 | 12.04 | 40.75 | 4.67 |  | 286 (287) | 96033 |

At tt, slow, fast and in samples 1 to 3 every one of the 90 cycles that both decks read gave the
same code, and every figure agrees to 1e-3 or better but one: valid_ns in sample 3, 1.247
against 1.241 ns. Both decks take it at the same cycle, the down sweep's +64 ps, a few ps above
t7 (60.69 ps), where cell 7 resolves slowly; the up sweep's settling at that offset is the same
in both decks to 1e-10 ns, so it is the down sweep's different history (+108, +96, +84
.. against +116, +112, .. +68) that a near-metastable resolve amplifies into 5.5 ps. In samples
4 to 10 every figure equals, to the two decimals given, the 113-cycle deck's runs in the
equivalence table of the section above (transitions, step, centre, hyst_ps 0.00, hyst_mid_ps,
valid_ns), and the narrowest steps equal the sample table there. bracket_ps reads 4.14 to 4.80
ps in every run: no transition lies in the 12 ps margin. Over the thirteen runs the
transitions lie between -70.79 ps and +76.83 ps: 5.2 ps inside the fine grid's lower end
(-76 ps) and 7.2 ps inside its upper end (+84 ps), and 29.2 and 31.2 ps inside the sweep's ends.

**Cost.** 20% fewer iterations in every pair: tt 95,740 against 119,548, slow 89,824 against
112,036, fast 99,555 against 124,985, samples 1 to 3 96,658, 96,385 and 95,291 against
120,356, 120,145 and 118,704; samples 4 to 10 95,187 to 96,033. The new deck's runs took 4.4
to 6.7 min of wall time (263 to 401 s) at load averages 5.3 to 9.7, the old deck's 4.7 to 7.9
min (282 to 471 s) at 3.8 to 9.7. Side by side at tt, both started together (load average 6.7
to 8.4): old 379 s, new 300 s (-21%), the same iterations as the first runs of each (the runs
are deterministic). The new deck at tt once more with no other run of this study beside it
(3 to 4 other simulations, load average 3.7 to 5.4): 288 s, 95,740 iterations, the same 90
codes.

**Fault.** The latch fault applied to a copy of the project with the 91-cycle deck (`patch
--dry-run -p1` first: it applies, hunk at line 139), `signoff sim signoff/jetrelock.toml tdc
--corner tt --samples 0`: 4.4 min (266 s wall, 95,764 iterations, load average 8.0 to 9.1), monotonic 0,
step -20.15 ps (the unpatched tt transitions in reverse order, t1 +62.38 .. t7 -58.54 ps), so
tdc_monotonic and tdc_step_low miss; the unpatched deck reads monotonic 1 at tt.

**Run.** 2026-12-20, schematic, one ngspice thread a run, two of these at a time beside the other
simulations on the host. Old deck at tt and slow: `signoff sim signoff/jetrelock.toml tdc
--corner tt` (and `--corner slow`) with `--samples 0`; old deck at fast and in samples 1 to 3,
the new deck everywhere and the variants A to C: hand runs of the deck with the header that the
signoff run writes (the corner's model sections, or the `_mismatch` sections and `.option
seed=N` for sample N at tt; the old deck's sample 1 to 3 figures equal those of the equivalence
table above to the digit). The new deck at fast also ran by `signoff sim` (the same iterations
as the hand run, 99,555). The fault by `signoff sim` in the patched copy. Folders, under the worktree's
build/ (not kept in the repository): old deck build/sim/base_tt, build/sim/base_slow (signoff),
build/var/old_fast, old_s1 .. old_s3, pair_old_tt; new deck build/var/C_tt (tt), new_slow,
new_fast, new_s1 .. new_s10, pair_new_tt, solo_new_tt, build/sim/new_fast_signoff (signoff); variants
build/var/A_tt, B_tt; fault build/faultcopy/build/sim/fault_tt. Start and end times (UTC):
old tt 18:47-18:53, A and B 18:56-19:02, C 19:03-19:08, old slow 19:03-19:09, new slow
19:09-19:15, new fast 19:15-19:21 and (signoff) 19:12-19:19, samples 19:16-20:00, fault
19:55-19:59, old fast 20:00-20:04, the tt pair 20:04-20:11, new tt alone of this study
20:13-20:18.

**Not met.** The 4 minutes a run alone is not shown: no run here was alone (load average 3.7 to
9.7 on 8 cores through these runs), and one iteration took 2.3 to 4.1 ms with the load. At the
quickest rate seen at each corner (tt 2.61 ms, the old deck's signoff run at load 3.8 to 7.2;
fast 2.26 ms, the old deck at load 4.4 to 6.7) the new deck would take 4.2 min at tt and 3.8
min at fast: estimates, not runs; the quickest run of the new deck took 4.4 min (sample 7,
load 5.3 to 6.2), 4.8 min at tt. The CI
script's sixteen runs of the bench go from about 1.91 to 1.53 million iterations (the runs
here, the three fault runs counted as tt, the old deck's samples 4 to 10 as the mean of its
samples 1 to 3); the CI script was not run. What is left without
touching the lines that the closed-loop and block decks inherit: one start-up cycle instead of
two, one coarse point a side instead of two (87 cycles, 4% more), none of it run.
