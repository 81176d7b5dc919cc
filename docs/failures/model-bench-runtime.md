# The model bench: 14 to 20 minutes a corner, against 15 asked

**Seen.** The model bench (benches/model.tcl) by hand, `signoff sim signoff/jetrelock.toml model
--corner C` on 1f87ece (2026-12-20, the dco extracted, the other blocks schematic, with about
eight other simulations on the 8 cores): wall_s 837 s at tt, 1,074 s at slow and 1,180 s at fast
(14.0 / 17.9 / 19.7 minutes). Asked: at most 15 minutes a corner. Met at tt only.

**Where the time goes** (the same runs, each deck's ngspice wall time; the bench runs two decks
at once):
- The blocks stage (benches/blocks.tcl, every block measured again at the corner, since benches
  share no results): 499 / 612 / 704 s of wall time at tt / slow / fast for 974 / 1,207 / 1,339 s
  of ngspice. Its longest decks are the two band decks of the tuning (tune_a, tune_b: 228 and
  230 s at tt, 282 and 279 at slow, 370 and 363 at fast; the ring with its DAC, bandgap and
  first divider at codes 32 and 224 of each of the eight bands, four bands a deck, one
  transient a point), then the TDC sweep (193 / 240 / 189 s), the chain deck
  (the dividers from the DCO to fb at 2 GHz, 182 / 227 / 235 s), the drift deck (61 / 79 / 76 s)
  and the code-step deck (52 / 71 / 73 s).
- The model and noise stage: 339 / 462 / 476 s, the noise budget's two decks (ISF kicks beside
  the 16 held phases, 326 / 405 / 462 s from start to end with their waits) on one place, the
  bandwidth tones (135 / 172 / 142 s) and then the relock run (157 / 246 / 214 s) on the other.
  The relock run holds the cold start (reset, band search, trim, lock) before its standby.

**Cause.** The blocks stage is the model's parameter measurement at the corner, and it needs
the ring on transistors at 16 points for the bands' lines (each point must settle past the
extracted ring's self-heating drift: docs/failures/dco-extracted-self-heating.md) and the TDC's
seven transitions on a 6 ps grid; the noise budget's held phases are sixteen `.noise` runs of
the ring with its DAC and bandgap. With two decks at once the wall time is about half of the
ngspice time, and the two places are full from start to end.

**Not met.** 15 minutes at slow and fast. Not tried: fewer held phases in the noise budget
(12 of the cycle in place of 16) or shorter settling windows in the band decks; each would need
an accuracy study of its own against the present figures at the three corners.
