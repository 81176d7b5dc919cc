# Wake run: sized from the model bench's twake, too short for the transistors' relock

**Seen.** The first run of the wake bench (benches/loop_wake.tcl, `signoff sim benches/wake.toml
loop_wake --corner tt`, 2026-12-21, transistors with the dco extracted) ran 112 reference cycles:
20 locked, 12 with the standby input high, 80 after its release. The loop had not relocked
within +-2 TDC steps for 15 cycles by the end (error -13.7 steps at the last cycle, returning
after an overshoot to +63.8), and measure.wake failed the run, so the bench printed no figure
after 2,487 s of ngspice.

**Cause.** The run's length was set from a model run with the model bench's twake (8.095 ns at
tt, its chain deck released 20 ns after the ring's enable from the operating point), which
relocked 49 cycles after the wake's first compared edge. After 140 ns with the dividers off the
transistors' first fb edge came 7.006 ns after en_div, 1.09 ns sooner: the first compared error
was -139.9 steps against the model's -82.3, and with the logic built without calibration (no
learned offset, no COMP) the loop pulls the whole of it in. The model from that state (twake
7.006 ns) relocks after 81 cycles, and the transistors swing about 10 % wider and slower.

**Fix.** The bench's -after is 125 cycles (157 in all, about 70 minutes at tt), sized from the
model with the transistors' twake; not run yet. A
run that does not relock now prints relocked = 0 with the window to its end as relock_us (a lower
bound, as measure.model gives it) and still runs the model and the comparison, so that a long run
is never lost for want of its last cycles.

**Run.** The bench as above; the model by hand (model/run_model.tcl -scenario step -table-only
with the bench's inputs, sb_on, sb_off, dtemp=0, twake 8.095 and 7.006 ns), 2026-12-21.
