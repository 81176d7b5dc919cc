# Model bench's chain deck: an operating point that hangs on the hint on ib_div

**Seen.** The model bench at slow and fast (`signoff sim signoff/jetrelock.toml model`,
2026-12-21), on a tree with the bandgap's diode-connected devices, the level shifter's pair on
npn13G2v and the dividers' latch preset all in, stopped in its blocks stage: the chain deck
(benches/blocks.tcl, the PLL as circuits/pll.spice wires it) logged "Transient op failed,
timestep too small; initial timepoint: trouble with xpll.xbgr.xq3" after dynamic gmin stepping
had failed. 0.2 ns runs of the deck that bench run wrote (one thread each) showed:
- with the level shifter on npn13G2v: no operating point at slow or fast with the deck's
  `.nodeset v(xpll.ib_div)=0.88` (nor with 0.77 V, the converged node at slow), one at all three
  corners without a hint on ib_div;
- with the level shifter back on npn13G2 (the level shifter's change was withdrawn for its
  wake, docs/failures/cml2cmos-npn13g2v-wake.md) and the hint dropped: no operating point at slow;
  with the hint kept, and with hints on the bandgap's core nodes (y, z, q, p, x) in its place:
  an operating point at tt, slow and fast.

**Cause.** The whole PLL's operating point from the disabled state has more than one place that
Newton can settle toward, and the bandgap's core (its start-up loop, now with two
diode-connected devices) decides which; a hint on the dividers' reference line steers it, and
which hint serves depends on the level shifter's and the dividers' loads on that line.

**Fix.** The deck keeps the closed loop's hints as they were (ib_div 0.88 V among them), which
give an operating point at the three corners with the circuits of this tree; the closed loop's
own pre-run and run decks (benches/loop.tcl) found theirs on the same circuits at tt, slow and
fast in 0.3 ns runs, with and without the hint. Any change to the bandgap, the level shifter or
the dividers has to run this deck at the three corners before it lands.
