# Model bench's chain deck: no operating point at slow and fast with the bandgap's diodes and the level shifter on npn13G2v

**Seen.** The model bench at slow and fast (`signoff sim signoff/jetrelock.toml model --corner
slow` and `--corner fast`, 2026-12-21, the tree with the bandgap's diode-connected devices, the
level shifter's pair on npn13G2v and the dividers' latch preset all in) stopped in its blocks
stage: the chain deck (benches/blocks.tcl, the PLL as circuits/pll.spice wires it) logged
"Transient op failed, timestep too small; initial timepoint: trouble with xpll.xbgr.xq3", after
dynamic gmin stepping had failed. Each change alone converged: the same deck with the bandgap of
the tree before (and the new level shifter), or with the level shifter before (and the new
bandgap), found its operating point at slow (0.2 ns runs of the deck written by that bench run,
one thread each).

**Cause.** The deck's `.nodeset v(xpll.ib_div)=0.88`, a hint taken over from the closed loop's
deck when the dividers' reference diode sat near 0.88 V. With the two changes in, the converged
node lies at 0.77 V at slow (125 C) and the hint starts Newton in a place from which the
bandgap's core does not come back; a hint of 0.77 V failed as well, and no hint converged.

**Fix.** The chain deck keeps the loop deck's other hints (ib_dac, itune, ineg) and drops the one
on ib_div: its operating point then converges at tt, slow and fast (0.2 ns runs of the bench's
own decks with the hint removed, 2026-12-21). The closed loop's decks (benches/loop.tcl's pre-run
and run decks, which keep the hint and their KLU or Sparse solver) were run the same way for
0.3 ns on the same circuits at tt, slow and fast and found their operating points with and
without it, so they were left as they are.
