# dividers bench: "timestep too small" while the first divider switches

**Seen.** Runs of the sweep stopped early with "doAnalyses: TRAN: Timestep too small", naming a
bandgap device or node (xbg.xq3, xbg.xq4, ibdac, xbg.s1) or a latch device (xd2.xqhs1):
- first cut, Sparse, step cap 1/40 of an input period, at tt, 2.0 GHz at 41.8 ns (node xbg.s1);
- with `.options klu` (three times faster than Sparse here): at tt, 1.6 GHz at 8.5 ns and
  2.8 GHz at 2.05 ns, and at slow from the first step, with or without gmin=1e-10;
- Sparse, defaults, cap 1/25: at slow, 1.6 GHz at 11.0 ns (tt ran through all seven points);
- Sparse, gmin=1e-10, cap 1/16: at slow, 1.6 GHz at 6.6 ns and 2.0 GHz at 13.8 ns.
- after the tail fix (see "cml_div2: tail saturation at the input crossing"), Sparse, gmin=1e-10,
  cap 1/25: at slow, 2.0 GHz at its very last step (t = 101 ns = tstop, trouble with the second
  divider's hold transistor xd2.xqhs1); the other six points ran through.
A stopped run leaves a short wrdata table, and signoff voids the corner.

**Cause.** Not an oscillation of the bandgap: its nodes were flat to 0.1 mV up to the failing
step and the block alone decays cleanly from a 5 uA kick. At slow the failures fall about 0.6 of
an input period into a cycle, just after the input's falling crossing, when the first divider's
slave latch switches (its upper pairs run with the base-collector junction forward by the swing,
about 0.33 V, at 125 C): a switched-HBT stall of the kind the kit's maintainers describe
(selft=0 is set), worse with steps as long as the latch's edge. The named device is only where
the failed Newton solve is largest; the bandgap's Vbe/R loop is the most sensitive spot. The
xbg.s1 stall came from a node with no capacitance but the devices'. Raising itl4 to 100, trap
damping (xmu=0.45) and self-heating on in the bandgap core did not help.

**Fix.** Block: cap_cmim on the start-up sense nodes (5x5 um), a 10x10 um compensation cap on the
Vbe/R loop's node y and a 20x20 um filter cap on ib_div. Bench: ngspice's Sparse solver,
gmin=1e-10 S (0.1 nA per volt across each junction, under 1e-5 of any bias current), and the step
capped at 1/25 of an input period. The cost is run time, about 12 minutes a corner. Any deck
holding these blocks (the closed loop too) needs the same care; a divider with less forward
base-collector bias, or a bandgap loop with less gain at y, would be the lasting fix.

**Still open at the first pass, now closed.** The slow corner still stalled in one of seven runs
(the last step of the 2.0 GHz run). That stall had another cause, the run's last step shrinking
to a rounding remainder of the stop time; see "dividers bench: last step of a run shrinks to a
rounding remainder". With each run stopping half a step after its last period, all seven runs
finish at all three corners.

**Run.** `signoff sim signoff/jetrelock.toml dividers` at tt and slow, and copies of its run deck
at 1.6, 2.0 and 2.8 GHz to 8 to 16 ns with one setting changed at a time; the slow 1.6 GHz copy
ran through with Sparse, gmin=1e-10 and the 1/25 cap.
