# Bench control blocks: a comparison that wrote files, a counter lost between runs

**Seen.** (1) A first form of the tuning deck that set the code sources with `alter` computed each
thermometer source as `let x = (nt > $ti + 0.5)*vddv`: the kdco points of a two-band hand run at
tt (bands 2 and 3) ran at 2.0852 GHz for codes 186 and 202 alike, the operating point showed
13.8 V on every thermometer source (11.5 x 1.2 V), and files named 0 to 14 appeared in the run
folder. No error was logged. (2) The dividers deck's recovery runs wrote one file, rec_.txt, and
logged "Error: &kr: no such variable" (first with the counter named j, then kr), so signoff voided
the slow corner twice (2026-12-20).

**Cause.** (1) In an ngspice control line `>` redirects the command's output to a file: the line
ran as `let x = (nt` into a file named by the rest, so x held nt and the comparison never happened.
(2) A vector made by `let` lives in the plot that is current; a counter made before the chain's
loop sat in the last transient's plot, and after the next `reset` and `tran` the new plot was
current and the counter was not found. The chain's counter k works because it is made before any
analysis, in the constant plot. Also seen: `reset` returns ngspice to the Sparse solver and drops
a `save` list given in the control block (hand run of a two-resistor deck, "Using SPARSE 1.3"
after the reset, every node saved again). And a shell variable named klu (`set klu = 0`) is
not a variable to ngspice but its option: `$klu` gave "klu: no such variable" at every point of
a slow-corner run of the tuning deck (2026-12-20), so signoff voided it.

**Fix.** Comparisons in control lines use the word operators (`gt`, `lt`, `eq`); that form of the
tuning deck was not kept (it ran no faster than a reset a point). Counters kept across analyses
are shell variables (`set kr = 0`, then `let krn = $kr + 1` and `set kr = "$&krn"`). The tuning
deck gives `option klu` and `save ...` again after every `reset`, and its log shows "Using KLU"
for every analysis; its solver switch is named useklu.

**Run.** Hand runs of the tuning deck's run deck at tt with bands 2 and 3 (before and after the
fix: every frequency then within 0.2 ppm of the bench run's), `signoff sim signoff/jetrelock.toml
dividers --corner slow` (voided twice, then passing with the shell-variable counter).
