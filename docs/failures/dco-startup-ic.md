# tuning bench: operating point failed at the slow corner

**Seen.** In the tuning deck at the slow corner, band 7 code 0 stopped with "Transient op failed,
timestep too small" (gmin and source stepping both failed), so no waveform was written and the
deck's own frequency measure failed (hand run, schematic).

**Cause.** The start-up imbalance was set with .ic at fixed voltages, 2.1 V and 2.3 V on the first
stage's collectors. At vcc = 2.375 V that forces one collector 0.275 V down and both well away
from where a stage can sit with its tail current, and the operating point with those nodes held
did not converge.

**First fix, not enough.** An imbalance that follows vcc, .ic v(xdco.p1)={vcc-0.15}
v(xdco.n1)={vcc-0.05}: that point converged, but every operating point still went through failed
dynamic gmin stepping, and with the bandgap and the divider in the deck the fast corner failed
again at band 2 code 255 and later points (signoff sim of the tuning bench, fast).

**Cause, second look.** Both forced collectors sat well above the stage's balanced level
(vcc - 0.21 V with 0.172 mA through 2.4 kOhm loads), so the operating point had to hold stage 1 off
its tail current through the forcing, with three high-gain stages after it.

**Fix.** A 40 mV imbalance around the balanced level: .ic v(xdco.p1)={vcc-0.23}
v(xdco.n1)={vcc-0.19}. The failing fast points then converge with no gmin stepping at all and
start up within the skipped 2 ns (same frequencies within 0.05%).
