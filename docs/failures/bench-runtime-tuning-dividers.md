# Tuning and dividers benches: run time a corner

**Seen.** In the CI script's last run the tuning bench took 10.1 / 10.3 / 16.0 minutes at tt /
slow / fast and the dividers bench 11.8 / 10.5 / 13.6, beside other simulations. Alone on one
thread (this machine, 2026-12-20, other simulations beside it) the decks before took:
tuning 8.7 / 8.7 / 15.2 min (the deck with tran's start at 0 ns, so that the same runs serve
the window study below), dividers 12.2 / 12.2 / 16.9 min.

**Cause.** Tuning: 20 transients of 9 ns (16 band end codes, 2 kdco codes, 2 pushing supplies),
each from the disabled state; a point costs a netlist reload (1.4 to 1.7 s), an operating point
with dynamic gmin stepping (1.6 to 2.7 s) and 3.8 (tt) to 4.9 (fast) Newton iterations on each
10 ps step (rusage of single points). The start-up settling (5 ns, held by the extracted ring's
self-heating) is more than half of every point, and every point is needed: the overlap takes
both end codes of every band. Dividers: two never-reset counters rode in each of the seven
chain runs; each counter costs about as much a step as the whole chain (the 2.8 GHz run at slow:
34.5 s alone, 96 s with three counters), and the runs above 2.8 GHz served no row.

**Fix.** Tuning (benches/tuning.sp, control block only): KLU after the first point at tt and fast
(at slow KLU's operating point fails at every point, so that corner stays on Sparse), only divp,
divn and vcc saved, each point after the first stopped 4.5 periods of a frequency it can't be
below after 5 ns (kdco and pushing points kept at 9 ns: their figures are differences of
frequencies 16 codes or 50 mV apart), and the extra operating point for vcc dropped. Dividers:
the sweep at 1.0, 2.0, 2.4 and 2.8 GHz; the counters out of the chain's runs into one recovery
run of their own (nine counters, every off-cycle state once, at 700 MHz, the chain's step rule);
Sparse kept (KLU no faster: 95 against 96 s, 34.45 against 34.52 s); only written vectors saved.

**Resolution of the tuning figures.** The frequency read over 2 ns anywhere inside the old 5 to
9 ns record scatters by up to 349 / 164 / 608 ppm (tt / slow / fast) about the 4 ns figure: the
ring's period moves from cycle to cycle on the 10 ps step grid. Between 4 and 5 ns the
self-heating still moves it by 100 to 500 ppm, so the window's start stays at 5 ns. The pushing
figure is a difference of about 380 ppm (tt) between two such records: it is resolved to about
+-40 % only, and moves by that much with any change of its records' windows (an earlier start or
stop in the study below). The kdco figure moves by 1 to 3 %.

**Old against new, tuning** (old: the deck before, records written from 0 ns and read from 5 to
9 ns as that deck reads them; new: this deck):

| figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| fmin_ghz (<= 1.6) | 1.01694 | 1.01694 | 0.954048 | 0.954048 | 1.01400 | 1.01401 |
| fmax_ghz (>= 2.4) | 3.38757 | 3.38808 | 2.65098 | 2.65116 | 4.19630 | 4.19770 |
| band_overlap_pct (>= 15) | 21.5632 | 21.5172 | 21.4338 | 21.4084 | 21.5532 | 21.4809 |
| kdco_mhz | 1.46652 | 1.46650 | 1.00228 | 1.00228 | 2.05288 | 2.05269 |
| push_mhz_per_v | 15.2683 | 15.2599 | 31.3116 | 31.3116 | -5.67329 | -5.69835 |
| kdco and pushing codes | b2 c186, 202; 194 | same | b4 c139, 155; 147 | same | b1 c204, 220; 212 | same |
| each point against old | | -66 to +150 ppm | | 0 to +101 ppm | | -200 to +333 ppm |
| wall time, min | 8.7 | 5.98 (7.8 the final deck, beside another run) | 8.7 | 7.6 (Sparse) | 15.2 | 10.8 (9.5 the final deck) |

Every row passes with the same margin at every corner. The slow column comes from a run of this
deck in which the solver switch was named klu, a name ngspice does not take for a variable: its
log holds "klu: no such variable" (so signoff voided that run), and all its 20 analyses ran on
Sparse, which is what the deck (switch renamed useklu) does at slow; the tt and fast columns come
from runs with KLU at every point, which the deck keeps for every point but the first (the first
point is then the old Sparse value, the same fmin as before; the final deck at tt gave every
figure the same, 2026-12-20). The window cut alone, from the old
records (cut at each new stop): end points -202 to +371 ppm, fmax +149 / +69 / +371 ppm,
band_overlap_pct -0.046 / -0.025 / -0.080, fmin, kdco and pushing unchanged.
Further cuts studied on the same records and not taken (none reaches 6 min at fast): window
start 4 ns moves fmin by +110 / +849 / +353 ppm and band_overlap_pct by up to 0.09; 3 ns by up
to +1184 ppm (and fails the drift check at slow); stopping the kdco and pushing points as the others (start
at 5 ns) moves kdco by 0.09 to 1.9 % and pushing by 0.4 to 35 %; sim time falls only from 152 to 111 ns
at fast with all of them. Setting the codes with `alter` instead of a reset a point gave the
same frequencies to 0.2 ppm and ran no faster (its operating points took longer).

**Old against new, dividers:**

| figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| fmax_ghz (>= 2.4) | 4.00 | 2.80 | 4.00 | 2.80 | 4.00 | 2.80 |
| delay_ps | 533.5 | 533.4 | 755.9 | 755.9 | 384.3 | 384.3 |
| cml_swing_min / max mv | 386.2 / 396.7 | 386.3 / 395.2 | 331.4 / 333.3 | 331.4 / 333.3 | 422.9 / 432.0 | 422.9 / 432.0 |
| cml_high_below_vcc_mv | 795.2 | 795.1 | 703.0 | 703.0 | 856.5 | 856.5 |
| power bgr / div2 / div2 / cml2cmos / div456 mw | 0.781 / 1.981 / 1.979 / 0.498 / 0.026 | 0.781 / 1.981 / 1.979 / 0.498 / 0.026 | 0.663 / 1.522 / 1.519 / 0.375 / 0.024 | 0.663 / 1.522 / 1.519 / 0.375 / 0.024 | 0.919 / 2.476 / 2.474 / 0.618 / 0.030 | 0.919 / 2.476 / 2.474 / 0.618 / 0.030 |
| input_swing_min / max mv | 299.3 / 304.1 | 300.6 / 304.1 | 292.3 / 298.6 | 293.9 / 298.6 | 305.9 / 309.4 | 308.4 / 309.4 |
| recovery cases / failures | 14 / 0 | 9 / 0 | 14 / 0 | 9 / 0 | 14 / 0 | 9 / 0 |
| wall time, min | 12.2 | 6.2 | 12.2 | 4.7 | 16.9 | 6.6 |

fmax_ghz is the top of each sweep (every point passes), a lower bound either way. The 2.0 GHz
run is the same transient as before with the counters out of its circuit: the same delay, levels
and powers at slow and fast, and at tt 533.4 against 533.5 ps and a largest CML swing of 395.2
against 396.7 mV (sampled peaks of a solve with a smaller matrix);
input_swing_min rises because the 3.4 and 4.0 GHz points, where the 20 fF of wire takes the most
of the source's swing, are gone; input_swing_max, the figure held against the DCO's weakest
swing, is unchanged. The recovery cases are every off-cycle state once at 700 MHz, where the
cases before repeated some of them at each point's clock.

**Run.** `signoff sim signoff/jetrelock.toml tuning|dividers --corner tt|slow|fast --out
build/sim/NAME -j 1`, one or two at once, 2026-12-20: the decks before (tuning with tran's start
at 0 ns), then these decks; a first form of the dividers deck with three counters in each of the
four chain runs (7.7 min at slow), one with a second recovery run at 250 MHz and 160 ps steps
(4.7 min at slow, failed at tt: see benches/dividers.sp); hand runs of single points of the
tuning deck with `rusage`, at tt and fast, and of the operating point with KLU and more gmin and
source steps at slow (failed as in the run).

## 2026-12-20, second pass: the tuning bench against 6 minutes a corner

**Seen.** In the CI script's run of e77a73c the tuning bench took 9.0 / 12.1 / 12.8 minutes at
tt / slow / fast beside about eight other benches. Alone (`signoff sim signoff/jetrelock.toml
tuning --corner C --out build/sim/base_C` on 22adbe7, 2026-12-20, one or two of these runs at
once and other simulations beside them, load average 3 to 7 on the 8 cores): 6.1 min at
tt (5.2 min of it ngspice, the rest the DCO's extraction), 7.9 min at slow (7.1 ngspice), 9.1 min
at fast (9.05 ngspice). The 6-minute target is missed at every corner (at tt by 0.1 min).

**Where the time goes.** 20 transients, each from a netlist reload and an operating point: at
tt 11 to 23 s a point (the first, on Sparse and 9 ns long, 23 s; the 4.5-period points 11 to
15 s; the kdco and pushing points, 9 ns, 14 to 16 s), at fast 23 to 30 s. A hand run of one
point (band 4 code 0, tt, KLU, 0 to 8 ns, `rusage all`): reload 1.9 s (subcircuit and parameter
expansion 1.18 s, parsing 0.70 s), operating point 1.5 s (318 iterations of dynamic gmin
stepping; plain Newton fails even with itl1 = 400, gmin stepping off ends in NaN), transient
17.7 s for 814 time points (every step at the 10 ps limit, no rejected point, 3.9 iterations a
step), of which 14.75 s is the devices' load (the DAC's 113 and the code buffers' 92 PSP
MOSFETs, the ring's HBTs and the bandgap's), 1.4 s the factor and 0.4 s the solve. So the cost is
the simulated time at the 10 ps step: 5 ns of start-up settling at each of 20 points (more than
half of it), the reads, and about 3.4 s a point of reload and operating point.

**Tried: the points stepped inside one transient.** The sixteen band end codes in one run (tt
and fast): the first point from enable as now (its 5 to 9 ns read), then the code sources
stepped (`alter @v..[pwl]` before the run: each point 5 ns long, 50 ps edges through the kit
buffers), every point read over 3 periods from a delay after its step and set against the fresh
start's figure of the deck (hand runs of the bench's run deck with its netlists, build/study,
181 s at tt and 274 s at fast for the 84 ns). ngspice's `stop when time > T`, `alter` and `resume`
(a deck that picks each step from the frequencies already read) also work in a control block
(hand run of an RC deck). The steps settle neither quickly nor to the fresh start's value:

| read from the step | fmax tt | band_overlap_pct tt | fmax fast | band_overlap_pct fast |
|---|---|---|---|---|
| fresh start (the deck) | 3.38808 | 21.5172 | 4.19770 | 21.4809 |
| 2.0 ns | -1930 ppm | -46.6 | -4440 ppm | -8.2 |
| 2.5 ns | -1580 ppm | -10.1 | -3430 ppm | -2.4 |
| 3.0 ns | -888 ppm | -4.5 | -1230 ppm | -1.2 |

Cause, as far as these runs show: at the band carry 3 -> 4 (band bits 011 -> 100: the 201- and
402-unit cells off, the 804-unit cell on) band 4 code 0 still reads +55,000 ppm 2 ns after the
step at tt (+14,000 at fast); every end point that follows a step sits 500 to 2000 ppm below its
fresh-start figure 3 to 3.5 ns after it and still moves by about 100 ppm a nanosecond. A fresh start of band 3 code 255 run to
25 ns (tt) reads -19 ppm at 5 ns, -112 at 10, -197 at 20 against its 5 to 7.6 ns figure: the
self-heating's slow tail, which a ring that has run 40 ns at other codes has further along. A
stepped run thus measures another state of the ring than the deck's fresh start, and no delay
of 3 ns or less gives the figures unchanged. Not kept.

**Fix (kept).** The control block reads the corner's vcc from the supply source before the
first analysis (`@vvcc[dc]`) in place of the first point's record, so the first point, like the
others, runs on KLU at tt and fast (Sparse at slow, as before); the deck is otherwise the same.
Its gain is small: the first point took 23 s at tt and 40 s at fast against 23 and 41 s before,
in runs where every other point ran 1.56 (tt) and 1.2 (fast) times slower than before under the
machine's load (the slow run, the same analyses as before, 1.26 times): about 8 s a corner.
The new runs' wall times below are the load's, not the deck's.

**Old against new** (each point against the same point of the run before):

| figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| fmin_ghz (<= 1.6) | 1.01694 | 1.01694 | 0.954048 | 0.954048 | 1.01400 | 1.01401 |
| fmax_ghz (>= 2.4) | 3.38808 | 3.38808 | 2.65116 | 2.65116 | 4.19770 | 4.19770 |
| band_overlap_pct (>= 15) | 21.5172 | 21.5172 | 21.4084 | 21.4084 | 21.4809 | 21.4809 |
| kdco_mhz | 1.4665 | 1.4665 | 1.00228 | 1.00228 | 2.05269 | 2.05269 |
| push_mhz_per_v | 15.2599 | 15.2599 | 31.3116 | 31.3116 | -5.69835 | -5.69835 |
| each point against old | | b0 c0 -0.016 ppm, the rest 0 | | all 0 (Sparse, as before) | | b0 c0 +9.5 ppm, the rest 0 |
| wall time, min | 6.1 | 8.2 (load 8.5) | 7.9 | 9.3 (load 8.4) | 9.1 | 11.0 (load 8.4) |

**Not met: 6 minutes a corner at slow and fast.** With the figures defined as a fresh start
read from 5 ns after enable, each of the 20 points needs its own start, and the start-up
settling is most of the run. What would meet it, each needing a study and a decision of its own:
figures read from a ring that has run (a stepped deck, whose end points read 0.05 to 0.2 %
below the present figures 3 to 3.5 ns after their steps and still move: a change of the figures'
definition, not of the deck's speed alone); or a deck with fewer MOSFETs to load (the 92 of the static
code buffers), which changes the decks derived from this one (the code step's edges in the
model bench's blocks).

**Run.** `signoff sim signoff/jetrelock.toml tuning --corner tt|slow|fast --out
build/sim/base_C` (the deck of 22adbe7) and `... --out build/sim/new_C` (this deck),
2026-12-20, 18:46 to 19:38 UTC; the stepped hand runs build/study/tt/s1.sp (tt, 181 s),
build/study/fast/s1.sp (fast, 274 s), the 25 ns fresh start build/study/tt/s2.sp (61 s), the
single point with `rusage all` and the three operating-point hand runs (itl1, gmin stepping off)
in build/study/tt/p1.
