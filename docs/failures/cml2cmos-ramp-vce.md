# cml2cmos: the pair passes 1.6 V at fast while a supply ramps; its gate takes 1.63 V from a 10 ns vcc ramp

**Seen.** `make supply-ramps` (benches/supply_ramps.sp, schematic, tt / slow / fast at their own
temperatures, 2026-12-20; the level shifter with its bandgap, its driving cml_div2 and its load,
each supply ramped from 0 V in 10 ns to 1 us, vcc first or vdd first):
- at fast (vcc 2.625 V, -40 C) the pair's Vce passes the npn13G2 model's vce_max of 1.6 V at
  every ramp, 1 us included: 1.64 to 1.69 V (XQA, XQB), while vdd is part way up with vcc up
  (1.64 to 1.68 V, vdd 0.5 to 0.7 V, en 0.3 to 0.6 V) or while vcc passes about 1.65 V with vdd
  up (1.63 V). At tt at most 1.570 V, at slow 1.379 V; settled with both supplies up, 1.255 /
  1.116 / 1.349 V.
- a 10 ns vcc ramp with vdd up puts 1.63 / 1.61 / 1.51 V (tt / slow / fast) on the self-biased
  inverter's thin-oxide gate, over the 1.5 V that the kit's sg13_lv model card gives as the
  largest drain-source voltage; a 15 ns ramp 1.31 V at most, 20 ns no more than the supply.

**Cause.** The off device's Vce is held under 1.6 V only by the common-mode resistor's drop
(0.4 V at the full 210 uA tail): while en is part way up, or vcc too low for the bias, the tail
carries little current, the collectors sit near vcc and the emitters near the inputs less a
junction (or near vss). The gate: the coupling capacitor (about 150 fF) carries the collector's
rise with vcc onto a node that only the 50 kohm feedback resistor holds (a time constant of
about 8 ns with the gate's own capacitance), so a ramp of that order couples most of its swing;
with vdd up the gate starts from mid-rail.

**Fix (made 2026-12-21).** For the Vce: the pair XQA, XQB is npn13G2v (le = 1 um; the kit's
high-voltage HBT, BVCEO 2.2 to 2.5 V, model vce_max 2.2 V), as the dco's tails are, and the
common-mode resistor, whose only reason was the off device's 1.6 V, is gone: with it the on
device sat at 0.60 to 0.77 V of Vce, under npn13G2v's fitted range of 0.8 to 2.3 V; without it
0.94 to 1.17 V (scratch deck of the dividers bench's chain at 2.0 GHz, three corners,
2026-12-21). The logic's en_div resets to 0, so the tail stays off while the supplies come up;
the ramps bench holds en_div at 0 until both are up. For the gate: the datasheet states vcc and
vdd ramps of 20 ns or slower; a faster supply needs a clamp on the gate node, not proposed here.

**Run.** `make supply-ramps` on 2026-12-20 (three runs, one thread, 330 s); figures by
measure.states ramps (gox_v_K, vce_v_K of each copy; the Vce's times read from the same run's
tables).

**Result (2026-12-21).** `make supply-ramps` (STATES_J=1, three runs, 134 s, schematic): the
pair's Vce at most 1.781 V (fast, vcc first, 1 us ramp; npn13G2v's 2.2 V), the tail's at most
1.247 V (npn13G2's 1.6 V), at every ramp and order; every thin-oxide device within 1.5 V from
15 ns ramps on. The dividers bench at three corners (`signoff sim signoff/jetrelock.toml
dividers --corner C`, 2026-12-21): every point passes (fmax_ghz 3.4 / 2.8 / 4.2 at tt / slow /
fast, at or above the extracted DCO's top), the chain delay at 2.0 GHz 538.0 / 764.3 /
390.4 ps (532.1 / 756.0 / 388.1 with the npn13G2 pair), the level shifter's power 0.497 /
0.375 / 0.617 mW. The loop and model benches, which take the chain's delay, were not rerun for
this change alone.

**A bench form withdrawn (2026-12-21).** The first form of the ramps bench with en_div held at 0
until 2.21 us stepped en's level in 0.1 ns: at slow the transient stopped at 2.21057 us
(timestep too small in the second cml_div2 of copy c20, xqds2, as its tails turned on at once;
`make supply-ramps`, tt and fast ran). The step now takes 1 ns (the kit buffer shapes the edge
that en gets), and all three corners run.

**What else it moved (2026-12-21).** The wake is 4 ns quicker: without the common-mode resistor
the first two 500 MHz edges after en_div are no longer lost on the coupled node, so the first fb
edge comes 5.62 ns after en_div at slow where it came 9.61 ns after (the model bench's chain
deck at slow, run with each level shifter; tt and fast not run). With the sequencer's release
at the reference's rising edge the first fb edge then comes about 4.4 ns early at slow (0.34 ns
before), where the BB-PFD's stale reference flop decides wrong (docs/states.md, "BB-PFD after
standby"). The model bench at slow with this level shifter (and the bandgap's diodes): cold
start 8.45 us (5.81 in the CI script's run of e980194), relock 0.393 us (0.343), both within
their rows (10 and 0.5 us); the model decides the BB-PFD's sign from the folded offset, so it
does not show the stale reference flop's wrong decisions.
