# The extracted ring heats: the block figures' step fit failed at the slow corner

**Seen.** The model bench on the extracted DCO at the slow corner (`signoff sim
signoff/jetrelock.toml model --corner slow`, 2026-12-19) stopped in its block figures: "the step,
11.669 MHz, is lost in 3.717 MHz of period spread" (benches/blocks.tcl, the 16-LSB code step).

**Cause.** The schematic sets selft=0 (no self-heating) on every HBT; the extraction of the drawn
block, written by the sign-off tool, carries the devices as drawn (`npn13g2 nx=1`), with the
model's default self-heating. The frequency then settles after enable with the devices'
thermal time constant: in the step deck at slow, 2.180 GHz at 1.8 ns, 2.066 at 3.2 ns, 2.049 at
5.6 ns, 2.046 at 6.1 ns, against the former 0.2 % within 1.2 to 3.1 ns. The code step came at
6 ns, and the fit's noise estimate from 3 ns on held that drift.

**Fix.** The step deck enables the ring, steps the code at 10 ns and reads the pre-step frequency
from 6 ns (18 ns in all). The noise budget's ISF run met the same drift at the fast corner: the
kicks, spaced in the period measured from 4 to 8 ns and started at 6 ns, bunched in phase as the
ring slowed through the run, and the linearity check then read -13.4 % over three check kicks
(a hand run of benches/noise.tcl on the CI run's fast netlists); benches/noise.tcl now measures
the period from 8 to 12 ns and starts the kicks at 12 ns. Self-heating is real, so the extracted ring keeps it; the other decks
read the frequency late enough (the tuning bench from 5 ns, within 0.2 % of its end there; the
settle deck's 0.05 % from 20 ns after each event).
