# noise budget: ISF shifts biased by crossings just before a kick

**Seen.** The ISF fit of the kicked transient (benches/dco_isf.sp, tt, band 2 code 137, 5 ps
steps) left 0.058 ps rms of residual, against 0.01 ps in the crossings between kicks, and the
crossings after some kicks disagreed with each other by up to 0.9 ps: one crossing 0.6 ps early,
the two of the other pairs 0.3 ps late, all in the same gap between two kicks.

**Cause.** A kick that starts a fraction of a picosecond after a zero crossing: the crossing's
time is interpolated between the sample before and the sample after it, and the sample after it
already holds the kick's charge. The fit counted that crossing as one before the kick, so the
kick's shift leaked into it and the previous kick's shift was fitted as a compromise.

**Fix.** The fit leaves out crossings less than 20 ps before a kick's centre (a time step plus
the pulse), as it leaves out those less than 0.8 period after one (measure/noise.py, BEFORE_S).
The residual fell to 0.0014 ps at tt and 0.004 ps at slow; a synthetic kicked run in the tests
recovers every shift to 2 fs.
