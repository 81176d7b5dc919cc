# dco: standby switches and hv tail switches, built on the third design and superseded

**What was built (2026-12-21, commits 8059771, 40515f7 and 943c515, merged and then reverted in
the same history).** On the third DCO design (drawn, 146 devices): the eight tail switches and
the two mirror copies as sg13_hv_nmos W=100u L=0.45u in place of sg13_lv_nmos W=10u (DC
on-resistance at 25 mV 88 / 49 / 29 Ohm at slow / tt / fast against 83 / 61 / 51); two
sg13_hv_nmos 200/0.45 (gate en) under the buffer followers' and the divider followers'
pull-down groups; one sg13_lv_nmos 36/0.13 footer (gate en) under the eight first-inverter
sources; en_dco through a kit sg13g2_inv_16; 149 devices; drawn in layout/dco.tcl with the new
nets as rails of their own in every slice (80.4 x 239.9 um). A first drawing ran the footer's
net under the buffers' gate plates (about 1 fF on each gate node): the design-failure note on
the footer net.

**Seen (the third design with the switches; extraction unless marked schematic).**
- `signoff run signoff/dco.toml`: PASS (DRC, LVS, the layout fault caught).
- Tuning (`signoff sim ... tuning`): fmin 1.017 / 0.954 / 1.014 GHz, fmax 3.384 / 2.648 / 4.190
  GHz, overlap 21.49 / 21.46 / 21.54 % at tt / slow / fast; the fast corner's deck had to leave
  KLU (the design-failure note on the tuning deck's KLU operating point at fast).
- Phases at tt: 2.69 to 10.04 ps over the ten samples, 6 over 5 ps (3.39 to 10.58, 7 over,
  without the switches).
- `make standby` (schematic): 4.54 / 3.80 / 4.72 mW at tt / slow / fast (10.45 / 8.46 / 12.69
  without); the DCO itself 2.3 to 6.5 uA of vcc. In standby the buffers' gate nodes float on
  leakage and rest at 1.48 to 1.51 V (charged through the coupling capacitors as the followers'
  emitters rise), 0.01 V over the 1.5 V that docs/states.md takes from the lv model card.
- Wake (lean deck, extraction): every clk goes high once for 0.47 to 0.80 ns right after en,
  then is rail to rail 3.7 to 3.9 / 4.6 to 4.9 / 3.9 to 4.1 ns after en at tt / slow / fast.
- Supply order (benches/dco_supply_order.sp by hand, schematic, vdd at 0 V, vcc ramped in 100
  and 10 ns): every thin-oxide terminal within 1.24 V, every hv drain within 2.09 V.
- The model bench at slow: jitter 9.48 ps, every row met; the loop bench at tt: 9 cycles, 0.170
  steps, 16.39 mW, agreement 7.92 %.

**Why it is not in the tree.** The fourth DCO design came back in its place the same day: its
jitter miss at slow had been the noise bench's reading of the ring's self-heating drift (the
design-failure note on the fourth DCO's jitter at slow), and it meets the phase-spacing row on
its own extraction, which the third design does not. The fourth design's drawing has other
slices (no dummies, larger buffers, wiring loads on the ring nodes), so the switches have to be
drawn again in it; the sizes above are the starting point (the fourth design's tails carry twice
the current: their hv switches about 200 um for the same drop). benches/dco_supply_order.sp
went with the revert; it is in the same commits.
