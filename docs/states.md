# jetrelock: the blocks in every state

Start-up, supply ramps, wake from standby, standby current and the divider chain's restart: the
states that the sign-off's block benches do not reach (they start every block from its running
operating point). Five make targets run them: `make bgr-startup`, `make supply-ramps`, `make
bbpfd-wake`, `make standby` and `make restart`. They are not sign-off benches and CI does not run them. Each runs its deck under
benches/ with `signoff sim benches/states.toml BENCH --corner tt,slow,fast` (benches/states.toml
includes the locked limits file, so every run's models, supplies and temperature are made as the
sign-off makes them; `--at temp=-40,27,125` where a section says so, which moves each process
corner's temperature and keeps its supplies), `measure.states` makes each run's figures, and
`measure.states gather` prints every figure's least and greatest value with the runs that gave
them (build/states/BENCH/gather.txt). A fifth, `make loop-wake`, runs the closed loop on
transistors through a standby and a wake at tt (its own section, the last).

Every figure here but the last section's is **schematic** (the blocks' hand-written netlists with junction areas and
estimated wire loads; where the ring appears, its schematic, whose extraction adds capacitance
only) and comes from the make target's run named in its section, on the date it names, of the decks
and measurement as this file's commit holds them, each ngspice run on one thread, two at a time
on a machine shared with other work (the wall times given are those runs').

## Bandgap start-up (make bgr-startup)

benches/bgr_startup.sp: seven bandgaps, each on its own vcc with its loads as in the IP (three
reference diodes on ib_div; on ib_dac the DAC's 1016-unit reference diode and its 4492 source
units on the same gate line, steered as at band 4 code 128), in one transient of 130 us from
0 V: a 100 us vcc ramp (r), a 100 ns ramp (f), and after a 100 ns start, brown-outs at 20 us to
0.5, 1.0, 1.5 and 2.0 V for 10 us (b05 .. b20) and to 0.5 V for 0.3 us (s05), each back in
100 ns. Settling: both currents within 1 % of their values over the last 5 us, for good,
counted from the moment vcc is back at its final value (negative: inside 1 % before that).
"Started": both final currents within 1 % of the running state (the brown-out instances' before
their dip). Run: `make bgr-startup`, 3 corners x -40, 27, 125 C, 326 s on one thread (nine runs
one after the other).

| corner | C | ib_div / ib_dac settled (uA) | settle, 100 us ramp (ns) | settle, 100 ns ramp (ns) | settle after brown-outs, worst (ns) | overshoot after brown-outs, worst (%) | all started | PTAT v(e6)/R2 (VT ln 8 / R2) (uA) | CTAT v(x)/R1 (uA) | largest Vce XQ3 / XQ6 while ramping (V) | largest Vce settled (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 152.5 / 153.2 | -13016 | -0.8 | 7.7 | 4.82 | yes | 11.39 (11.10) | 39.15 | **1.709** / 1.307 | 1.395 |
| tt | 27 | 151.4 / 152.0 | -13639 | 25.8 | 8.2 | 4.92 | yes | 14.70 (14.17) | 35.45 | 1.565 / 1.572 | 1.275 |
| tt | 125 | 147.7 / 148.1 | -14225 | -0.7 | 9.4 | 5.15 | yes | 19.45 (18.46) | 29.41 | 1.327 / 1.188 | 1.078 |
| slow | -40 | 139.0 / 139.1 | -12330 | 17.0 | 8.8 | 5.08 | yes | 10.37 (10.11) | 35.81 | **1.716** / 1.451 | 1.404 |
| slow | 27 | 138.1 / 138.1 | -12823 | 20.5 | 9.4 | 5.21 | yes | 13.36 (12.90) | 32.49 | 1.572 / 1.394 | 1.285 |
| slow | 125 | 134.9 / 134.9 | -13168 | 8.0 | 10.5 | 5.49 | yes | 17.67 (16.81) | 27.08 | 1.338 / 1.173 | 1.092 |
| fast | -40 | 169.1 / 170.6 | -13440 | 3.5 | 6.8 | 4.49 | yes | 12.64 (12.31) | 43.32 | **1.697** / 1.432 | 1.432 |
| fast | 27 | 167.8 / 169.0 | -14110 | 32.2 | 7.3 | 4.57 | yes | 16.31 (15.71) | 39.18 | 1.554 / **1.903** | 1.337 |
| fast | 125 | 163.6 / 164.6 | -14692 | 0.2 | 8.2 | 4.77 | yes | 21.60 (20.47) | 32.42 | 1.312 / 1.412 | 1.206 |

- The bandgap starts from both ramps and after every brown-out at every point: no state stays
  dead or elsewhere. The worst settling is 32 ns after a 100 ns ramp reaches vcc (fast, 27 C);
  from the 100 us ramp the currents are within 1 % some 12 to 15 us before vcc is (at about
  2.2 V); after a brown-out within 11 ns, with an overshoot of both currents of up to 5.5 %
  (slow, 125 C) on the way. The figures' time resolution is the run's step, at most 20 ns and
  much finer on the supplies' edges.
- The core's currents: PTAT 14.70 uA and CTAT 35.45 uA at tt, 27 C (the first cut's header had
  17 and 38 uA); VT ln 8 / R2 with the simulated R2 (3.795 kohm there) is 14.17 uA, and the
  simulated current lies 3.7 % above it at tt, 27 C and 2.6 to 5.5 % above it elsewhere.
- XQ3 passes the HBT's 1.6 V at -40 C while vcc passes about 1.8 V (every corner), and XQ6 at
  fast, 27 C at the end of the 100 ns ramp: docs/failures/bgr-startup-vce.md.
- Integration: gear. With trap (the project's usual) one run stalled (fast, -40 C, 20.07 us,
  timestep too small in b05's XQ4 as it collapsed), and an earlier form of the deck, with the
  brown-out instances started by a 1 us ramp, stalled at tt, -40 C. Accuracy study: the same
  deck with trap at the eight points where it ran against gear (`make bgr-startup` with trap,
  then with gear, 2026-12-20): every started and settled flag equal; settling times within
  0.98 ns (settle after the 100 ns ramp at slow, -40 C: 18.0 with trap, 17.0 with gear); overshoots within
  0.18 points (the 100 ns ramp at tt, 125 C: 0.81 with trap, 0.99 % with gear); every Vce within 14 mV;
  currents, PTAT and CTAT equal to the printed digits. So gear leaves each figure that this
  section gives unchanged at its printed resolution but the few above.
- Operating point: the deck starts every bandgap from 0 V with its supply at 0 V (uic), the
  circuit's DC state there; with ngspice's operating point in its place the instances at 0 V
  stopped it at -40 C at slow and fast (timestep too small at the initial point).

## Level shifter through supply ramps (make supply-ramps)

benches/supply_ramps.sp: ten copies of the level shifter with what surrounds it in the IP (the
bandgap's ib_div with the three reference diodes' share, the second cml_div2 driving it, en
through a kit buffer on vdd as the logic's en_div, which reset holds high; its output into about
the counter's 10.5 um of clock gate), each on its own vcc and vdd, from 0 V: vcc first, vdd
1.1 us later, then down in the other order (c), or vdd first (d), each supply ramping straight
in 10, 15, 20, 30 or 1000 ns. "Gate" is the largest voltage across a thin-oxide gate (the
self-biased inverter's gate g to vss, vdd or its output; the second inverter's and the tail
switch's likewise); the limit taken is 1.5 V, the largest drain-source voltage that the kit's
sg13_lv model card gives (it gives no gate figure). Vce is the largest of the pair and the tail
(XQA, XQB, XQT), against the npn13G2 model's vce_max of 1.6 V. Run: `make supply-ramps`, tt,
slow and fast at their own temperatures, 330 s on one thread (three runs one after the other).

| copy: order, ramp | tt: gate (V), v(g) from .. to (V), Vce (V) | slow | fast |
|---|---|---|---|
| vcc first, 10 ns | 1.441, -1.359 .. 1.441, 1.570 | 1.417, -1.342 .. 1.417, 1.379 | 1.355, -1.289 .. 1.355, **1.680** |
| vcc first, 15 ns | 1.200, -1.150 .. 1.195, 1.546 | 1.195, -1.151 .. 1.195, 1.356 | 1.260, -1.052 .. 1.083, **1.690** |
| vcc first, 20 ns | 1.200, -0.986 .. 1.008, 1.545 | 1.140, -1.000 .. 1.022, 1.343 | 1.260, -0.878 .. 0.890, **1.668** |
| vcc first, 30 ns | 1.200, -0.762 .. 0.790, 1.534 | 1.140, -0.787 .. 0.786, 1.331 | 1.260, -0.663 .. 0.664, **1.657** |
| vcc first, 1 us | 1.200, -0.380 .. 0.606, 1.511 | 1.140, -0.366 .. 0.574, 1.308 | 1.260, -0.365 .. 0.639, **1.644** |
| vdd first, 10 ns | **1.633**, -0.092 .. 1.633, 1.503 | **1.614**, -0.117 .. 1.614, 1.354 | **1.508**, 0 .. 1.508, **1.640** |
| vdd first, 15 ns | 1.301, 0 .. 1.301, 1.502 | 1.310, -0.063 .. 1.310, 1.354 | 1.260, 0 .. 1.156, **1.644** |
| vdd first, 20 ns | 1.200, 0 .. 1.065, 1.502 | 1.140, 0 .. 1.086, 1.352 | 1.260, 0 .. 0.924, **1.644** |
| vdd first, 30 ns | 1.200, 0 .. 0.794, 1.502 | 1.140, 0 .. 0.803, 1.344 | 1.260, 0 .. 0.880, **1.641** |
| vdd first, 1 us | 1.201, 0 .. 0.621, 1.463 | 1.140, 0 .. 0.601, 1.226 | 1.260, 0 .. 0.648, **1.628** |
| both up, en high, static Vce (V) | 1.255 | 1.116 | 1.349 |

- The thin-oxide gate: a 10 ns vcc ramp couples through the 150 fF coupling capacitor onto the
  self-biased gate, which only the 50 kohm feedback resistor holds: up to 1.63 V with vdd
  already up (the gate sits at mid-rail and rises from there), 1.36 to 1.44 V with vdd still at
  0 V, and on a 10 ns fall of vcc after vdd it is pulled to -1.29 to -1.36 V. From 15 ns the gate
  stays within 1.31 V, from 20 ns within the supply. **The thin-oxide gates accept vcc and vdd
  ramps of 20 ns or slower, in either order** (15 ns keeps 1.5 V at every corner, 10 ns does
  not); the pair's Vce at fast is over 1.6 V at every ramp (below), so the IP's ramp is stated
  with that open.
- The HBTs: at tt and slow within 1.6 V at every ramp (at most 1.570 V); at fast over it by up
  to 0.09 V at every ramp, 1 us included: while vdd (and so en) is part way up with vcc up
  (vcc first: 1.64 to 1.68 V with vdd at 0.5 to 0.7 V), or while vcc passes about 1.65 V with
  vdd up (vdd first: 1.63 V), the pair's tail carries little current, so the common-mode
  resistor drops nothing and the collectors sit near vcc, with the emitters a junction below
  the inputs or near vss. Settled, the off device's Vce is 1.35 V at fast (static inputs).
  docs/failures/cml2cmos-ramp-vce.md.

## Supply order and power-on (what the IP needs)

**Order: vdd first, then vcc; at power-down vcc first, then vdd.** "Either order" is not
claimed: it stands only for the blocks where both orders were run.

What was simulated (schematic, the runs of this file's sections):
- the level shifter with its bandgap, its driving cml_div2 and its load, in both orders, each
  supply ramping in 10 ns to 1 us (make supply-ramps, 2026-12-20, "Level shifter through supply
  ramps" above): every thin-oxide gate within 1.5 V from 15 ns ramps on, and the pair's Vce over
  npn13G2's 1.6 V at fast at every ramp (open: signoff/pending; the npn13G2v pair that kept it
  within its rating was withdrawn, docs/failures/cml2cmos-npn13g2v-wake.md);
- the bandgap with the DAC's reference diode and units on its line, vcc ramping in 100 ns and
  100 us and through brown-outs, vdd up throughout (make bgr-startup, "Bandgap start-up" above):
  its core HBTs pass 1.6 V while vcc ramps (open: signoff/pending; the diode-connected devices
  that kept every HBT within 1.484 V were withdrawn, docs/failures/bgr-startup-vce.md); the
  bandgap has no vdd connection;
- the DAC's gate line with the bandgap, vcc and vdd ramping together in 100 ns (lean decks by
  hand, 2026-12-21: the bandgap block with its three ib_div diodes and dco_dac at band 4 code 128
  into fixed 1.0 / 0.9 V); the standby bench ramps every supply together in 20 ns.

What was not simulated, and stays at risk with vcc up and vdd absent: the DCO's thin-oxide
(sg13_lv_nmos) switches, the eight in its tail legs (gate en) and the two always-on ones under
its mirror diodes (gate vdd). With vdd at 0 V their gates and sources sit at 0 V while their
drains sit at about 2.0 V from vcc: at the lv nmos's BVDSS of 2.0 V minimum (the kit's process
specification) and over the 1.5 V that its model card gives as the largest drain-source voltage. That is a reading of the
DC state, not a simulation; those switches belong to the DCO's block and its redesign (hv
devices in their place). Until the whole IP has been run in both orders, vcc must not be up
while vdd is absent: vdd first at power-up, vcc first at power-down.

**Power-on requirement: vcc final before rst_n is released.** The sequencer's bias wait (BIAS,
8 reference cycles after the reset's release, rtl/jetrelock_seq.sv) covers the bandgap's start
and the DAC's gate line only if vcc is already final: with vdd first and rst_n released before
vcc is up, the ring does not run when the trim counts, the trim counts D = 0 and the
calibration ends in cal_fail (by the sequencer's design; not simulated here). The DAC's total
current is within 0.05 % of its final value 47 / 121 / 28 ns after vcc reaches its final value
(within 1 %: 31 / 30 / 9 ns; tt / slow / fast at 27 / 125 / -40 C, a 100 ns vcc ramp; the lean
deck above), so at slow the 80 ns of the wait alone fall short by about 40 ns: **vcc final at
least 0.1 us before rst_n is released.** (The bandgap settles within 14 ns of vcc at every
corner and temperature after the 100 ns and 100 us ramps, "Bandgap start-up" above; the DAC
line at slow, -40 C was not run.)
**For a vcc ramp faster than 100 ns, at least 1.5 us**: after a 10 or 30 ns ramp the bandgap's PTAT loop starts late, and at tt, -40 C its current settles 1.28 us after the ramp's end (bare block, schematic, 2026-12-21; docs/failures/bgr-ptat-start-fast-ramp.md).
A bias-good flag from the bandgap is the alternative that needs no
such requirement; it is not built.

## BB-PFD after standby (make bbpfd-wake)

benches/bbpfd_wake.sp: five detectors driven as on the bbpfd bench (kit buffers, 100 ohm, 60 ps
edges; the TDC's input buffer and a 3 fF wire on each input; the logic's inverter on each
output): ref runs throughout; fb runs three cycles 20 ps after ref, stops low for 2 us (standby:
the counter in reset), and restarts with its first edge e from a reference edge, e = -3.3, -1.9,
-0.34 ns (before it: the restart's first edge at fast, tt and slow with the release at the
rising edge) and +0.3, +1.7 ns (after it: a release moved to the falling edge). en, the
detector's clear (the logic's en_div through its output inverter, a kit sg13g2_inv_1), falls
with fb's last falling edge and rises at the dividers' release, 0.2 ns after the reference edge
at 2001 ns (rising: the early restarts) or 2006 ns (falling: the late ones). A decision is read
where the logic samples it (the reference's falling edge after the compared edge, the
reference edge nearest the fb edge). Run: `make bbpfd-wake STATES_J=2`, tt, slow and fast at
their own temperatures, 2026-12-21, 391 s of wall time (two runs at once, then the third),
schematic, the detector with its clear (circuits/bbpfd.spice, 54 transistors).

| first fb edge after the wake | tt: first decision, wrong of the first 8 | slow | fast |
|---|---|---|---|
| 3.3 ns early | dn (right), 0 | dn (right), 0 | dn (right), 0 |
| 1.9 ns early | dn (right), 0 | dn (right), 0 | dn (right), 0 |
| 0.34 ns early | dn (right), 0 | dn (right), 0 | dn (right), 0 |
| 0.3 ns late | up (right), 0 | up (right), 0 | up (right), 0 |
| 1.7 ns late | up (right), 0 | up (right), 0 | up (right), 0 |

| figure | tt | slow | fast |
|---|---|---|---|
| vdd (V) | 1.20 | 1.14 | 1.26 |
| the three cycles before standby right (every detector) | yes | yes | yes |
| reset pulses or output changes during the 2 us standby (rst held high by en) | 0 | 0 | 0 |
| the fb flop's edge node bd, lowest in standby (V; driven high by the clear) | 1.1998 | 1.1398 | 1.2598 |
| lowest armed edge node (bu or bd) as its clock starts to rise, from 10 ns (V) | 1.193 | 1.135 | 1.253 |

The detector without the clear (the NOR2 reset; the same bench without en, `make bbpfd-wake`,
2026-12-20, 1287 s on one thread) read the first decision "up" whatever the phase, all 8 of
the first 8 wrong at 3.3 and 1.9 ns early and 1 at 0.34 ns early, at every corner: its
reference flop stayed set through the standby and paired every later comparison with the
wrong reference edge (docs/failures/bbpfd-wake-stale-reference.md). With the clear en holds
rst high while the dividers are stopped, so both flops sit cleared and driven (the fb flop's
edge node within 0.3 mV of vdd, against a floating node before), and the first comparison after
the wake pairs the first fb edge with the reference edge next to it.

The same check at every restart, short, is the sign-off row bbpfd_wake (benches/
bbpfd_restart.sp, signoff/benches/bbpfd_wake.toml: fb stopped 26 ns, eight first edges, 4.2,
3.3, 1.9, 0.34 and 0.04 ns early and 0.3, 1.7 and 2.5 ns late): 0 wrong among the first 8 at tt, slow
and fast (`signoff sim signoff/jetrelock.toml bbpfd_wake`, 2026-12-21, schematic, about 2
minutes a corner on one thread).

## Standby current (make standby)

benches/standby.sp: the IP in standby as the logic makes it (en_dco and en_div low, codes held
at band 4 code 128, N = 20, the bandgap and the DAC running, ref running), in two copies: the
blocks wired as circuits/pll.spice wires them but each block on supply sources of its own, and
the top netlist itself on one vcc and one vdd (the two must agree before ref starts: they do,
within 0.2 %). Every supply ramps from 0 V in 20 ns (uic); ref starts at 120 ns; each block's
current is the mean over the two reference cycles from 140 to 160 ns (the slowest part of the
start, the DAC's gate line, moves by under 0.01 % from 130 ns on at slow). Run: `make standby`,
tt, slow and fast at their own temperatures, 660 s on one thread (three runs one after the
other). Run again on 2026-12-20 (evening) with the logic's nets through kit inverters, as the
top netlist now takes them (689 s): each block's least and greatest figure over the three
corners (measure.states gather) equal to the table's at the digits shown; the drivers' own row
is the new run's (0.001 / 0.014 / 0.001 uA through the kit buffers before). Run again on
2026-12-21 with the BB-PFD's clear on en_div (`make standby STATES_J=2`, 263 s of wall time, two
runs at once): the bbpfd row and the totals are that run's, every other block's figure the
same at the digits shown.

**With the fourth DCO design (2026-12-22).** `make standby STATES_J=3` on 2b8ca5f (the DCO's
schematic, the fourth design; 145 s of wall time, three runs at once): the IP draws **13.95 /
11.19 / 17.56 mW** at tt / slow / fast (vcc 4.644 / 4.065 / 5.087 mA, vdd 1.953 / 1.349 / 3.338
mA). The DCO alone draws 2.895 / 2.519 / 3.381 mA of vcc (its eight buffer followers at three
times the third design's current, and the divider followers) and 1.823 / 1.245 / 3.160 mA of
vdd (its larger self-biased buffers); every other block's figure is the table's below at the
digits shown (bgr 312 / 279 / 274, the DAC 832 / 738 / 728, each cml_div2 303 / 265 / 352 uA).
None of the DCO's standby switches are in this design: they were built and drawn on the third
(docs/failures/dco-standby-switches-third-design.md: 4.54 / 3.80 / 4.72 mW with them). The table
below is of the third DCO design.

| block, supply (uA) | tt | slow | fast |
|---|---|---|---|
| bgr, vcc (with the 150 uA into ib_div) | 312 | 279 | 274 |
| dco_dac, vcc (with the 150 uA reference) | 832 | 738 | 728 |
| dco, vcc (the 16 followers) | 1901 | 1663 | 2212 |
| dco, vdd (the 8 output buffers) | 970 | 626 | 1736 |
| cml_div2, vcc, each | 303 | 265 | 352 |
| cml2cmos, vdd (vcc: under 0.01) | 41 | 26 | 75 |
| div456, vdd | 0.002 | 0.006 | 0.002 |
| tdc, vdd | 89 | 78 | 103 |
| bbpfd, vdd (with its clear: see below) | 0.005 | 0.009 | 0.006 |
| kit inverters of the logic's nets, vdd | 0.0003 | 0.009 | 0.001 |
| whole IP, vcc / vdd (uA) | 3650 / 1101 | 3210 / 730 | 3917 / 1914 |
| **whole IP (mW)** | **10.45** | **8.46** | **12.69** |
| the level shifter's HBTs, largest Vce (V) | 1.14 | 0.96 | 1.31 |

The standby saves a third of the locked power (16.46 mW at tt): the ring's followers and output
buffers, the dividers' followers, the level shifter's inverters and the TDC's reference divider
draw about 8 mW at tt for nothing; the DAC draws 2.1 mW so that the relock finds it settled.
Each, with the gating it needs: docs/failures/standby-current.md. The BB-PFD draws leakage
alone: its clear holds both flops' nodes driven while en_div is low. Before the clear it drew
34 / 24 / 0.004 uA (whole IP 10.49 / 8.48 / 12.69 mW): its fb flop's floating edge node stayed
where the bench's 0 V start left it, as fb never runs; an earlier form of this deck that started
from the operating point gave it 1.9 uA at tt, 27 C, and every other block within 0.1 % of the
table (that form's operating point stopped at -40 C, tt: timestep too small in the bandgap's
XQ3, with and without node hints, so it was withdrawn; the fast corner is at -40 C).

## Restart of the divider chain (make restart)

benches/restart.sp: the divider chain on transistors as the dividers bench builds it (the real
bandgap on ib; both cml_div2, the level shifter and the counter at /5, N = 20; a 2.0 GHz
differential sine at the DCO's least swing at the corner, 355 / 340 / 360 mV p-p per side
through 275 / 410 / 185 ohm; 20 fF on every CML output, 10 fF on c500, fb into 30 fF and four kit
inverters; en_div on the dividers' en, the level shifter's en and the counter's rstb through a
kit buffer; en_dco's schedule written beside it, which tells a standby from a learning
restart). One transient from the DC standby state (en_dco and en_div low), 14 releases of
en_div, each followed by 35 ns of running: from the DC state (dc: en_dco at 2 ns, en_div at
22 ns, the wake after a long standby), eight learning restarts (l20: en_div off 20 ns, en_dco
high) at release phases 0 to 7/8 of a DCO period, four standbys of 100 ns (s100: en_dco off
80 ns, back 20 ns before en_div, as WAKE_N = 2 gives it) at phases 0 to 3/4, and one standby of
1 us (s1000) at phase 0. twake: en_div's rise at its buffer's input (vdd/2) to the first fb rise;
the phase: the release less the source pair's last rising zero crossing (the crossing lags the
nominal grid by about 8 ps, the source's RC, so the nominal phase 0 reads 487 to 495 ps); grid:
twake + phase, the first fb edge counted from that source edge. Every release's fb stayed low
while en_div was low and its later fb periods held 20 source periods (count_ok_all 1 at every
corner). Run: `make restart`, 2026-12-21, today's cml_div2 (no latch preset), tt, slow and fast
at their own temperatures (27, 125, -40 C), 739 s on one thread (three runs one after the
other).

| figure | tt | slow | fast |
|---|---|---|---|
| twake, least .. greatest over all releases (ns) | 6.965 .. 8.454 | 8.297 .. 9.955 | 5.436 .. 7.322 |
| twake's spread over all releases (ps) | 1489 | 1658 | 1886 |
| **spread over off-times at one phase** (dc, 20 ns, 100 ns, 1 us; ps) | **950** | **1427** | **983** |
| source edges that the first fb edges fall on (grid levels) | 4 | 4 | 5 |
| widest spread of grid within one level (ps) | 31.8 | 16.7 | 10.0 |

At phase 0 the first fb edge came, at tt, 6.972 ns after en_div from the DC state, 7.907 ns
after a 20 ns learning restart, 6.965 ns after a 100 ns standby and 7.909 ns after a 1 us one
(slow: 9.179 / 9.175 / 9.177 / 9.179 ns; fast: 7.200 / 6.709 / 6.217 / 7.198 ns); at slow the
same phase agrees within 5 ps but other phases do not (9.115 to 9.955 ns over the learning
restarts' phases against 9.538 and 9.779 ns after the standbys at 1/4 and 3/4). With en low the
latches' tails are off and both collectors of every latch rest at vcc, so each divide-by-2
starts in either of its phases and the chain's 500 MHz output in any of four: which input edge
the counter counts first depends on the dividers' history, and the offset that the learning
restart learns is not the one every wake repeats. The dividers' latch preset (with their
followers gated on en_dco) brought this within 4.7 / 7.5 / 3.3 ps in its first form and 3.4 /
7.8 / 3.2 ps in its second (the same bench, 2026-12-21; over the release phase the first edge
then fell on one of two DCO edges, twake over 0.41 to 0.42 ns, within 10 / 31 / 10 ps of each)
and was built and withdrawn three times (docs/failures/cml-div2-preset-model-bench.md).

The model's twake is one figure a corner, from the model bench's chain deck (benches/blocks.tcl:
circuits/pll.spice with its wire-load estimates, the extracted DCO at the 2.0 GHz code, en_div
20 ns after the DCO's enable, as a wake releases it): 7.96 / 9.04 / 5.56 ns at tt / slow / fast
(`signoff sim signoff/jetrelock.toml model --corner C`, 2026-12-21). It lies inside this bench's
spread at each corner (this bench's loads are heavier than the top netlist's wire estimates), and
it is that release's, not every wake's: a real wake's first edge may come as far from it as
the spread above (0.95 / 1.43 / 0.98 ns at one phase, two to three DCO periods). A wake that far
from the learned edge fails the relock row: across the spread over all releases at every corner,
across the spread over off-times at slow (the model with a wake's own first edge, by hand,
2026-12-22: docs/failures/relock-wake-restart-spread.md; signoff/pending relock_wake_spread).

## Wake and relock on transistors (make loop-wake)

benches/loop_wake.tcl (through benches/wake.toml): the closed loop as the loop bench runs it
(benches/loop.tcl's stages: the TDC deck, the tuning search, the trim's two codes, the logic with
the trimmed gains, the pre-run, then the whole transistor deck from preset codes 0.3 % fast and
+100 ps), with the logic's standby input on a bench source: raised 20 cycles after the first
compared edge, released 12 cycles later, the run ended some cycles after that. The logic is the
loop bench's build (CAL_EN 0: no calibration, so no learned restart offset and no COMP): at the
release it runs WAKE (the ring on, 2 cycles) and WDIV (the dividers on), and the loop then
pulls in the whole restart offset. Beside the run, the loop bench's block decks for the model
(the model bench's BB-PFD, output-flop and DAC-step decks); then the behavioural model from the
same state: the same start, logic, gains and block figures, the same standby window, and as its
twake the transistor run's own (en_div's rise at its inverter's input to the first fb edge).
"Locked" after the wake: within +-2 TDC steps to the end of the run, held at least 15 cycles;
relock_us from the standby input's release (as the model bench's relock row counts it, whose
hold is 45 cycles). This section is **transistors**: the loop deck, the dco its drawn block's
extraction (capacitance only), every other block its schematic.

Run: `signoff sim benches/wake.toml loop_wake --corner tt -j 1` (the make target's command, with
the bench's -after at 80 cycles, as it then was), 2026-12-21, tt (27 C), 112 reference cycles
(1.13 us), ngspice 2,487 s for the wake deck (one thread; other simulations on the machine's
cores). The bench stopped at its figures: the transistors had not relocked for 15 cycles by the
run's end, and measure.wake then failed such a run (it printed no figure). The figures below
are that table's through the bench's figure stage as it now stands (wake_figures, by hand on the
run's table and inputs, 2026-12-21: not relocked, relock_us the window to the end; the model in
the same 112 cycles not relocked either, 0.804 us to the end; 13.31 % over the 75 cycles after
the wake), and the model's relock from the same inputs run on to 2.5 us (model/run_model.tcl,
scenario step with the standby window, twake 7.006 ns, by hand).

| figure | transistors | model, same state |
|---|---|---|
| lock from the start (cycles; the loop bench's 9) | 9 | (locked from cycle 9, as in the loop bench) |
| largest error over the last 10 cycles before the standby (TDC steps) | 1.12 | 1.00 |
| en_div low (ns) | 140.0 | 140.0 |
| twake: en_div to the first fb edge (ns) | 7.006 | 7.006 (taken from the transistors) |
| first compared error after the wake (TDC steps) | -139.9 (2.83 ns early) | -136.3 |
| first overshoot (TDC steps, cycle after the wake) | +63.8 (44) | +57.5 (42) |
| zero crossings (cycle after the wake) | 25, 64 | 24, 60 |
| relock from the standby's release (us) | **not relocked by 0.806** (the run's end; -13.7 steps and returning) | 0.858 (cycle 81 after the wake) |
| largest difference over the 75 cycles after the wake, % of the transistors' peak (146.7 steps) | | 13.31 (cycle 62) |

- The model follows the transistors through the wake: the restart's offset, the saturated
  pull-in and the overshoot, within 13.3 % of the peak over the 75 cycles (the loop bench's
  step-response row allows 20 %), the transistors swinging about 10 % wider and about 4 cycles
  behind by the second crossing. Their relock comes after the model's 0.858 us, by that lag
  (an estimate, not a figure); the run was too short to show it. The bench's -after is now 125
  cycles (157 in all, about 70 minutes at tt), not run.
- This is not the product's wake: the product's logic learns the restart's offset once after a
  calibration and takes it out at each wake (COMP), where the model bench's relock row (0.193 us
  at tt) starts the loop within a few TDC steps (for a wake whose first fb edge repeats the
  learned one: signoff/pending relock_wake_spread). With CAL_EN 0 the loop pulls in the whole
  offset, so the relock here (over 0.8 us) is no relock figure of the product; it is the model
  shown right on the transistors through standby, restart and pull-in.
- twake: 7.006 ns here after 140 ns with the dividers off, against the model bench's 8.095 ns
  (its chain deck, released 20 ns after the ring's enable from the operating point): the first
  fb edge's history dependence that signoff/pending's restart row records. With the model
  bench's 8.095 ns the model from the same state starts 82.3 steps early, relocks at 0.538 us
  and differs from the transistors by 48.3 % of the peak (cycle 44): the model's wake is right
  only with the restart's twake as the transistors make it.
