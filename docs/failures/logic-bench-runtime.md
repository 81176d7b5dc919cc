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
