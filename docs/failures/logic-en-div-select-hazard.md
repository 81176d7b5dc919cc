# logic: en_div's edge select moved while both its inputs were 1

**Seen.** en_div leaves the logic as `div_rise ? en_div_s : en_div_f`, the sequencer's
rising-edge flop or its falling-edge copy. The sequencer changed div_rise in RUN, when the
learned offset passed a quarter period, while the dividers ran and both flops held 1: a mux
whose select moves with both inputs at 1 can pulse low (a static hazard), and en_div is the
dividers' analog reset (nand2b and o21ai in the routed netlist). Found by reading the RTL; no
simulation shows it (zero-delay benches have no hazards).

**Cause.** The select was written where the decision was made, not where the output allows it.

**Fix.** The decision sets a pending bit; div_rise changes at a WAKE edge before the last,
where en_div_s has held 0 since WAKE began and keeps it, and en_div_f took that 0 half a cycle
earlier (WAKE_N must be 2 or more: the parameter check says so). The restart that follows uses
the new edge as before.

**Run.** The logic bench (`signoff sim signoff/jetrelock.toml logic`, 2026-12-21): 21 cases,
0 failures, every model figure as before the change (cold start 6.592 us at tt, 8.232 us at
fast, where the release moves to the falling edge); the reset test 126 outputs, 0 unknown.
