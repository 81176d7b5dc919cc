# The model bench's TDC sweep holds a step of about 31 ps, not 34

**Seen.** With the TDC's slow-cell resistor 9.5 um long in place of 6.5 um (a patched copy, by
hand, `signoff sim signoff/jetrelock.toml model --corner slow`, 2026-12-20, schematic), the model
bench stopped in its blocks stage: "measure.tdc: the sweep reads counts 0 to 6, not 0 to 7: widen
it". A crash, not a figure: the planted slip was meant to move the jitter row.

**Cause.** benches/blocks.tcl sweeps the TDC over 45 cycles of 6 ps, about -132 to +138 ps at the
sources. The longer resistor raised the step to about 34 ps and moved the centre up with the
slow line's delay, so the seventh transition lay past the sweep's end. With 8.5 um the same
bench read step 31.27 ps and centre +33.46 ps (top transition near +125 ps) and ran through.

**Fix.** The planted fault uses 8.5 um (tests/faults/tdc_slow_resistor.patch); the design's TDC
(step 18 to 23 ps, centre within about 16 ps of zero at every corner) lies well inside the sweep.
Not done: a sweep that widens itself where the count does not reach 7, so that a TDC with a
step above about 31 ps is measured rather than refused.

**Run.** By hand in patched copies of 58c3dac, 2026-12-20, slow corner.
