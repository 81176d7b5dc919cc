# CI: the run over its 60 minutes with the fourth DCO

**Seen.** The CI script's run on a clean clone of 2b8ca5f (2026-12-21, 22:39 UTC, 8 cores):
`make test` 78.9 minutes (4732 s), against 51.1 for 7295e3d on the same host with the third DCO
design. The loop bench took 40.4 / 42.6 / 53.3 minutes at tt / slow / fast (24.6 / 27.3 / 32.3
before); the model bench 13.6 / 18.2 / 14.8 (8.3 / 10.1 / 7.6); the spec stage 64.2 minutes,
the fault stage 12.4 (7.2). Every figure was met: the run is green, but over the 60 minutes
that CI is held to.

**Cause (not measured).** The loop bench at fast is the critical path, and its closed-loop
deck is what grew. Two changes of the fourth design are the suspects: its extraction keeps
every MOSFET finger of the larger buffers (first inverters 12 / 24 um in 3 um fingers, the
second inverters' pmos in four) as a device of its own, and the ring and its followers run at
twice and three times the current, with a wiring load on every ring node. Neither was separated
by a run.

**Fix.** None yet. To try, each measured on the loop bench at fast against this run's 53.3
minutes: the extraction with its parallel fingers merged (layout/merge_fingers.tcl; on the third
design it held the loop but lost the noise deck's held points, which are now decks of their
own: docs/failures/dco-merged-extraction-op.md), and the loop deck's time step and solver at
fast. No row's run length or cycle count is to be cut for it.

**Again (2026-12-22).** The CI script's run on a clean clone of 57daf15 (8 cores; the same
circuits and benches, every figure the same as 2b8ca5f's): `make test` 49.4 minutes, the loop
bench 24.0 / 26.4 / 33.3 minutes at tt / slow / fast, the model bench 8.6 / 11.3 / 9.3, the spec
stage 38.6, the fault stage 9.1. The same design ran within the 60 minutes there, about as fast as
the third design's run of 7295e3d. Which host each of these runs had is not recorded, so the
cause above is not shown: the host may account for it. A comparison of the two designs' loop
decks on one host, in CPU-minutes, is not made.
