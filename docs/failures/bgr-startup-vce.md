# bgr: XQ3 and XQ6 pass the HBT's 1.6 V while vcc ramps

**Seen.** `make bgr-startup` (benches/bgr_startup.sp, schematic, tt / slow / fast at -40, 27 and
125 C, 2026-12-20): the bandgap starts and settles at every point, but on the way two core HBTs
pass the npn13G2 model's vce_max of 1.6 V (the kit's BVCEO is 1.4 to 1.6 V):
- XQ3 (the CTAT loop's Vbe device) reaches 1.696 / 1.706 / 1.713 V at -40 C (fast / tt / slow)
  on the 100 us ramp, with vcc at about 1.8 V (slow, -40 C: 1.713 V at 75.8 us, vcc 1.801 V,
  ib_div 101 uA, 72 % of its final value), and the same after every brown-out at -40 C (1.697
  to 1.715 V); 1.55 to 1.57 V at 27 C.
- XQ6 (the PTAT loop's Nx=8 device) reaches 1.903 V at fast, 27 C, at the end of the 100 ns
  ramp (vcc 2.625 V, ib_div 125 uA and rising), 1.57 V at tt, 27 C, 1.17 to 1.45 V elsewhere.
Settled (the last 5 us), every Vce of the three is at most 1.432 V (fast, -40 C).

**Cause.** Both collectors are held under 1.6 V only by a resistor's drop at the loop's full
current: XRY (7 kohm) takes about 0.27 V off XQ3's collector, two Vbe above vss (y, 1.67 V at
-40 C), and XRQ (30 kohm) takes about 0.42 V off XQ6's, which hangs one hv-PMOS Vsg below vcc.
While vcc ramps, the loops run below their final currents: the drops shrink, y stays two Vbe
up and XQ3's collector follows it (with MP2 in triode at vcc near 1.8 V); XQ6's collector follows
vcc less MP3's Vsg at a small current. A resistor can't hold a Vce at every current.

**Fix proposed (not made).** Hold each collector one junction below its node instead of one
resistor drop: in circuits/bgr.spice replace `XRY y y3 vss rppd w=0.5u l=13.5u` by a
diode-connected npn13G2 (`XDY y y y3 vss npn13G2 Nx=1 selft=0`, collector and base on y), so
that XQ3's Vce is Vbe(XQ3) + Vbe(XQ4) - Vbe(XDY), about one Vbe (0.6 to 0.9 V over temperature)
at any current, and `XRQ q q6 vss rppd w=0.5u l=57u` by `XDQ q q q6 vss npn13G2 Nx=1 selft=0`,
so that XQ6's Vce is vcc less MP3's Vsg less a Vbe less v(e6), under 1.0 V settled. Both keep
the collectors out of saturation (the base-collector junctions stay near 0 V). Each changes the
mirrors' drain voltages, so the currents over temperature move: benches/bgr.sp at every corner
and temperature and `make bgr-startup` again, then the dividers and model benches (the currents
bias every CML block and the DAC).

**Run.** `make bgr-startup` on 2026-12-20 (nine runs, one thread, 326 s; figures by
measure.states bgr: vce3_v_K, vce6_v_K of each instance). The proposed change was simulated in
a scratch copy only (circuits/bgr.spice with the two diodes, the same bench by `signoff sim` at
the nine points, two at a time): at eight points the currents stayed within 0.03 % of the
table's (ib_div 151.35 uA at tt, 27 C against 151.36), every instance started and settled
(worst 12.7 ns after the 100 ns ramp, slow, -40 C), and the largest Vce while ramping fell to
1.11 to 1.49 V (settled 0.77 to 1.16 V); at fast, -40 C that run stalled as b05 collapsed
(20.07 us, timestep too small in its XQ4, as trap did on the present circuit), so that point is
not known. The mirrors' figures over temperature (benches/bgr.sp) and the blocks' benches were
not run with it.

**Built, measured and withdrawn (2026-12-21).** The diode-connected devices were made in
circuits/bgr.spice and run: `make bgr-startup` (STATES_J=1, nine runs, 174 s, schematic): every
instance started and settled at every point (worst 13.5 ns after the 100 ns ramp, slow,
-40 C); the largest Vce over every ramp and brown-out is 1.013 V on XQ3, 1.159 V on XQ6 and
1.484 V on XQ4 (slow, -40 C, 100 ns ramp), settled at most 1.159 V. A DC sweep of vcc from
2.625 V to 0 V at the nine points (scratch deck, benches/bgr.sp's loads) keeps XQ3 at or under
0.951 V and XQ6 under 1.16 V. benches/bgr.sp at the nine points: ib_div and ib_dac within
-0.024 % to +0.004 % of the resistors' figures. The stall at fast, -40 C: with the diodes the
deck stalled there by gear (20.07 us, b05's XQ4, as the first cut did by trap) and runs by
trap, which is now the bench's integration (docs/states.md, "Bandgap start-up"). The dividers
bench at three corners and the model bench at slow ran on the tree with this change and the
level shifter's (2026-12-21; their figures are in the level shifter's note and the noise
notes); neither was run for this change alone (the currents moved by under 0.03 %).

Withdrawn the same day: with the dividers' latch preset (circuits/cml_div2.spice) also in, one
of the noise deck's sixteen held operating points at slow (benches/noise.tcl, phase 13 of 16,
band 4 code 147) found no operating point (true gmin and source stepping failed, singular
matrix at XQ3's internal collector node), with and without noopiter and at gmin 1e-12; the same
held point converged with the bandgap as it was and the preset, and with the diodes and the
dividers without their preset (0.2 to 15 ns runs of that bench run's deck, one thread each,
2026-12-21). The model bench's chain deck at slow and fast was equally fragile with the
diodes (docs/failures/blocks-chain-op-ib-div-hint.md). The dividers' preset (a restart that
repeats, which the model's relock rests on) was kept and the bandgap went back to its
resistors; the diodes need the noise deck's held points made robust first (for example the
dividers' latch nodes held at their transient values as the ring's are), then the model bench
at three corners on the result.
