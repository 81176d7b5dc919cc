# flow: the kit's extra DRC rules no faster on more threads

Seen: the kit's KLayout DRC deck's extra rules (its sg13g2_maximal deck, deep mode) took
1,364 s on one thread on the routed logic (flow/run.tcl on two threads, 2026-12-21, the RTL
before that day's logic changes; all of the deck's parts then ran with run_drc.py's
`--density_thr=1`, which sets every part's KLayout threads, not only the density deck's). Given
two threads (`--density_thr=2`, run_drc.py with the extra rules and its forbidden-layer and pin
tables only) on the day's routed layout, it had used 21.4 minutes of processor time in 25.3
minutes and had not finished when it was stopped (run_drc.py by hand, 2026-12-21, beside other
work on a loaded machine): the deck keeps about one core busy whatever it is given. The
flow bench's target of 30 minutes on four threads needs the checks after the flow to end within
about 20 minutes of the flow.

Cause: in deep mode KLayout runs most of that deck's operations on one thread; its threads
serve the tiled mode, which the kit's deck does not offer (run_mode deep or flat only), and the
deck has no switch that splits its rules into parts (only its filler, latch-up and recommended
rules can be left out, and those are part of the full deck).

Fix: none within the kit's deck. The bench runs the extra rules as one check of one thread,
started with the others as soon as the GDS exists, and the other checks (the main rules with
the antenna and density decks, LVS, equivalence, the gate-level cases, the timing) beside it on
the other threads; the extra rules then set the checks' wall time, and the bench's time is the
flow's plus theirs ("jetrelock: the logic's OpenROAD flow", section "Runs", for the figures of
the final run).

Later the same day: the kit's runner's flat mode (its `--run_mode=flat`, the same rules) on the
routed layout of the flow bench's run of 0d51fef, one thread each, on a machine loaded to about
7 on 8 cores: the extra rules in 894 s (1,679 s deep in that run), the main rules in 390 s
(597 s), the antenna and density decks after them; both modes gave the same items (none but the
8 minimum-density ones). The bench runs both DRC parts in flat mode since; run by hand
(run_drc.py in a scratch folder), not yet in the bench.
