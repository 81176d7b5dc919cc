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

**Built again, alone (2026-12-21, afternoon).** The diode-connected devices again in
circuits/bgr.spice, the dividers as on the tree (no latch preset, no follower gating), and the
start-up bench by trap as above. Runs (schematic, each ngspice run on one thread):
- benches/bgr.sp by hand at the nine points, both forms: ib_div and ib_dac -0.024 % to
  +0.004 % from the resistors' (ib_div 151.361 to 151.345 uA at tt, 27 C; 169.079 to 169.045 uA
  at fast, -40 C); its DC sweeps of vcc (2.625 V to 0.2 V and back): XQ3 at most 0.951 V, XQ4
  1.143 V, XQ6 1.159 V, against XQ3 1.713 V with the resistors.
- `make bgr-startup` (165 s): the figures of the morning's run to every printed digit (every
  HBT within 1.484 V, every instance started and settled, worst 13.5 ns after the 100 ns ramp).
- The model bench at slow (`signoff sim signoff/jetrelock.toml model --corner slow`, 13.3
  minutes with its two ngspice runs on one core): the noise deck's sixteen held points all
  converged (each by dynamic gmin stepping, phase 13 of 16 included, band 4 code 147), and
  every row met: cold start 6.032 us, relock 0.373 us, bandwidth 3.073 MHz, peaking 0.205 dB,
  jitter 9.373 ps (ring 8.399, DAC 3.713, TDC 1.445, modulator 1.193, reference 0.114 ps, as
  in the CI run of 3b6cc12), spur -37.47 dBc; TDC step 22.19 ps. So the held point that failed
  in the morning needed both changes; the noise deck's operating-point search was not changed.
- The model bench at tt (10.9 minutes): every row met: cold start 6.692 us, relock 0.133 us,
  bandwidth 3.018 MHz, peaking 0.407 dB, jitter 9.307 ps (ring 7.789, DAC 4.429, TDC 1.696,
  modulator 1.852, reference 0.147 ps: the CI run's to the printed digit), spur -36.06 dBc.
- The model bench at fast (14.9 minutes): every row met: cold start 8.352 us, relock 0.143 us,
  bandwidth 3.666 MHz, peaking 0.447 dB, jitter 9.977 ps (ring 8.089, DAC 4.826, TDC 1.953,
  modulator 2.643, reference 0.187 ps), spur -41.43 dBc; the chain deck's operating point and
  every held point found.
- Beside them, the model bench at tt on the same tree with the resistors XRY and XRQ (11.4
  minutes, the same day) gave the CI run of 3b6cc12's figures (cold start 6.692 us, relock
  0.193 us, bandwidth 2.938 MHz, peaking 0.207 dB, jitter 9.306 ps, spur -36.29 dBc). Its block
  parameters and the diodes' differ by 0.04 % at most (band 2's gain 1.5146 against 1.5140
  MHz/LSB, twake 24 fs), the noise budget by 0.001 ps, yet the model's runs after the trim moved
  by more: relock 0.193 to 0.133 us, bandwidth 2.938 to 3.018 MHz, peaking 0.207 to 0.407 dB,
  spur -36.29 to -36.06 dBc. Those figures hang on details far below their blocks' accuracy (the
  diodes' change is not what moved the loop); every row kept a margin.
- The dividers bench at tt (2.1 minutes): fmax 3.4 GHz, chain delay 533.9 ps, the bandgap
  0.781 mW, recovery 9 of 9.
- `make supply-ramps`: tt and fast ran; slow stopped by trap at 2.408 us (timestep too small
  in copy d10's bandgap XQ4 as vcc fell in 10 ns with vdd up: the same kind of stall as the
  start-up bench's at fast, -40 C). The slow deck runs by trap with xmu = 0.45 and by gear
  (copies of the run's deck, 2026-12-21); the bench's integration is shared with the level
  shifter and was not changed. At fast the level shifter's figures moved: its pair's largest
  Vce 1.787 V against 1.690 V with the resistors, in the two 1 us rigs, whose driving divider
  came to rest balanced (both outputs equal; with the resistors it fell to one side), and in
  the eight others the bandgap's PTAT loop had not started 1.1 to 2.2 us after vcc was up:
  docs/failures/bgr-ptat-start-fast-ramp.md. The diodes are not ready to land until that
  start is fixed and the supply-ramps bench runs at three corners.

**Not kept (2026-12-21).** circuits/bgr.spice holds the collector resistors XRY and XRQ again:
with the diodes the supply-ramps bench stops at slow and the PTAT loop starts up to 12.3 us
late after a fast vcc ramp at fast, -40 C (docs/failures/bgr-ptat-start-fast-ramp.md). The
pending row bgr_vce_ramp stays open.

**Third attempt (2026-12-21, evening).** The diode-connected devices XDY and XDQ again, with
the PTAT loop's start-up made to sense the loop's current instead of XQ5's Vbe: XMK2 is a copy
of XMP3 (hv-PMOS W=20u L=1u, gate q) into the 400 kohm rhigh XRS2 to vss, and the start-up
device XMS2 is an hv-PMOS (W=0.5u L=1u, source vcc, gate s2) that sources current into p, XQ5's
diode, while s2 is low. s2 rises only as XQ6 draws current through XMP3; XMS2's own current
goes into p and not through XMP3, so the start-up can't release itself (the second attempt's
current-sensing form pulled its current out of q, through XMP3, which its own sense saw). The
CTAT loop's start-up is unchanged (its sense, y at two Vbe, can't be up while XQ4 is off).
Device count 28 (6 npn13G2, 10 hv-PMOS, 4 hv-NMOS, 2 rppd, 2 rhigh, 4 cap_cmim). Runs
(schematic, one ngspice run at a time):
- `make bgr-startup` with its deck by trap (344 s; by gear it stopped at tt, 125 C:
  docs/failures/bgr-collapse-timestep.md):
  every instance started and settled at the nine points (worst 11.1 ns after the 100 ns ramp,
  slow, -40 C); every HBT within 1.498 V (XQ4, slow, -40 C, 100 ns ramp), XQ3 within 1.013 V,
  XQ6 1.159 V; settled at most 1.159 V.
- A DC sweep of vcc from 0.1 to 2.625 V and back at the nine points (scratch deck, benches/bgr.sp's
  loads, 5 mV steps): XQ3 at most 0.951 V, XQ4 1.143 V, XQ6 1.159 V (the resistors on the same
  deck: XQ3 1.713 V at vcc 1.80 V, slow, -40 C).
- benches/bgr.sp by hand at the nine points: ib_div and ib_dac within -0.03 % of the resistors'
  (ib_div 151.345 uA at tt, 27 C against 151.361).
- The bare block's 10, 30 and 100 ns ramps (docs/failures/bgr-ptat-start-fast-ramp.md): ib_div
  within 1 % at most 48 ns after a 10 or 30 ns ramp and 9.3 ns after a 100 ns ramp.
- `make supply-ramps` at three corners: with at most 2 ns a step the slow run stopped (d10's
  bandgap XQ4, as in the second attempt); with at most 1 ns it ran through (306 s). At fast the
  vdd-first 1 us copy's driving divider rested balanced (the level shifter's Vce 1.787 V against
  1.628 V one-sided): docs/failures/bgr-collapse-timestep.md.
- The dividers bench at three corners (`signoff sim signoff/jetrelock.toml dividers --corner
  tt,slow,fast`, 9.4 minutes): divider_fmax met (3.4 / 2.8 / 4.2 GHz), chain delay 533.9 /
  756.0 / 388.1 ps, the bandgap 0.781 / 0.663 / 0.918 mW, recovery 9 of 9 at each corner.
- The model bench at slow (`signoff sim signoff/jetrelock.toml model --corner slow`, stopped
  after 4.2 minutes): no row measured. Its blocks stage's drift deck (benches/tuning.sp's
  set-up at 115 C, band 4) found no operating point at code 32: dynamic and true gmin stepping,
  source stepping and the transient operating point all failed, "trouble with xbg.xq3" (code
  224 after it converged). Copies of that deck's operating point alone (one thread each,
  2026-12-21): the same failure with the s2 hint at 2.45, 2.3 or 0.01 V or left out, with
  hints for every bandgap node at their values there (from the bare block at slow, 115 C), and
  with the bandgap's hints all dropped; it converged in 4 s with every .nodeset of the deck
  dropped, and, with the deck's hints as they are, on the tree's bandgap and on the second
  attempt's (the diodes with the Vbe-sensing start-up). So the new start-up makes that deck's
  operating-point search fail where the older forms pass, and which hints let it through is
  not predictable; the tuning set-up's hints also feed the noise deck (benches/noise.tcl
  requires them) and the loop bench's searches.
One finding the benches above don't show: on a vcc ramp of 30 ns or faster XQ4 passes 1.6 V
(2.0 to 2.4 V for some 20 ns, 10 and 30 ns ramps, bare block) while the loop is still dead, its
base under 0.15 V and about 20 nA in its collector at tt, 27 C, with the resistors as with the
diodes (not in any bench: make bgr-startup ramps in 100 ns and 100 us).

**Not kept (2026-12-21, evening).** circuits/bgr.spice holds the collector resistors and the
Vbe-sensing start-up again, and the two benches keep their integration (benches/bgr_startup.sp
by gear, benches/supply_ramps.sp by trap at 2 ns), which run that form. What the third form
needs before it lands: an operating point that the sign-off's decks find without depending on
their hints (the blocks stage's drift and tuning decks, the noise deck's held points, the loop
bench's chain deck at three corners), then the model bench at three corners and the tuning
bench; and the benches' stop at XQ4's saturation as vcc collapses settled
(docs/failures/bgr-collapse-timestep.md). Its netlist, in place of the tree's XRY, XRQ, XRS2,
XMK2 and XMS2:
`XDY y y y3 vss npn13G2 Nx=1 selft=0`, `XDQ q q q6 vss npn13G2 Nx=1 selft=0`,
`XMK2 s2 q vcc vcc sg13_hv_pmos w=20u l=1u` (junction areas as XMP3's),
`XRS2 s2 vss vss rhigh w=0.5u l=147u`,
`XMS2 p s2 vcc vcc sg13_hv_pmos w=0.5u l=1u` (as=ad=0.17p ps=pd=1.68u); XCS2 stays on s2; the
decks' s2 hint moves to near vcc (2.45 V).

