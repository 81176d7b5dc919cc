# Tuning bench: the supply-pushing points' side was told by comparing words

**Seen.** benches/tuning.sp chose the low or high supply point of its pushing measurement with
`if $side eq lo` inside `foreach side lo hi`. A test deck of the same form (a resistor and an
`op`, by hand, 2026-12-20) never took the branch: ngspice's control-language `if` evaluates
vector expressions, so `lo eq lo` compares vectors named lo, and with none defined it warns
("vector lo is not available") and is false. The tuning bench gave the right points (vcc 2.475
and 2.525 V at tt in the CI script's run of e77a73c) only because the deck's band-end search had
defined vectors named lo and hi before the pushing block.

**Cause.** A word compared as if it were a string; the test held by accident of an earlier
vector's name.

**Fix.** `foreach sgn -1 1`, the point at vnoms + sgn x 25 mV clamped to 2.375 .. 2.625 V, and
the file's side named from the sign's numeric test. The same trap stopped the first form of the
dividers deck's corner top (docs/failures/dividers-source-and-top.md), which now carries 0 for
the top in its list; there a foreach variable also could not be set inside its own loop, so the
run's frequency is a second variable.

**Run.** `signoff sim signoff/jetrelock.toml tuning --corner C`, runs build/sim/tune_tt and
tune_fast, 2026-12-20, extracted dco: pushing points 2.475 / 2.525 V at tt and 2.600 / 2.625 V at
fast, push_mhz_per_v 15.26 and -5.698, every other figure as in the CI script's run of e77a73c
(fmin 1.0169 / 1.014 GHz, fmax 3.3881 / 4.1977 GHz, overlap 21.517 / 21.481 %).
