# Tuning deck: the code drivers as kit inverters stopped the noise budget at slow

**Seen.** The tuning deck (benches/tuning.sp) drives the DAC's 22 code lines and the ring's
enable through kit sg13g2_buf_1 cells, where the PLL's top netlist (circuits/pll.spice) has one
kit sg13g2_inv_1 a line fed with the complement. The deck was changed to the top netlist's
drivers (each inverter fed by an ideal inversion of its bench source, E<line>: v = v(vdd) -
v(<line>_i); 46 MOSFETs fewer), together with one netlist a run (`alter` of the bench sources in
place of a `reset` a point) and `option noopiter` on each point's operating point. The tuning
bench itself ran through at the three corners, 13 to 19 % faster than the deck before run at
the same moment (tt 4.1 to 5.0 min, slow 5.3 to 6.2, fast 6.3 to 6.7), and the model bench ran
through at tt and fast with it. At slow the model bench stopped in the noise budget, whose decks
take the tuning deck's netlist (benches/noise.tcl, bench_setup): a held point's operating point
printed "Warning: singular matrix: check node q.xbg.xq5.qnpn13g2#baseBI" (the bandgap's PTAT
diode, Nx=1) on its way to convergence, at held point 7 with the held points straight to gmin
stepping (`option noopiter`) and at held point 12 with their plain Newton attempt first, and the
noise script fails on that warning (held points numbered from 0).

**Cause.** Not found. The bandgap and its `.nodeset` lines are the same in both decks; the
difference is the drivers' netlist (23 voltage-controlled sources and 23 inverters for 23
buffers) in the matrix that the held points' operating points solve from the junction defaults
at 125 C. Not run: the held points with more `.nodeset` lines on the bandgap, or with the
drivers' nets given their DC levels.

**Fix.** None taken: the change was withdrawn before the CI script's run of 2026-12-21, and the
tuning deck keeps its kit buffers. The model's DAC delay is therefore still measured from a
buffer's input (one small inverter more than the loop deck's path: benches/blocks.tcl, tco).

**Figures of the withdrawn deck** (`signoff sim signoff/jetrelock.toml tuning --corner C`,
2026-12-21, schematic apart from the extracted dco; the deck before, then the inverter
drivers): fmin 1.01694 -> 1.01692 / 0.954048 -> 0.954068 / 1.01401 -> 1.014 GHz at tt / slow /
fast; fmax 3.38808 -> 3.3875 / 2.65116 -> 2.65122 / 4.1977 -> 4.19845 GHz; band overlap
21.5172 -> 21.4722 / 21.4084 -> 21.412 / 21.4809 -> 21.5132 %; kdco 1.4665 -> 1.47764 /
1.00228 -> 1.00181 / 2.05269 -> 2.07387 MHz/LSB; pushing 15.26 -> 12.58 / 31.31 -> 31.39 /
-5.70 -> -5.50 MHz/V; each point within -188 to +178 ppm of the deck before. In the model
bench's step deck the DAC's step delay came out 303 / 381 / 251 ps (time constant) and 308 /
375 / 330 ps (delay) against 355 / 379 / 205 and 306 / 415 / 402 ps through the buffers. The
closed loop on transistors with this deck in its tuning search (and with the TDC surroundings
of the design-failure note on the tdc bench's surroundings, also withdrawn; `signoff sim
signoff/jetrelock.toml loop --corner C`, runs build/sim/v3_C, 2026-12-21): lock 10 / 10 / 9
cycles, hold 0.19 / 0.30 / 0.34 steps, agreement 9.48 / 8.36 / 18.94 % at tt / slow / fast.

**Run.** The model bench at slow on the merged tree, twice (build/sim/m_slow, 2026-12-21
02:11 and 02:30 UTC, with and without noopiter on the held points), both stopped in the noise
deck as above; at tt and fast it ran through (rj_ps 9.077 and 9.735 ps).
