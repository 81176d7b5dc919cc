# Dividers: followers gated on en_dco and latches preset while off, built and withdrawn for the model bench's slow corner

**Built (2026-12-21).** circuits/cml_div2.spice with a new port `enf` (en_dco in the IP): one
sg13_hv_nmos, 80 um in 8 fingers at L = 0.45 um, under both output followers' pull-downs (a drop
of 15.5 / 24.6 / 10.8 mV at tt / slow / fast), which switches the followers off in standby; and,
while en is low and enf high, each latch pulled about 80 mV into a known state (a 250 kOhm
resistor from enf and a small device on en make the preset's enable; two hv switches pull about
60 uA through 33 kOhm), with 100 kOhm on each tail switch so that a tail carries about 2 uA
instead of floating when off. 39 devices a divider, from 30.

**Measured (schematic, 2026-12-21, each ngspice run on one thread).**
- The dividers bench at tt, slow and fast: fmax 3.4 / 2.8 / 4.2 GHz, every figure within its
  limit (its operating point at fast needed a hint on the reference line).
- The chain on transistors restarted 14 times (the real bandgap, both dividers, the level
  shifter and the counter at /5 from a 2.0 GHz source; a bench of its own): the first fb edge
  after en_div over off-times of 0 (from DC), 20 ns, 100 ns and 1 us at one release phase within
  4.7 / 7.5 / 3.3 ps at tt / slow / fast, where without the preset it spread over 967 / 965 /
  1472 ps (the dividers start in either phase when every collector rests at vcc). Over the
  release phase the first edge stays on the source's grid: a sawtooth over one DCO period.
- `make standby` at tt, slow and fast, each at -40, 27 and 125 C: 8.99 / 7.24 / 10.86 mW at the
  corners' own temperatures (10.49 / 8.48 / 12.69 mW before), each divider 2.2 to 6.6 uA from vcc
  in place of 265 to 352 uA.

**Why withdrawn.** The model bench at slow on the tree with this change (`signoff sim
signoff/jetrelock.toml model --corner slow`, 2026-12-21) gave a random-jitter estimate of
10.82 ps against the row's 10 ps (9.37 ps without it): its DAC term rose from 3.71 to 6.35 ps and
its ring term from 8.40 to 8.58 ps. Its blocks stage measured the DCO's local gain in band 4 at
0.952 MHz/LSB with a fit residual of 0.033 of the step (0.999 and 0.014 without it), and the
DAC's delay and pole at 534 + 279 ps (414 + 379 ps): the step deck, whose DCO drives the first
divider, reads the DCO's frequency from 5 ns after enable, while the changed divider starts from
its new off state. The DAC noise spectra of the noise deck's held point were the same, to the
digit, with the preset and with the gating alone (a rerun of that bench run's noise deck with
the gating-only divider), so the noise sources did not move; what moved was the measured gain
and delay that the budget's loop is built from. The cause was not pinned down further. With the
bandgap's diode-connected devices as well, one of the noise deck's held points at slow found no
operating point (docs/failures/bgr-startup-vce.md).

**What it needs.** The model bench's step and DAC-delay decks made insensitive to the divider's
start (a later window, or the divider's own start settled before the code step), then the
change again, with the model bench at three corners and the closed loop on the result.
