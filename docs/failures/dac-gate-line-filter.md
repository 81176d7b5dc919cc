# dco_dac: an RC filter on the units' gate line, built, measured and withdrawn

**What was built.** In circuits/dco_dac.spice the reference diode's node ib no longer held the
units' gates directly: XRf (rppd w=0.5u l=2000u, about 1.0 Mohm) from ib to the units' gate line
pg, XCf (cap_cmim 50 x 50 um, 3.75 pF; lower plate on vcc) on pg beside the units' own gates
(together about 10.5 pF, a corner near 15 kHz), and a bypass across XRf while the ring is off:
XMsw (hv PMOS W=40u L=0.45u) driven from a new port en (the logic's en_dco) through an hv NMOS,
a 400 kohm rhigh pull-up and two hv inverters on vcc, with a dummy XMdm (W=22.4u, drain and
source on pg) for its charge. en went into every dco_dac line (circuits/pll.spice, the tuning,
dco_settle and standby benches). Aim: the noise that the bandgap's output mirrors and the
reference diode put on the gate line, taken for 75 % of the DAC path's noise, under the loop's
bandwidth; a jitter margin at slow.

**Seen (schematic, 2026-12-21).**
- Noise: the model bench at slow (`signoff sim signoff/jetrelock.toml model --corner slow`,
  the DCO extracted) gave rj 8.94 ps with the filter against 9.37 ps on the same tree without
  it (ring 7.97 / 8.40, DAC 3.52 / 3.71, TDC 1.52 / 1.45, modulator 1.33 / 1.19 ps), but the
  difference is not the filter's noise: the blocks stage measured band 4's local gain (codes
  128 to 144, step deck) at 1.107 MHz/LSB with the filter and 0.999 without (its secant from 32
  to 224: 0.999 and 1.004), which widened the noise budget's loop from 1.64 to 1.82 MHz. The
  filter run's own noise through the no-filter run's gain and delay gives rj 9.31 ps, DAC
  3.69 ps (measure.noise budget on that run's files by hand): the filter takes 0.02 ps off the
  DAC's 3.71. The DAC's noise at 1 MHz (free-running) was -91.49 dBc/Hz with it and -91.43
  without. The gate line's noise is common to itune and ineg, whose frequency sensitivities
  have opposite signs (K_t +2.6, K_n -4.5 MHz per uA at slow), so it weighs little in frequency;
  the DAC's frequency noise is the units' own, which no gate-line filter reaches; and XRf's own
  thermal noise was 23 % of itune's noise at 1 MHz.
- Memory on the gate line: with pg held only through XRf, every move of the DAC's output nodes
  couples through the units' drain-gate capacitance onto pg and stays for about 10 us, where
  the diode had taken it out within nanoseconds. In the step deck (slow, band 4 code 128) the
  DCO ran 1.86 MHz (0.094 %) slower from 5 to 9.5 ns after its enable than without the filter,
  and equal after the 16-LSB step at 10 ns: the bias of the local gain above. After every wake
  the DCO would start with such an offset that decays over microseconds, which the model does
  not carry.
- The bypass's own charge: its switch must settle the line in the bias wait (a time constant
  of order 10 ns), and the charge that its channel and overlap leave on pg is then of order
  L^2 / (mu x that time constant), about 1 mV for an hv PMOS of L = 0.45 um (1 % of every
  current, 11 /V). A 4 um switch left pg 4.3 mV off ib 300 ns after vcc at slow; 20 to 40 um
  with a half-width dummy left -0.03 to -0.84 %; a slowly ramped gate without a dummy +1.07 mV
  from the overlap (-1.27 % at tt); a 0.56-width dummy, fitted at tt, slow and fast, held the
  step to -0.06 .. +0.06 % of the currents (lean decks: the bandgap and the DAC into fixed
  1.0 / 0.9 V, band 4 code 128). The bypassed line settled to 0.05 % 83 / 124 / 70 ns after
  vcc was final (tt / slow / fast; 47 / 121 / 28 ns without the filter). At slow, 125 C, the
  switch's and dummy's diffusions leaked about 0.17 nA into pg: pg 0.18 mV above ib, the
  currents 0.18 % low, with the filter on.
- The tuning bench at tt: with XRf written `ib pg` the KLU operating point of band 2 code 0
  failed (gmin and source stepping, then the transient operating point, "trouble with
  xbg.xq3"); written `pg ib`, the same resistor, every point ran: fmin 1.0168 GHz, fmax 3.3832
  GHz, overlap 21.41 %, kdco 1.512 MHz/LSB (a numerical edge of that point, not the circuit).
  Without the filter (this tree, the same bench): 1.0170 GHz, 3.3880 GHz, 21.52 % as in the CI
  script's run of e980194, kdco 1.467 MHz/LSB and supply pushing 15.3 MHz/V (1.512 and 4.07
  with the filter): fmax, the overlap, the local gain and the pushing had moved with it.
- The jitter fault (tests/faults/tdc_slow_resistor.patch in a copy, the model bench at slow)
  with the filter: rj 10.42 ps, still over the row's 10 ps.

**Cause.** The premise: the 75 % share was of the DAC path's current noise into a ring node, not
of its frequency noise, in which the line's common-mode noise nearly cancels. And an RC on a
line that thousands of switching cells load turns each fast-recovering disturbance into one that
lasts the filter's time constant.

**Withdrawn.** dco_dac, its instances and the block plan's port list are as before the filter
(no port en). The jitter margin has to come from the ring (its own noise is 8.40 of the 9.37 ps)
or from a lower DAC gain per unit; a filter on the bandgap's side (before the reference diode,
so that the diode still holds the line) would meet the same weighting and was not tried.

**Runs.** The model bench at slow with the filter (build/sim/model_slow) and on a copy without it
(the bandgap and the level shifter as in this tree), 731 and 713 s, each held to one core;
lean decks and the tuning bench at tt as named above; all 2026-12-21.
