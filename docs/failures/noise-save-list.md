# noise budget: a .save list left .noise with nothing to write

**Seen.** A first noise deck saved only the ring nodes (`.save v(xdco.p1) ...`) to keep its
transient small; every `.noise` after the transient stopped with "no data saved for Noise
analysis; analysis not run" (hand run, tt).

**Cause.** `.save` applies to every analysis of the deck, and the noise analysis's own vectors
(onoise_spectrum and the devices' contributions) are not on the list.

**Fix.** benches/dco_noise.sp has no `.save` line: its transient keeps every node (15 ns, a few
tens of MB in memory), and the deck writes only the vectors it needs (wrdata of p1 and n1, the
noise plots as raw files). The driver fails on a log line with "no such vector" or "error" and
the budget on a missing raw file.
