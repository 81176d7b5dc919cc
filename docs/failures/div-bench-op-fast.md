# dividers bench: the operating point at fast hung on the divider's netlist

**Seen.** With cml_div2's latch preset and its tails' resistors in place, `signoff sim
signoff/jetrelock.toml dividers --corner fast` stopped before its first transient: dynamic gmin,
true gmin and source stepping all failed ("singular matrix" at a counter node, then "timestep
too small" at the bandgap's XQ3 at the initial time point), so no run of the sweep had a
starting point. tt and slow ran and passed.

**Cause.** Not the circuit's DC state: an operating-point-only copy of the deck at fast failed
with the preset alone, with the tails' resistors alone, and with two ideal 100 kohm resistors
across the tail switches in place of both (shorted by 40 ohm while the bench runs), and it
converged with the block as it was before. Before the change, too, the operating point came
only from dynamic gmin stepping (the direct Newton iteration failed): it was at its edge, and a
10 uS conductance on one node was enough to lose it.

**Fix.** One hint, `.nodeset v(ib)=0.88` on the dividers' bias line, the hint the loop and model
decks give on ib_div; with it the same copy converges at fast by dynamic gmin stepping, and the
bench ran at every corner (cml_div2's header). A hint only starts the iteration; the DC state
found is the circuit's.

**Run.** Operating-point-only copies of benches/dividers.sp at fast on scratch copies of the
cells, then `signoff sim signoff/jetrelock.toml dividers --corner fast`, 2026-12-21 (schematic).
