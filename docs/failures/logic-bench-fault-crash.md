# logic bench: a planted fault ended the bench without a figure

**Seen.** In the CI script's run of signoff's fault check, the planted slip in the feedback
counter's Gray decoding (tests/faults/gray_decode_index.patch) was not reported as caught: the
logic bench exited with 1 and printed no `failures`, so no row went from pass to fail.

**Cause.** With the slip, the cold-start cases failed their checks as they should, but in the
case `freqerr` the model's transient stopped (ngspice: timestep too small at 15.26 us) and
benches/logic.tcl treated a failed model run as a bench that could not run.

**Fix.** A model run that ends in an error, or a table that the checks can't read, is now a
failure of that case: it is printed as `FAIL <case>: ...` with its reason, counted once, and
the bench goes on. An Icarus case that can't be built or prints no counts still fails the
bench as a whole.
