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

**Fix proposed (not made).** For the Vce: make the pair XQA, XQB npn13G2v (the kit's
high-voltage HBT, BVCEO 2.2 to 2.5 V, model vce_max 2.2 V; its lower fT is ample at 500 MHz),
as the dco's tails are, then the dividers bench again (chain delay, every divided input) and
`make supply-ramps`. For the gate: the datasheet states vcc and vdd ramps of 20 ns or slower;
a faster supply needs a clamp on the gate node, not proposed here.

**Run.** `make supply-ramps` on 2026-12-20 (three runs, one thread, 330 s); figures by
measure.states ramps (gox_v_K, vce_v_K of each copy; the Vce's times read from the same run's
tables).
