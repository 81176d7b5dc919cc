# dco_dac: the gate-line filter's bypass switch kicks the filtered line

**Seen.** Lean transient decks of the bandgap block and dco_dac with its gate-line filter
(circuits/dco_dac.spice: XRf from ib to the units' gate line pg, XCf on pg, XMsw across XRf
while en is low), band 4 code 128 into fixed 1.0 V / 0.9 V, vcc and vdd ramped in 100 ns, en
rising at 400 ns (hand runs, 2026-12-21, schematic). Forms built, measured and withdrawn:
- XMsw W = 4 um, no dummy: the bypass too weak, pg still 4.3 mV off ib 300 ns after vcc was
  final (slow, 125 C), and the currents 0.4 % off when en rose, drifting for microseconds.
- W = 20 and 40 um with a dummy of half XMsw's width (drain and source on pg, gate the
  complement): the step on pg when en rises left the currents -0.03 to -0.15 % (20 um) and
  -0.36 to -0.84 % (40 um) off, relaxing only through XRf (about 10 us); a dummy of 0.6 W
  overshot to +0.25 to +0.51 % (20 um).
- W = 40 um, its gate ramped slowly (about 1 us) so that the channel's charge leaves through the
  diode, no dummy: the channel's part vanished but the overlap's did not: pg rose by 1.07 mV
  as the gate went on from the device's turn-off to vcc, -1.27 % of the currents (tt).

**Cause.** The bypass must settle the line in the bias wait, so XMsw's own time constant (its
on-resistance times pg's capacitance) must be of order 10 ns; its channel and overlap charge,
left on pg when it opens, is then of order L^2 / (mu x that time constant) in volts whatever
the widths and the capacitance (about 1 mV for an hv PMOS of L = 0.45 um), and the units
answer it with 11 /V of their current. The charge splits between ib and pg by the speed of the
gate and the two sides' impedances, so half a width is not the right dummy.

**Fix.** XMdm, a dummy of 0.56 of XMsw's width (22.4 um for 40 um), driven by swb after sw has
turned XMsw off, with a fast gate: the step left on pg is -0.012 / +0.049 / +0.027 mV at tt /
slow / fast (27 / 125 / -40 C), the currents within 0.06 % 20 ns after en rises and 0.04 % after
1 us. Its width was fitted at these three points; it is not checked under mismatch, and a wider
spread of the kit's overlap capacitance moves it.

**Run.** The lean decks above (build/scratch, not committed), 2026-12-21; the figures of the
form kept are in the DAC's header.
