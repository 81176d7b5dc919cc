# Relock from standby: met only for a wake that repeats the learned first fb edge

**Seen.** The model bench prints relock from standby after 10 C as 0.133 / 0.233 / 0.143 us at
tt / slow / fast (the CI script's run of 2b8ca5f), and signoff judges the specification's row
(0.5 us) met. The model holds the first feedback edge after every restart at one twake, the
model bench's chain deck's (model/dco_phase.va: x = twake + rph Tref - Tref, for the learning
restart and for every wake alike), so the offset that the logic learns at its learning restart
cancels each wake's exactly. The dividers do not repeat their first edge: the restart bench
(make restart, docs/states.md, "Restart of the divider chain": the divider chain on transistors,
schematic, the third DCO design's swing, 2026-12-21) puts it over 1.489 / 1.658 / 1.886 ns at tt
/ slow / fast over its releases, and over 0.950 / 1.427 / 0.983 ns over off-times at one release
phase. The row was printed as met for a wake that the circuit does not guarantee.

**Measured.** By hand, 2026-12-22, one ngspice thread a run:
- The model bench at each corner on this tree (`signoff sim signoff/jetrelock.toml model
  --corner C -j 2`, the DCO extracted, the other blocks schematic): the CI run's figures again
  (cold start 6.332 / 5.862 / 8.382 us, relock 0.133 / 0.233 / 0.143 us), and its blocks.par.
- Its chain deck in a second form, the learning restart's (the ring running from 0.1 ns, en_div
  on at 20.1 ns, off from 120.1 to 140.1 ns as WAKE_N gives it, on again; 153 ns in all): the
  first fb edge 8.640 / 9.242 / 5.369 ns after en_div, against the wake's 8.675 / 9.458 / 5.641
  ns (the bench's own form: en_div 20 ns after the ring's enable from the operating point).
- The relock scenario (model/run_model.tcl with the model bench's sb_on, sb_off and tstop, on
  that blocks.par and its logic build) in a copy of the model outside the tree whose DCO takes
  a second twake for the restarts after the standby's start, the learning restart's kept:

| wake's first fb edge against the learned one (ns) | tt | slow | fast |
|---|---|---|---|
| 0 (the model bench's case) | 0.133 | 0.233 | 0.143 |
| the two forms of the chain deck (+0.035 / +0.216 / +0.273) | 0.123 | 0.183 | 0.183 |
| -0.7 | | | 0.313 |
| -0.95 / -1.0 / -0.983 (one phase's spread over off-times, tt and fast; 1.0 at slow) | 0.343 | 0.483 | 0.443 |
| +0.95 / +1.0 / +0.983 | 0.383 | 0.443 | 0.423 |
| -1.2 | 0.443 | | 0.493 |
| +1.2 | 0.453 | | 0.453 |
| -1.427 (slow's spread over off-times) / -1.45 | | **0.603** | **not relocked** |
| +1.427 / +1.45 | | **0.543** | **0.513** |
| +1.6 | | | **0.533** |
| minus the spread over all releases (1.489 / 1.658 / 1.886) | **0.503** | **0.663** | **not relocked** |
| plus that spread | **0.533** | **0.603** | **0.613** |

relock in us from the standby's release, against the row's 0.5; "not relocked": not within +-2
TDC steps for 45 cycles by the run's end, 2 us after the wake (the loop slipped a reference
cycle: x reached -15 ns and swung back). The row holds where the wake's first edge lies within
about 1.2 ns (tt, fast) or 1.0 ns (slow) of the learned one, and fails beyond: at every corner
for a wake across the restart bench's spread over its releases, and at slow across its spread
over off-times alone. The stretch row (0.3 us) fails from under a nanosecond.

**Cause.** With en low the dividers' latches rest with both collectors at vcc, so each
divide-by-2 starts in either phase and the 500 MHz output in any of four: which input edge the
counter counts first depends on the dividers' history, and the DCO's phase at the release moves
it by up to a period more. The learning restart learns one release's offset; a wake whose first
edge lies a nanosecond or more from it starts the loop that far from lock, tens of TDC steps
beyond the detector's range, and the saturated loop pulls it in and overshoots. The model bench
could not show it: it takes one twake, one release's, for every restart.

**Fix (not made).** The dividers' first edge made independent of their history: the latch
preset (signoff/pending restart_repeat) brought it within 3.4 / 7.8 / 3.2 ps over off-times, with
the first edge on one of two DCO edges a period apart over the release phase (0.5 ns at 2.0 GHz,
inside the 1.0 ns that the table shows to hold), and was built three times and withdrawn
(docs/failures/cml-div2-preset-model-bench.md). With it, the model bench is to take the learning
restart's first edge and the wake's apart (its chain deck in both forms) and the remaining spread,
so that signoff judges the row on the wake the circuit makes. Until then the row is unmet and
listed in signoff/pending under relock_wake_spread: signoff judges the model bench's figure met,
and it fails a pending row under jetrelock:spec:relock while nothing under it fails.
