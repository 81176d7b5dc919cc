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

## 2026-12-21, third pass: the loop's code drivers, and one netlist a run

**Seen.** The tuning deck drove dco_dac's codes and dco's en through kit sg13g2_buf_1 (92
MOSFETs of static code buffers), where the PLL's top netlist takes each of the logic's lines
into its block through one kit sg13g2_inv_1 fed with the complement: the DAC delay that the
model bench reads in a deck derived from this one counted one small inverter more than the
loop's path. And the bench still took more than 6 minutes at every corner
(`signoff sim signoff/jetrelock.toml tuning --corner C --out build/sim/base_C`, deck of
f867fe0, 2026-12-21 00:09 to 00:25 UTC, two of these runs at once and other simulations on the
machine, load average 4 to 9 on the 8 cores): 6.14 / 7.88 / 8.15 min at tt / slow / fast.

**Where a point's time goes** (hand runs of the bench's run deck, extracted dco, one thread,
tt, KLU, 2026-12-21, `rusage all`; build/study). One point of 8 ns (5 ns start, 3 ns read), band
7 code 255: 19.3 s of analysis, of which the transient 18.4 s for 814 time points (every step
at the 10 ps limit) and 3,497 Newton iterations: the devices' load 15.3 s, the factor 1.6 s,
the solve 0.46 s, the truncation error 0.51 s. The operating point (the disabled state) is 0.8
to 1.2 s of it (206 to 316 iterations: plain Newton fails, then dynamic gmin stepping); a reset
(the netlist re-read, its subcircuits and parameters expanded, the circuit set up) 1.2 to 1.5 s
more (a load and three resets: 4.7 s of a 92 s run outside its analyses). The load is the
HBTs': the same point with the buffer drivers and with the inverter drivers, run at the same
moment, took 20.46 and 20.01 s (band 4 code 0) and 19.27 and 19.27 s (band 7 code 255), so the
46 MOSFETs of the buffers' first stages cost nothing measurable, while the point without the first divider (17 npn13G2; a diagnostic deck only, not a
bench) took 14.3 against 16.0 s. The simulated time is the rest: 20 starts of 5 ns (held by the
self-heating tail and the top codes' ineg mirror, see the header of the deck) against about 52
ns of reads; the records already hold 3 to 5 whole periods (7 at the kdco and pushing points),
so a stop at the 4th crossing would save about one period a point (about 4 % of the simulated
time, not run).

**Fix.** (1) Drivers (benches/tuning.sp, f4d6c16): one kit sg13g2_inv_1 a line, fed with the
complement from an ideal inversion of each bench source (E<line>: v(<line>_n) = v(vdd) -
v(<line>_i)); the sources keep their names and levels (V<line>, <line>_i), the drivers their
instance names Xbuf_<line>, and the DAC's inputs and en their nets, so the decks derived from
this one (the loop bench's tuning search, the model bench's band, step and drift decks, the
noise budget's set-up) run unchanged. (2) One netlist a run (the control block): no reset a
point; each point's codes and the pushing points' vcc by `alter` of the bench sources to the
levels that the band, code and vcc parameters give them; each transient still starts from its
own operating point, the disabled state solved for the codes set, now by `option noopiter`
straight from dynamic gmin stepping (the same operating point to 10 digits in 105 to 215
iterations against 206 to 316; hand run at tt); KLU and the save list set once.

**Old against new** (base: the deck of f867fe0; drivers: f4d6c16, a reset a point; final: this
deck; each point against the column before):

| figure | tt base | tt drivers | tt final | slow base | slow drivers | slow final | fast base | fast drivers | fast final |
|---|---|---|---|---|---|---|---|---|---|
| fmin_ghz (<= 1.6) | 1.01694 | 1.01692 | 1.01692 | 0.954048 | 0.954068 | 0.954068 | 1.01401 | 1.014 | 1.014 |
| fmax_ghz (>= 2.4) | 3.38808 | 3.3875 | 3.3875 | 2.65116 | 2.65122 | 2.65122 | 4.1977 | 4.19845 | 4.19845 |
| band_overlap_pct (>= 15) | 21.5172 | 21.4722 | 21.4721 | 21.4084 | 21.412 | 21.4113 | 21.4809 | 21.5132 | 21.5132 |
| kdco_mhz | 1.4665 | 1.47764 | 1.47762 | 1.00228 | 1.00181 | 1.0018 | 2.05269 | 2.07387 | 2.07387 |
| push_mhz_per_v | 15.2599 | 12.5849 | 12.5778 | 31.3116 | 31.3896 | 31.3933 | -5.69835 | -5.50275 | -5.50275 |
| kdco and pushing codes | b2 c186, 202; 194 | same | same | b4 c139, 155; 147 | same | same | b1 c204, 220; 212 | same | same |
| each point against the column before | | -131 to +158 ppm | -0.5 to +1.4 ppm | | -44 to +22 ppm | -1.0 to +2.8 ppm | | -188 to +178 ppm | 0.0 ppm |
| wall time, min (first runs, two at once) | 6.14 | 5.89 | 4.13 | 7.88 | 7.82 | 6.16 | 8.15 | 8.60 | 6.60 |
| CPU (user) of those runs, min | | | 4.00 | | 7.20 | 6.05 | | 8.07 | 6.49 |

The drivers moved every point inside the read's own spread (349 / 164 / 608 ppm at tt / slow /
fast, above): the en edge reaches the ring one stage earlier, and the ring's period on the 10
ps grid then lands elsewhere; fmin by -20 / +21 / -17 ppm, fmax by -171 / +23 / +178 ppm and
band_overlap_pct by -0.045 / +0.004 / +0.032, against margins of 0.58 GHz, 0.25 GHz and 6.4
points at the worst corner: harmless to the rows. kdco_mhz moved by +0.76 / -0.05 / +1.03 % and
push_mhz_per_v by -17.5 / +0.25 / +3.4 %, inside their resolution (1 to 3 % and about +-40 %,
above). One netlist a run moved no point by more than 2.8 ppm (fast: none at all) and no figure
but in its fifth or sixth digit: band_overlap_pct by -0.0001 (tt) and -0.0007 (slow), kdco_mhz
by -0.00002 and -0.00001, push_mhz_per_v by -0.06 and +0.01 %.

**Run time, each deck beside the one before at the same moment** (the wall times above move by
a quarter with the machine's load: the final deck at tt took 4.13, 4.71 and 4.23
min at three moments, so each change is timed against its predecessor run beside it;
`signoff sim ... --out build/sim/pbase_C` on a copy of f867fe0 beside `... --out
build/sim/pfin_C` (pfin2_tt at tt), 2026-12-21, load average 6 to 9; minutes wall / CPU user):

| corner | deck before (buffers, a reset a point) | this deck | change |
|---|---|---|---|
| tt | 4.94 / 4.88 | 4.23 / 4.19 | -14 % |
| slow (Sparse) | 6.57 / 6.55 | 5.33 / 5.30 | -19 % |
| fast | 7.24 / 6.85 | 6.30 / 5.88 | -13 % wall, -14 % CPU |

and at tt the drivers' deck with a reset a point (f4d6c16) beside this deck: 4.85 / 4.52
against 4.71 / 4.35 min (-3 %). A pair still shares the machine with six or seven other
processes, so the two tt pairs (-14 % and -3 %) differ by more than the drivers can explain
(the paired single points above found no change from them): at tt the gain is 3 to 14 %, at
slow, on Sparse, the reset a point cost most (3.7 s a point). Every figure of these runs equals
the final column above (the same deck: every point to 0.0 ppm).

**Not met: 6 minutes at fast.** This deck took 5.33 min at slow and 6.30 at fast beside another
run (6.16 and 6.60 in the first runs of the night), 4.13 to 4.71 at tt; the deck before, 6.57
and 7.24 beside it. What remains is the simulated time at the 10 ps step, with the HBTs' load
on each step: 20 starts of 5 ns and about 52 ns of reads. Each of what would cut more changes what a figure
is and needs a decision of its own: a window from 4 ns (about 20 ns less, 13 %; it moved fmin by
+110 / +849 / +353 ppm and band_overlap_pct by up to 0.09 in the study of 2026-12-20 above,
harmless to the rows, and it reads the ring 1 ns less settled); the kdco and pushing points
stopped as the others (about 5 ns less; kdco moved by up to 1.9 % and pushing by up to 35 %);
or figures read from a ring that has run (the stepped deck above).

**Tried, not kept: KLU at the slow corner** (hand runs of the operating point with this deck's
drivers, band 0 code 0 and band 7 code 255, 2026-12-21, build/study/klu): dynamic gmin stepping
fails ("The temperature limiting function received NaN"), true gmin stepping then converges,
in 6.8 to 7.0 s an operating point (against about 1 s on Sparse), with singular-matrix warnings
at xdco.g2; with `option noopiter` the same; with gminsteps = 40 gmin and source stepping fail;
with gmin = 1e-10, rshunt = 1e9 it converges in 2.75 s, but to another circuit (v(ib) 1.70113
against 1.70123 V). The slow corner stays on Sparse.

**The decks derived from this one** (written by the construction of each bench, copied into a
hand script, from the corner's header and blocks of the runs above, run once; build/study):
- the loop bench's tuning search (benches/loop.tcl tune_points, its first round, band 3 codes 64
  and 192, tt): ran, 2.10733 and 2.29165 GHz (`measure.loopbench freq`), 48 s;
- the model bench's band deck (benches/blocks.tcl tune_make, band 2 code 32, tt): ran, 1.75612
  GHz, 24 s; its drift deck is the same deck with another header;
- the model bench's step deck (benches/blocks.tcl step_make, its Vt8 line replaced by the
  50 ps step; `measure.blocks step`), in the band the model bench picks (tt 2, slow 4, fast 1),
  this deck's drivers against the buffers: tdac 303 / 381 / 251 ps against 355 / 379 / 205 ps,
  tdac_delay 308 / 375 / 330 ps against 306 / 415 / 402 ps, their sum 611 / 756 / 581 ps
  against 661 / 793 / 606 ps (25 to 50 ps less: the buffer's first stage out of the path, inside
  the fit's 15 % precision for each part), fit residual 0.061 / 0.007 / 0.036 against 0.015 /
  0.014 / 0.045 of the step (the fit fails above 0.10), kloc 1.487 / 0.999 / 2.100 against
  1.515 / 0.999 / 2.091 MHz per LSB;
- the noise budget (benches/noise.tcl, whole, at tt, band 2 code 194, with -kicks 20 -phases 4
  in place of its defaults 40 and 16 to save time; its substitutions of the dco's instance, the
  tuning lines' ammeters and `alter ven dc` held en high as before): ran, period run 1.99121
  GHz, rj_ps 7.456, noise_vpp_v 0.400, 185 s.
None of their files needed a change. One comment in benches/blocks.tcl (before tco_make) still
says that the DAC's step delay starts at the input of a kit sg13g2_buf_1, the tuning deck's code
driver; it now starts at the input of the line's sg13g2_inv_1, as in the loop.

**Run.** `signoff sim signoff/jetrelock.toml tuning --corner tt|slow|fast --out build/sim/NAME
-j 1`, 2026-12-21 00:09 to 01:25 UTC, two at once: base_C (f867fe0), inv_C (f4d6c16), alt_C
(this deck), then the pairs pbase_C / pfin_C (and pinv_tt / pfin_tt); hand runs in build/study:
the paired single points with `rusage all` (ab), the point without the divider (diag), the
operating point with and without noopiter (opt), a reset a point against `alter` (alt: 3 points,
0.6 ppm at most), KLU at slow (klu), the derived decks (derived*, noise_tt).
The committed deck, run once more at tt and fast (final_C, 01:23 UTC, two at once): every
point to 0.0 ppm against pfin_C, 5.02 and 6.71 min (load average 6 to 7).
