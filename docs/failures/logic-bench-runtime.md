# The logic bench: a Verilator build for every model case

## 2026-12-20

**Seen.** In the CI script's run of e77a73c the logic bench (benches/logic.tcl) took 490 s in
the spec stage and 12.6 min in the fault stage, beside the other benches. Alone on this machine
(`SIGNOFF_DIR=build/logic_base tclsh benches/logic.tcl` with the bench of 22adbe7, 2026-12-20,
other simulations beside it, load average 6 to 7 on the 8 cores): 563 s wall, 551 s of
user CPU; cases = 21, failures = 0.

**Where the time goes** (the same run, from the case folders' file times): the nine model cases
took 546 s, the Icarus benches 17 s. Each model case ran one Verilator build of the logic
(model/cosim.tcl through run_model.tcl, into its own folder: 12 to 18 s, with two compile jobs),
then ngspice (31 s for cold16, 33 to 42 s for the other cold starts, calfail and lol, 44 s for
standby, 66 s for freqerr's 21 us: 369 s in all), then measure.logiccheck (about 6 s, of which
4.9 s reading the 50 MB table, 260,000 to 460,000 rows of 12 values, line by line).

**Cause.** The builds repeated. A build's inputs are the RTL and the cosim wrapper, Verilator's
flags and the parameters given to it (N as NSEL_PRESET, the presets, CAL_EN, TRIM_EN, the reset
gains): the nine cases give three sets only, N = 16, 20 and 24. The corner's vdd, edge and tco
go into the ngspice include that wires the library, not into the library. So cold20, standby,
freqerr, lol and calfail (tt, N = 20) ask for the same build and include, and cold20_slow and
cold20_fast for the same library with their own include.

**Fix.** benches/logic.tcl gives each corner and N one logic folder (run_model.tcl -logic, which
rebuilds only where its stamp of vdd, edge, tco and the parameters differs), emptied at the
start of every run, and sets JETRELOCK_LOGIC_CACHE to a cache folder of the run: model/cosim.tcl
then takes the library from there where one was built from the same inputs (a SHA-256 of the
Verilator and ngspice versions, the build's arguments and every source's name and content) and
writes the include as before. Without the variable (every other caller: the loop bench, the
model bench, make) it builds as before. Three Verilator builds a run in place of nine. The
checks read the table with numpy's reader (measure.logiccheck.read_table: the same names,
values and failures as measure.wave.read_wrdata; cold20's table: 1.3 s against 4.9 s, every
vector equal).

Not changed: the run lengths. The cold starts lock 5.7 to 8.2 us after the reset's release
(cold20_fast 8.23 us), and their check is the specification's 10 us with 45 locked edges after
it, so 12 us is 1.5 us beyond the shortest run that can still show a lock at 10 us; standby
relocks 0.18 us after the wake at 12 us (run to 14 us), freqerr 6.9 us after it (run to 21 us),
lol 0.78 us after its step at 11 us (run to 14 us). Cutting each to its least length would save
about 10 % of the ngspice time and shorten the span over which the lock is shown to hold; not
taken. No case runs beside another (the bench counts as one core).

**Same answers.** Every `ok` line, `cases = 21` and `failures = 0` are as before (the two
outputs equal but for the timing lines). Each case's table holds the same rows with the same
values (to the 9 digits of the run before, which printed fewer). The libraries are the same
files: in the run before, the seven N = 20 cases' separate builds (tt, slow and fast) were
byte-identical (SHA-256 4274dbaf...), and so are this bench's three builds to the run before's
(N = 16 71304e96..., N = 24 84557d11...).

**Run.** 2026-12-20, other simulations on the machine (load average 6 to 8.5). The
bench before: `SIGNOFF_DIR=build/logic_base tclsh build/logic_orig.tcl` (the bench of 22adbe7):
563 s wall, 551 s user CPU. This bench: `signoff sim signoff/jetrelock.toml logic --out
build/sim/logic_new` (beside one tuning run): wall_s 504 s, 403 s user CPU; the nine model
cases 484 s, of which ngspice 403 s (the load's: the same runs took 369 s before), the first
three with their builds (cold16 57 s, of which ngspice 35 s) and the others 4 to 5 s beyond
their ngspice time. The planted fault (tests/faults/gray_decode_index.patch, `patch -p1` on a
copy of the tree without build/ and .git, `SIGNOFF_DIR=build/fault_run tclsh
benches/logic.tcl`): cases = 21, failures = 78 (every model case but calfail, and calibrate,
branches and the nine corner cases), 562 s wall, 513 s user CPU; its three libraries differ
from the good ones (N = 20: 955e5014...), as the cache's key on the sources' content makes them.

## 2026-12-21: two at once, runs as long as their checks, the runtime compiled once

**Seen.** The bench above took 504 s in the CI script's spec stage and 8.6 min in its fault
stage (with tests/faults/gray_decode_index.patch, four benches at once). On this machine,
2026-12-21, the bench of f867fe0 (`signoff sim signoff/jetrelock.toml logic --out
build/sim/logic_before`, other simulations beside it, load average 7 to 8 on the 8 cores):
wall_s 382.8 s (6 min 24 s by `time`), 383 s user and 26 s system CPU, 106 % of one core;
cases = 21, failures = 0. The nine model cases took 370.8 s, of which ngspice 312.5 s (cold20
29.6 s to freqerr 53.9 s), the three Verilator builds about 14 s each, the Icarus cases 12 s.

**Cause.** One case at a time: the second core the bench may use stood idle (the model cases
are independent ngspice runs; the builds are shared by parameter set through the cache). The
runs were longer than their checks need (the cold starts 12 us for a check at 10 us, calfail
10 us where cal_fail rises at 5.17 us and nothing moves after it). Each of the three builds
compiled the Verilator runtime again (verilated.cpp alone 10 s of the 10.2 s of compiling, in
one of the two compile jobs), the same objects for every parameter set.

**Fix.**
- Two at once (benches/logic.tcl). The bench runs two jobs at once (the logic's builds, or a
  case: its model run, or an Icarus bench, then its checks; each a Tcl coroutine over its
  commands' pipes), and every heavy step holds one of two lock files (slot0, slot1 in the run
  folder's slots) while it runs: the ngspice runs through run_model.tcl's JETRELOCK_SLOTS, the
  build's compiles through the same wait in model/cosim.tcl, the bench's Icarus steps and
  checks through its own `slot`. So the builds' two compile jobs never run beside a case, and
  at most two heavy processes run at any time. Sampled every 0.5 s through the run below (the
  processes under the bench that used over 40 % of a core since the sample before): 2 busy
  in 230 samples, 1 in 88, 0 in 25, never 3. The builds (three libraries, by a 20 ns run of
  the first case of each corner and N) go beside the Icarus cases; the model cases start once
  they are done, the longest run first (freqerr, lol, standby, the cold starts, calfail).
  Every case's answers are printed in the cases' order, whatever the order the runs ended in.
- The build cache alone. The bench gives run_model.tcl no shared logic folder (-logic) any
  more: each case builds in its own folder, emptied first, so run_model.tcl's stamp (the
  build's parameters, not the RTL's content) never finds a build, and every case takes its
  library through model/cosim.tcl's cache, keyed on the sources' content (each case's
  vlnggen.log says "the library of an identical build"; the bench would print a case that
  built its own).
- The runtime compiled once (model/cosim.tcl, only with JETRELOCK_LOGIC_CACHE): each compile
  of a build goes through an object cache beside the libraries (Verilator's OBJCACHE names
  `tclsh model/cosim.tcl -objcache DIR` as the compiler's prefix), keyed on the compiler's
  version line, the command line and the preprocessed source. The first build compiles
  everything; the other two take verilated.o, verilated_threads.o, the shim and main and
  compile only the design's own Vlng__ALL.o. By hand, one after another (2026-12-21, load 7
  to 8): 13.4 s, then 7.2 and 8.1 s, in place of about 14 s each. The bench's builds, beside
  the Icarus cases: 32.8 to 34.5 s, against 46.0 s for the three full builds one after another
  (run logic_par, cda7462).
- Each run as long as its checks need, 45 locked edges (0.45 us) beyond each check's bound:
  the cold starts 10.5 us in place of 12 (the specification's lock within 10 us of the
  reset's release at 1 ns: 10.45 us), standby 13 in place of 14 (within 0.5 us of the wake
  at 12 us: 12.95), lol 13.5 in place of 14 (within 2 us of the step at 11 us: 13.45),
  calfail 7 in place of 10 (cal_fail at 5.17 us, then 1.83 us in the sequencer's fail state,
  which only a register command or a reset leaves: the cosim holds the register port
  inactive). freqerr stays at 21 us (its check has no bound; its new search and lock took
  6.93 us after the wake, and the run ends 2.07 us beyond).

**Same answers.** Every `ok` line, `cases = 21` and `failures = 0` are those of the bench
before (the outputs equal but for the timing and figure lines). With the cases two at once
and the old lengths (run logic_par, cda7462), each case's table was byte for byte the one
before. The shortened runs' tables hold the same rows as the long ones up to their end but
the last (the step that lands on the new tstop, where the long run's step went 18 ps beyond;
cold16: the first 229,959 of its 229,960 rows equal). measure.logiccheck now prints one
figure line a model case; on the bench before's tables and on this bench's, every figure is
the same (the model on the tt, slow and fast block figures, 2026-12-21):

| case | figures (both runs) | run |
|---|---|---|
| cold16 | phase locked 6.622 us after the reset's release, lock high from 6.103 us, band 1 at the end | 12 -> 10.5 us |
| cold20 | 6.592 us, 6.083 us, band 2 | 12 -> 10.5 us |
| cold24 | 6.652 us, 6.123 us, band 4 | 12 -> 10.5 us |
| cold20_slow | 5.722 us, 5.683 us, band 4 | 12 -> 10.5 us |
| cold20_fast | 8.232 us, 6.533 us, band 1 | 12 -> 10.5 us |
| standby | band 2 and code 192 held, locked 0.183 us after the wake, lock high again from 12.343 us, band 2 at the end | 14 -> 13 us |
| freqerr | band 2 and code 192 held, locked 6.933 us after the wake, lock high again from 18.423 us, band 2 at the end | 21 us |
| lol | lol high from 11.023 us, lock low from 11.023 us, locked 0.783 us after the step | 14 -> 13.5 us |
| calfail | cal_fail high from 5.173 us, the ring off from 5.173 us | 10 -> 7 us |

The three libraries are the same files as the bench before's (SHA-256 e68354b7... N = 20,
c55138ee... N = 16, 959f9d6b... N = 24), built through the object cache or not.

**The planted fault** (tests/faults/gray_decode_index.patch, `patch -p1` on a copy of the tree
without build/ and .git, `SIGNOFF_DIR=build/fault_run tclsh benches/logic.tcl`, 2026-12-21,
load 6 to 8): cases = 21, failures = 75, the same 19 failing cases as the bench before on the
same copy (every model case but calfail, calibrate, branches and the nine corner cases), where
the bench before counted 78. The three fewer: with the fault the second calibration's cal_fail
rises at 11.38 us (cold24) and 13.57 us (standby, lol), after the shorter runs end, so cold24's
"cal_fail stays low" and "ring and dividers on at the end" and standby's and lol's "cal_fail
stays low" pass, and cold20's band, back at 2 by 12 us, is wrong (1) at 10.5 us, a failure
the longer run did not see. Each of those cases fails other checks (cold24 3, standby 3, lol
4). Times, the bench of 069c76d on the copy: 216.8 s wall_s (3 min 37 s), 377 s user and 25 s
system, at most 2 busy processes (313 of 422 samples with 2), load 6.4 to 7.8; against 471.7 s
(7 min 52 s), 472 s and 28 s for the bench before on the same copy. (The bench of 43bb32a,
three jobs at once, gave the same lines in 218.0 s.)

**A bench failure on the way.** Seen: the first run on the fault copy, with SIGNOFF_DIR given
as a relative path, stopped at its first build ("flock: cannot open lock file
build/fault_run/slots/slot0"). Cause: the compiles run in the build's own folder, where the
relative lock folder does not exist. Fix: the bench takes the run folder by its full name and
cosim.tcl gives the compiles the lock folder by its full name (43bb32a); the failure stopped
the bench (exit 1), as a check that can't run must.

**Run.** Before: above (382.8 s wall_s, 383 s user, 26 s system, load 7 to 8), and again
from a copy of f867fe0 right after the run below (`signoff sim ... logic --out
build/sim/logic_before2`, load 5.6 to 8.2): wall_s 334.2 s (5 min 35 s), 334 s user and 23 s
system, 1 busy process in 577 of 652 samples. After, the bench of 069c76d: `signoff sim
signoff/jetrelock.toml logic --out build/sim/logic_j2` (2026-12-21, other simulations beside
it, load average 8.4 to 10.1): wall_s 179.7 s (3 min 01 s by `time`), 260 s user and 20 s
system CPU; the builds 34.5 s; the busy processes sampled as above. Once more with the bench
as committed (d93818c, `--out build/sim/logic_final`, load 6.9 to 7.9): wall_s 179.3 s (3 min
01 s), 304 s user and 23 s system, 2 busy in 242 of 346 samples and never more; the same
answers and figures. The same bench with three jobs at once (6e0a73b, a third case's start-up beside two
locked steps; busy 3 in 2 of 358 samples) took 155.5 s at load 6 to 7.5 and 192.8 s at load
8.4 to 9.2: on this shared machine the wall time moves by a quarter with the load beside it.
No run here was alone.

**Not changed (outside the bench's files).** The model's deck (model/run_model.tcl) keeps every
vector of the run in memory (400 to 550 MB a run): with `.save` of only the eleven vectors its
table writes, cold16's deck ran in 28.4 s wall and 26.5 s user in place of 33.3 s and 31.2 s
(85 MB in place of 408 MB), its table byte for byte the same (2026-12-21, the two decks side
by side, load 7). And run_model.tcl's model_wall_s counts ngspice's wait for a lock file, so
the bench's "of which ngspice" is the run's time with that wait.
