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

## 2026-12-21: the loop's surroundings, and a shorter period or looser tolerances (not taken)

**Status.** Neither the surroundings nor any of the variants below is in the signed-off benches:
benches/tdc.sp, the loop's TDC deck and the model's block deck keep the surroundings and sweep of
the section before (the design-failure note "tdc: the tdc bench measured the TDC in other
surroundings than the loop's", its status paragraph, says why). The study stays as the record.

**Seen.** With the loop's surroundings of the TDC (the design-failure note "tdc: the tdc bench
measured the TDC in other surroundings than the loop's") the bench took 6.5 to 7.4 min a run
(392 to 442 s of wall time, `signoff sim`, tt, slow, fast, load average 6 to 9 on the 8-core
host) against 5.1 min at tt before (303 s, load 4 to 8), against an aim of 3 min a run alone:
130,228 Newton iterations at tt against 95,740.

**Cause.** fb now falls 4 ns after its rising edge, 1 ns before the reference falls (the /5
counter's duty), where it fell with the reference before. Each falling edge runs down its line
of eight cells and the flops precharge, about 1 ns at 9 to 16 ps a step (the tran step follows
the edge from cell to cell: the nodes with the largest third differences in a 30 ns run that
saved every node are the lines' taps and the flops' data and inner nodes, one cell after the
other), so the two falling windows, which overlapped, are now two. The accepted time points
of the tt run (23,481; 32,500 with the rejected), by window after the reference rising edge:
-0.25 to 1.25 ns 38.6 %, 3.75 to 5.0 ns (fb falling) 25.5 %, 5.0 to 6.25 ns (ref falling)
31.5 %, the rest of the cycle 4.4 %. Before, the same windows held 48.6 %, 2.2 % and 43.7 %
(18,156 points), the rest 5.6 %. About 28 % of the time points are rejected, by the truncation
error (itl4 40 in place of 10 gave the same points and iterations to the digit).

**Figures before and after** (the bench's deck with the surroundings before, "before", and
with the loop's, "after"; transitions, steps, centre, hysteresis and bracket in ps, valid in
ns, wall and analysis in s; `signoff sim signoff/jetrelock.toml tdc --corner CORNER --samples
0` but where named):

| run | deck | t1 | t2 | t3 | t4 | t5 | t6 | t7 | step | centre | hyst | hyst_mid | monotonic | valid | held | min_step | max_step | bracket | wall (analysis) | iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | -58.54 | -38.25 | -17.97 | 1.98 | 22.20 | 42.13 | 62.38 | 20.15 | 1.98 | 0.00 | 0.00 | 1 | 1.09 | 1 | 19.93 | 20.29 | 4.38 | 303 (299.7) | 95,740 |
| tt | after | -66.50 | -46.45 | -29.85 | -9.82 | 10.22 | 30.42 | 50.79 | 19.55 | -9.82 | 0.00 | 4.07 | 1 | 1.21 | 1 | 16.60 | 20.37 | 4.37 | 407 (403.0) | 130,228 |
| slow | before | -70.79 | -46.48 | -26.70 | -2.01 | 18.27 | 42.22 | 66.46 | 22.88 | -2.01 | 0.00 | 4.33 | 1 | 1.52 | 1 | 19.78 | 24.69 | 4.73 | 229 (225.4) | 89,824 |
| slow | after | -81.75 | -61.64 | -40.64 | -16.46 | 3.61 | 27.62 | 51.91 | 22.28 | -16.46 | 0.00 | 0.00 | 1 | 1.65 | 1 | 20.07 | 24.29 | 4.31 | 392 (389.0) | 112,979 |
| fast | before | -50.74 | -29.88 | -14.30 | 6.01 | 22.14 | 42.35 | 58.33 | 18.18 | 6.01 | 0.00 | 3.86 | 1 | 0.79 | 1 | 15.58 | 20.87 | 4.23 | 265 (262.3) | 99,555 |
| fast | after | -56.24 | -36.01 | -19.85 | -3.85 | 16.13 | 32.37 | 52.92 | 18.19 | -3.85 | 0.00 | 4.03 | 1 | 0.85 | 1 | 16.00 | 20.55 | 4.26 | 442 (438.4) | 132,861 |
| s1 | before | -53.11 | -28.34 | -8.19 | 12.03 | 36.12 | 39.96 | 68.67 | 20.30 | 12.03 | 0.00 | 4.08 | 1 | 1.15 | 1 | 3.84 | 28.71 | 4.36 | CI (318.3) | 96,658 |
| s1 | after | -65.15 | -36.21 | -16.03 | 3.93 | 24.08 | 32.20 | 60.93 | 21.01 | 3.93 | 0.00 | 4.13 | 1 | 1.17 | 1 | 8.13 | 28.94 | 4.46 | 385 (383.2) | 129,412 |
| s2 | before | -62.80 | -34.56 | -18.34 | -2.36 | 25.73 | 45.74 | 58.13 | 20.15 | -2.36 | 0.00 | 3.91 | 1 | 1.10 | 1 | 12.39 | 28.24 | 4.14 | CI (302.9) | 96,385 |
| s2 | after | -70.76 | -42.46 | -26.15 | -9.99 | 14.01 | 38.12 | 46.37 | 19.52 | -9.99 | 0.00 | 4.12 | 1 | 1.30 | 1 | 8.25 | 28.29 | 4.16 | 375 (373.2) | 130,162 |
| s3 | before | -52.29 | -35.99 | -11.96 | -3.82 | 12.24 | 36.59 | 60.69 | 18.83 | -3.82 | 0.00 | 4.30 | 1 | 1.25 | 1 | 8.14 | 24.34 | 4.60 | CI (294.8) | 95,291 |
| s3 | after | -64.41 | -44.13 | -19.68 | -15.66 | 4.32 | 28.50 | 53.08 | 19.58 | -15.66 | 0.00 | 4.08 | 1 | 1.20 | 1 | 4.02 | 24.58 | 4.20 | 395 (393.8) | 129,315 |
| s4 | before | -62.92 | -42.54 | -30.49 | 9.77 | 21.66 | 45.55 | 53.92 | 19.47 | 9.77 | 0.00 | 4.34 | 1 | 1.12 | 1 | 8.37 | 40.26 | 4.60 | CI (297.8) | 95,732 |
| s4 | after | -74.60 | -50.97 | -42.42 | -5.90 | 5.99 | 34.22 | 42.29 | 19.48 | -5.90 | 0.00 | 4.03 | 1 | 1.16 | 1 | 8.06 | 36.51 | 4.22 | 377 (375.2) | 128,170 |
| s5 | before | -52.24 | -27.80 | 4.47 | 24.36 | 40.35 | 56.61 | 76.83 | 21.51 | 24.36 | 0.00 | 4.20 | 1 | 1.09 | 1 | 15.98 | 32.27 | 4.44 | CI (292.5) | 95,383 |
| s5 | after | -59.31 | -35.03 | -6.64 | 13.36 | 29.44 | 45.70 | 66.15 | 20.91 | 13.36 | 0.00 | 4.11 | 1 | 1.16 | 1 | 16.08 | 28.39 | 4.12 | 365 (363.5) | 129,863 |
| s6 | before | -59.90 | -47.81 | -23.50 | 0.61 | 8.67 | 36.73 | 56.82 | 19.45 | 0.61 | 0.00 | 0.10 | 1 | 1.11 | 1 | 8.06 | 28.06 | 4.80 | CI (297.1) | 96,017 |
| s6 | after | -68.02 | -56.24 | -31.53 | -7.47 | -3.53 | 28.68 | 44.98 | 18.83 | -7.47 | 0.00 | 4.00 | 1 | 1.16 | 1 | 3.94 | 32.20 | 4.09 | 363 (362.5) | 131,100 |
| s7 | before | -55.16 | -34.69 | -26.72 | -10.84 | 21.66 | 37.74 | 54.25 | 18.23 | -10.84 | 0.00 | 3.90 | 1 | 1.09 | 1 | 7.97 | 32.50 | 4.19 | CI (277.8) | 95,187 |
| s7 | after | -67.02 | -46.89 | -38.56 | -22.31 | 9.73 | 29.95 | 42.00 | 18.17 | -22.31 | 0.00 | 4.24 | 1 | 1.16 | 1 | 8.33 | 32.04 | 4.39 | 402 (400.3) | 126,634 |
| s8 | before | -60.73 | -52.71 | -32.01 | -7.66 | 16.35 | 36.66 | 68.99 | 21.62 | -7.66 | 0.00 | 4.11 | 1 | 1.13 | 1 | 8.01 | 32.33 | 4.44 | CI (273.2) | 95,851 |
| s8 | after | -72.79 | -64.68 | -39.86 | -19.60 | 4.39 | 24.57 | 61.41 | 22.37 | -19.60 | 0.00 | 4.09 | 1 | 1.18 | 1 | 8.11 | 36.84 | 4.44 | 404 (402.3) | 129,274 |
| s9 | before | -66.12 | -37.71 | -29.44 | 6.66 | 11.00 | 34.96 | 55.65 | 20.30 | 6.66 | 0.00 | 3.91 | 1 | 1.12 | 1 | 4.33 | 36.10 | 4.49 | CI (296.5) | 95,883 |
| s9 | after | -74.06 | -49.87 | -37.16 | -4.98 | 2.95 | 23.08 | 43.31 | 19.56 | -4.98 | 0.00 | 4.15 | 1 | 1.18 | 1 | 7.93 | 32.19 | 4.43 | 411 (409.8) | 128,139 |
| s10 | before | -69.56 | -28.81 | -16.78 | -0.64 | 23.52 | 47.51 | 63.84 | 22.23 | -0.64 | 0.00 | 4.32 | 1 | 1.18 | 1 | 12.04 | 40.75 | 4.67 | CI (308.8) | 96,033 |
| s10 | after | -76.94 | -36.43 | -24.28 | -12.22 | 11.87 | 39.96 | 56.58 | 22.25 | -12.22 | 0.00 | 0.01 | 1 | 1.21 | 1 | 12.06 | 40.50 | 4.11 | 420 (418.6) | 132,275 |

How each figure moved: every transition moved down, by 5.4 to 15.2 ps (tt 8.0 to 12.0, slow
11.0 to 15.2, fast 5.4 to 10.0 ps); the centre by -11.80 ps at tt, -14.45 at slow and -9.86 at
fast, to -9.82 / -16.46 / -3.85 ps, the loop deck's own TDC deck's -10.92 / -15.50 / -0.88 ps
on its 6 ps grid within a grid step at tt and slow and within 3 ps at fast; the mean step by
-0.60 ps at tt, -0.60 at slow and +0.01 at fast (19.55 / 22.28 / 18.19 ps: the step_low and
step_high rows met at every corner, 10 to 25 ps); the narrowest step to 16.0 to 20.1 ps; valid_ns
by +0.13 / +0.13 / +0.06 ns (with 21.4 fF on each output in place of an inverter input and
2 fF); hyst_ps stays 0 and
hyst_mid_ps 0 or one grid step; monotonic and held stay 1. The cost: 36 % more iterations at
tt (the fb falling window), 26 % at slow, 33 % at fast. In the ten mismatch samples (before:
the CI script's run of 1b72716, whose wall times were not recorded, "CI"; after: hand runs
with the sample headers) the mean step reads 18.17 to 22.37 ps (before 18.23 to 22.23), every
sample monotonic on both sweeps, so the step_mismatch and monotonic_mismatch rows stay met;
the centre -22.31 to +13.36 ps (before -10.84 to +24.36); valid_ns 1.16 to 1.30; hyst_ps 0;
the narrowest single step 3.94 ps in sample 6 and 4.02 in sample 3, where two transitions sit
one grid step apart (before: 3.84 ps in sample 1, 4.33 in sample 9), 7.93 to 16.08 ps in the
others. Over the thirteen runs the transitions lie from -81.75 ps (t1 at slow) to +66.15 ps
(t7 in sample 5), at the detector; the fine grid there reaches from about -86.5 ps at slow
(-87.8 at tt) to +72.2 ps at tt: 4.8 ps below the lowest transition and 6.0 ps above the
highest, one grid point to spare at each end; the coarse points reach more than one step
beyond (-110.5 ps at slow against -81.75 - 22.28 = -104.0 ps; +96.2 ps at tt against 66.15 +
20.91 = 87.06 ps).

**The loop's and the model's TDC decks** (benches/loop.tcl, tdc_start; benches/blocks.tcl,
tdc_make: this deck with the fb source replaced by an up-only pulse, 6 ps a cycle from -132 ps,
45 cycles, and the tran line). With the surroundings in this deck both replace only those two
lines, with fb high 3.94 ns between its edges (4 ns mid-level to mid-level, the counter's
duty); so the two decks are now the same deck (the loop's and the model's headers and netlists
of a corner are the same), and the model's block figures take the TDC in the loop's
surroundings. Figures that the loop reads (measure.tdc: step_ps, centre_ps, monotonic, t1 ..
t7) and that the model reads (the same, and measure.blocks detector: tq1 .. tq7, which equal
t1 .. t7, and tres_tdc, the latest settling), before ("old": the CI script's run of 1b72716 of
each deck; the tt decks rerun by hand gave the same figures to the digit) and after ("new",
hand runs of the decks that the two procs now write, with the CI run's headers), ps and ns:

| corner | deck | t1 | t2 | t3 | t4 (centre) | t5 | t6 | t7 | step | monotonic | tres_tdc | iterations | wall s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | loop old (fb high 4.94 ns) | -65.33 | -47.25 | -28.99 | -10.92 | 13.29 | 31.41 | 49.78 | 19.18 | 1 | 1.097 | 56,406 | 157 |
| tt | model old (the bench's surroundings before) | -57.48 | -39.10 | -21.27 | 3.00 | 21.31 | 45.04 | 63.55 | 20.17 | 1 | 0.985 | 54,542 | 159 |
| tt | loop and model new | -65.19 | -47.26 | -28.88 | -10.92 | 13.29 | 31.41 | 49.87 | 19.18 | 1 | 1.087 | 70,064 | 225, 211 |
| slow | loop old | -82.30 | -64.59 | -39.73 | -15.50 | 2.64 | 26.70 | 50.86 | 22.19 | 1 | 1.515 | 53,126 | (CI) |
| slow | model old | -69.67 | -45.28 | -21.28 | -2.92 | 21.28 | 45.36 | 63.46 | 22.19 | 1 | 1.470 | 50,758 | (CI) |
| slow | loop and model new | -82.41 | -64.03 | -39.73 | -15.54 | 2.64 | 26.70 | 50.87 | 22.21 | 1 | 1.499 | 60,887 | 171 |
| fast | loop old | -55.04 | -37.05 | -18.88 | -0.88 | 17.25 | 35.34 | 53.68 | 18.12 | 1 | 0.762 | 58,446 | (CI) |
| fast | model old | -51.57 | -33.16 | -15.29 | 3.01 | 21.14 | 39.35 | 57.73 | 18.22 | 1 | 0.759 | 57,266 | (CI) |
| fast | loop and model new | -55.34 | -37.05 | -18.88 | -0.85 | 17.25 | 35.34 | 53.66 | 18.17 | 1 | 0.763 | 71,737 | 217 |

The loop's deck: the counter's duty moves no transition out of its 6 ps bracket at any corner
(the largest difference, 0.56 ps in t2 at slow, is the interpolation of the offsets read);
step within 0.05 ps, centre within 0.04 ps, tres_tdc within 0.016 ns; it costs 15 to 24 % more
iterations (the fb falling window). The model's deck: its TDC now is the loop's: centre -10.92
/ -15.54 / -0.85 ps in place of +3.00 / -2.92 / +3.01 ps (-13.9, -12.6 and -3.9 ps: 0.7, 0.6
and 0.2 of a step), every transition likewise, step -0.99 / +0.03 / -0.05 ps, tres_tdc +0.10 /
+0.03 / +0.004 ns; 28 / 20 / 25 % more iterations. The model bench's own figures with these
block figures were not run here. Wall times with no other run of this study beside them (tt,
01:47-02:01, load average about 6 from other simulations on the host): loop and model new 286 s, loop old
270 s, model old 248 s; the host's speed moved more than the decks' cost (4.1 to
4.8 ms an iteration over these runs, 2.8 to 3.2 ms in the runs side by side above), so the
iterations are the measure. No shorter deck was found for the tdc bench (below), so these
decks keep the sweep they had.

**What was tried** (tt, hand decks of the bench with the header that the signoff run writes;
"codes" compares the count read at every cycle, by sweep and grid offset, with the 10 ns deck;
the first two on the grid before the 16 ps shift, against its run of the 10 ns deck, 129,772
iterations; wall times beside other simulations, load average 7 to 9):

| variant | iterations | time points | wall s | codes that differ | figures that moved | result |
|---|---|---|---|---|---|---|
| 10 ns, trtol 7 (the deck) | 129,772 | 32,391 | 463 | - | - | reference |
| P5: period 5 ns (ref high 2.5 ns, fb 2.0 ns, the outputs read 2.5 ns after the ref edge) | 112,247 (-13.5 %) | 27,900 | 444 | 5 of 89, all one count lower (up sweep +8 ps, down sweep +48, +28, -12, -32 ps at the source) | t5 +4.07 ps (one grid step), max_step 24.10 against 20.37 ps, min_step 16.13 against 16.60, valid_ns 1.253 against 1.213 | not taken |
| R14: trtol 14 | 94,928 (-26.9 %) | 22,299 | 356 | 5 of 89, both ways | step 18.93 against 19.55 ps, t3 +4.03, t7 -4.19 ps, valid_ns 1.269; the offsets at the detector up to 0.97 ps apart | not taken |
| C13: chgtol 1e-13 (10 times the charge floor of the truncation-error test; on the 16 ps lower grid, against 130,228) | 60,406 (-53.6 %) | 9,877 | 181 | 46 of 89 | monotonic 0, step 12.85 ps, bracket 33.2 ps | not taken |

Short decks (the first six cycles, 60 ns, tt; iterations and time points): the deck 8,728 and
2,201 (1,592 accepted, 609 rejected); trtol 14 6,436 / 1,523; trtol 25 5,140 / 1,118; chgtol
1e-13 4,055 / 679; gear (maxord 2) 12,259 / 3,207; itl4 40 8,728 / 2,201.

The period: P5 saves 13.5 % (the rest of the cycle is 4.4 % of the points; the two falling
windows, 0.5 ns apart, overlap more) and moves the transitions up by up to about a grid step,
as the 4 ns period did in the first section; so the period stays 10 ns, and valid_ns and held
keep their meaning (the outputs read 5 ns after the reference edge, as the logic does on the
reference's falling edge; held over the 5 ns to the next reference edge). The tolerances: a
looser truncation-error test saves the most, and each step of it moved the codes (trtol 14:
the input edges themselves by up to 1 ps), as reltol 3e-4 did in the first section. No
variant that keeps every figure was found; the 3 minutes a run are not met.

**Not met.** The 3 minutes a run alone: with no other run of this study beside it the deck took
384 s at tt (`signoff sim`, 01:41-01:47, load average 6.0 to 6.6 from other simulations on the
host) and the deck before 401 s (02:01-02:07, load 5.5 to 6.2): the host ran 2.9 ms an
iteration in the first and 4.1 ms in the second, so these two wall times say more of the host
than of the decks; the iterations, 130,228 against 95,740 (+36 %), are the measure; at the quickest
rate seen in these runs (2.55 ms, the deck before at slow) the deck would take about 5.5 min
at tt (an estimate, not a run). What is left, none of it run on this
deck: fb falling with the reference (50 % duty) would give back the fb falling window (about a
quarter of the points) but is not the counter's duty; in the loop's TDC deck (6 ps grid, up
sweep only) the duty moved no transition out of its bracket at any corner (the table above),
which says nothing yet of this deck's 4 ps grid, down sweep, valid_ns and held. One start-up
cycle in place of two and one coarse point a side in place of two (87 cycles, about 4 %).

**Run.** 2026-12-21, schematic, one ngspice thread a run, two of these at a time beside the
other simulations on the host (load average 4 to 9). The deck before: `signoff sim
signoff/jetrelock.toml tdc --corner CORNER --samples 0` at tt in the worktree (00:08-00:13,
303 s, 299.7 s of analysis, 95,740 iterations), at slow and fast in a copy of the tree at the
commit before the change (01:34-01:41, 229 and 265 s, load average 6 to 7), each with the
figures and iterations of the CI script's run of 1b72716 to the digit; its samples are that
CI run's. The deck after: `signoff sim` at tt, slow and
fast, and the ten samples as hand runs with the sample headers that signoff writes (the
`_mismatch` sections and `.option seed=N`). The variants: hand runs with the tt header.
