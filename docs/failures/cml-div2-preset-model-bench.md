# Dividers: followers gated on en_dco and latches preset while off, built three times and withdrawn (the model bench)

**First form (2026-12-21).** circuits/cml_div2.spice with a new port `enf` (en_dco in the IP):
one sg13_hv_nmos, 80 um in 8 fingers at L = 0.45 um, under both output followers' pull-downs (a
drop of 15.5 / 24.6 / 10.8 mV at tt / slow / fast), which switches the followers off in standby;
and, while en is low and enf high, each latch pulled about 80 mV into a known state (x = enf and
not en from a 250 kOhm resistor from enf and a small device on en; two hv switches pull about
60 uA through 33 kOhm), with 100 kOhm on each tail switch so that a tail carries about 2 uA
instead of floating when off. 39 devices a divider, from 30.

Measured (schematic, 2026-12-21, each ngspice run on one thread): the dividers bench at tt, slow
and fast, fmax 3.4 / 2.8 / 4.2 GHz, every figure within its limit (a hint on the reference line
at fast); the chain on transistors restarted 14 times (make restart): the first fb edge after
en_div over off-times of 0 (from DC), 20 ns, 100 ns and 1 us at one release phase within 4.7 /
7.5 / 3.3 ps at tt / slow / fast, where without the preset it spread over 967 / 965 / 1472 ps;
`make standby` at the corners' own temperatures 8.99 / 7.24 / 10.86 mW (10.49 / 8.48 / 12.69
before). The model bench at slow on that tree gave a random-jitter estimate of 10.82 ps against
the row's 10 ps (9.37 ps without it): its blocks stage measured the DCO's local gain in band 4 at
0.952 MHz/LSB with a fit residual of 0.033 of the step (0.999 and 0.014 without it), and the
DAC's delay and pole at 534 + 279 ps (414 + 379 ps). It was withdrawn.

**Cause of the low gain (found 2026-12-21).** The model bench's step deck is the tuning deck
(benches/tuning.sp), whose DCO drives the first divider; in the first form the divider's enf
hung on the kit buffer that drives the ring's en. The step deck with the step at 10 ns, run
alone at slow through a scratch configuration (the sign-off's corner, the extracted DCO, the
same deck text), reproduced both sets of figures to the digit, and its saved nodes show why:
- The ring's enable rose slowly. The buffer's output, loaded by the switch's 80 um gate as well
  as the ring's tail switches, was at 1.063 / 1.105 / 1.121 / 1.130 V at 4 / 5 / 6 / 8 ns and
  settled at 1.131 V, 9 mV under vdd (1.14 V), the 4.8 uA that the preset's resistor drew from
  enf while the divider ran; without the change it was at 1.136 V at 4 ns and 1.140 V from 8 ns.
- The ring's frequency follows its enable (its tail switches' on-resistance is part of each
  tail's degeneration): in the first form 1.98401 / 1.98258 / 1.98191 / 1.98165 GHz over the
  periods from 6, 7, 8 and 9 ns, settled at 1.98148 GHz, so it fell by 2.5 MHz, 16 % of the
  16-LSB step, inside the window from 6 ns to the step from which the deck read f0; without the
  change 1.98187 / 1.98167 / 1.98164 / 1.98169, settled at 1.98170 GHz. f0 read high and the
  step small (0.952), and the drift that went on after the step bent the fitted delay and pole.
- With the same first form but enf on a kit buffer of its own, the ring's enable and frequency
  were those without the change within 0.01 MHz. With the preset's x made by an inverter (below)
  and enf still on the ring's buffer the enable settled at 1.140 V but no sooner (1.075 V at 4 ns,
  1.131 V at 6 ns): the gate is the slow part, the resistor's current the offset.
The noise sources had not moved (the noise deck's DAC spectra were the same to the digit with
and without the change); the measured gain and delay that the budget's loop is built from had.

**The deck made insensitive (kept).** The step deck (benches/blocks.tcl) now steps the code at
16 ns and reads f0 from 10 ns (24 ns run), where the ring in every wiring run above has settled
within 0.02 MHz of its final frequency: the window of the loop's operating state, where the ring
has run for microseconds. From 6 ns even today's ring read f0 0.2 to 0.3 MHz (1 to 2 % of the
step) high in its first periods. The model bench on today's dividers with this window
(`signoff sim signoff/jetrelock.toml model --corner C`, 2026-12-21, schematic blocks and the
extracted DCO), tt / slow / fast: local gain 1.491 / 1.006 / 2.099 MHz/LSB in bands 2 / 4 / 1
(the line through codes 32 and 224: 1.515 / 1.004 / 2.158), fit residual 0.024 / 0.039 / 0.040,
DAC 416 + 270 / 372 + 404 / 456 + 158 ps; cold start 6.682 / 6.032 / 8.362 us, relock 0.153 /
0.373 / 0.153 us, bandwidth 2.834 / 3.047 / 3.454 MHz, peaking 0.309 / 0.306 / 0.375 dB, jitter
9.34 / 9.35 / 9.97 ps, spur -39.04 / -43.25 / -42.72 dBc: every model row met. (At slow the
window from 6 ns had given 0.999 MHz/LSB, residual 0.014, 414 + 379 ps on the same circuit: the
residual moves between about 0.015 and 0.045 with the ring's phase at the step, on the 10 ps
step grid.)

**Second form (2026-12-21).** The first form with (a) x = enf and not en made by an inverter on en
supplied from enf (an lv pmos with source and well on enf, the lv nmos below it, the 250 kOhm
from x to vss holding x low in standby): it draws nothing from enf while the divider runs and x
follows enf within a nanosecond; (b) dummies of the preset's 33 kOhm and hv switch drain on mn
and sp (switch held off), so that the four latch nodes carry equal loads: with the preset's
parts on mp and sn alone the ring's alternate periods ran about 0.2 MHz apart after the step
(the divider's clock pair loading the ring differently in its two half cycles), with the dummies
within 0.02 MHz as before the preset; (c) in the tuning deck, enf on a kit buffer of its own from
en's source. 44 devices a divider. Measured:
- The step deck's set-up with the step at 30 ns (scratch, band 4 at slow and tt, band 2 at fast;
  against today's divider in the same deck): local gain 0.9997 / 1.3573 / 1.9402 MHz/LSB against
  1.0054 / 1.3580 / 1.9390, within the deck's precision (0.6 % between a step at 10 and at 30 ns).
- The model bench at slow: local gain 1.003 MHz/LSB (the line through codes
  32 and 224: 1.004), residual 0.027, DAC 395 + 400 ps, first fb edge 8.18 ns after en_div;
  cold start 6.512 us, relock 0.453 us, bandwidth 2.971 MHz, peaking 0.228 dB, jitter 9.32 ps
  (ring 8.35, DAC 3.71), spur -40.51 dBc: every row met. The relock rose from 0.373 us (today's
  dividers, the same bench) with the first fb edge moved from 9.04 to 8.18 ns after en_div: the
  preset picks the edge that the counter counts first, and the sequencer's release was made for
  today's.
- The model bench at fast: the blocks stage ran (local gain 2.118 MHz/LSB,
  residual 0.029, DAC 464 + 141 ps, first fb edge 5.77 ns after en_div), then two of the noise
  deck's sixteen held points (5 and 10) found no operating point ("Transient op failed, timestep
  too small", trouble with the bandgap's XQ3), and the bench stopped with no row measured.

**Why withdrawn again.** The held points' operating points hang on the divider's netlist, not on
anything the change does to the ring. The noise deck of that run, rerun alone (fast, band 1
code 210; enf on the ring's en buffer in each, as the first form had it): today's divider
converged at all sixteen points in 54 s; the follower switch alone failed one point, the
preset's inverter alone two, the second form two (and two with enf on its own buffer, six with
.nodeset hints on the latch nodes added), the first form's x with the dummies four; the first
form as it was built converged (71 s), but with its enf on a buffer of its own the model bench's
band-3 tuning deck at fast found no operating point. Held points 5 and 10
alone, without the points before them, converged with the second form: each held point's gmin
stepping starts from the point before. With the held points' plain Newton attempt restored (the
deck's `option noopiter` dropped) the second form failed four points, in 250 s. The dividers are as they were.

**What it needs.** The noise deck's held points made to converge whatever the divider's netlist
(each point's operating point from the same start, or a second strategy where gmin stepping
fails), then the second form again with the model bench at three corners, and the sequencer's
release checked against the first fb edge the preset picks (8.18 ns after en_div at slow and
5.77 ns at fast in the runs above, against 9.04 ns at slow today).

**Third try (2026-12-21, after the noise deck's held points were made robust).** The second form
rebuilt from the text above (circuits/cml_div2.spice: port enf; XMF, sg13_hv_nmos 80 um in
8 fingers at L = 0.45 um, under both followers' pull-downs; x = enf and not en from an inverter
on en supplied from enf, lv pmos 1/0.13 um with source and well on enf over the lv nmos
0.5/0.13 um, 250 kohm rhigh from x to vss; two hv switches 2/0.45 um on x pulling about 60 uA
through 33 kohm into mp and sn; dummies of that resistor and switch, gates on vss, on mn and
sp; 100 kohm rhigh on each tail switch; 44 devices) and enf on an output driver of its own in
the top netlist (a second sg13g2_inv_1 on en_dco_n) and on a kit cell of its own in every
deck (a buffer in tuning, dco_settle, dividers, supply_ramps and restart, an inverter in
standby, as the top netlist). Measured (schematic
dividers; each `signoff sim` run as noted, 2026-12-21):
- Dividers bench (`signoff sim signoff/jetrelock.toml dividers --corner C`, no node hints),
  tt / slow / fast: fmax 3.4 / 2.8 / 4.2 GHz, every point passing, recovery 9 cases and 0
  failures, output swing 387.0-391.2 / 328.7-331.7 / 417.8-425.3 mV, chain delay 535.2 / 753.4 /
  388.0 ps, power 1.975 / 1.513 / 2.471 mW a divider; the row met at each corner (about 4 to
  5 minutes a corner on one thread).
- Restart (`make restart STATES_J=1`, 1502 s on one thread): the first fb edge after en_div
  over the DC state, 20 ns, 100 ns and 1 us off at one phase within 3.4 / 7.8 / 3.2 ps (950 /
  1427 / 983 ps without the preset); over the release phase it falls on one of two DCO edges a
  period apart (twake 7.727 .. 8.150 / 8.178 .. 8.588 / 5.489 .. 5.911 ns), within 10.2 / 30.9 /
  9.6 ps of each: the release's phase on the DCO's grid, which no preset removes.
- Standby (`make standby STATES_J=1`, 555 s): 8.95 / 7.22 / 10.86 mW (10.45 / 8.46 / 12.69
  today), each divider 3.6 / 4.1 / 3.1 uA, the level shifter's largest Vce 1.13 / 1.24 / 1.14 V.
- Model bench at tt (`signoff sim signoff/jetrelock.toml model --corner tt -j 1`, 573 s; its
  blocks stage ran two ngspice runs at once even so): local gain 1.498 MHz/LSB in band 2,
  residual 0.019, DAC 472 + 233 ps, first fb edge 7.961 ns after en_div; cold start 6.662 us,
  relock 0.153 us, bandwidth 2.525 MHz, peaking 0.356 dB, jitter 9.28 ps, spur -37.74 dBc: every
  row met; no held point needed gmin stepping.
- Model bench at slow, first run: the blocks stage's step deck (the tuning deck, band 4) found
  no operating point (dynamic gmin, true gmin and source stepping failed; NaN in the bandgap's
  XQ3). In the disabled state that the tuning decks start from (en and enf low) the followers'
  return switch is open, so fr and both outputs rest on leakage alone (2.149 V at slow, 2.593 V
  at fast, against vcc 2.375 and 2.625 V). Scratch runs of the saved decks, one at a time: a
  .nodeset of 2.2 V on fr, d1p and d1n let the step deck converge at slow and fast, but the
  drift deck's code 224 at 115 C (slow) still failed, alone too. A 1 Mohm rhigh from fr to vss
  (XRFO, w 0.5 um, l 360 um: about 1.8 uA through the followers while off, fr at 1.83 V at
  slow; shorted by XMF while running) made both converge with no hint, and it was added (45
  devices); the dividers bench at tt, slow and fast again: the same figures but the tt swing's
  top (393.3 mV) and the tt delay (535.3 ps); `make standby STATES_J=1` again (429 s): 8.96 /
  7.22 / 10.87 mW, each divider 5.1 / 5.6 / 5.0 uA, the level shifter's largest Vce 1.05 /
  1.13 / 1.20 V; `make restart STATES_J=1` again (903 s): slow and fast ran (off-time spread
  4.7 / 2.4 ps, within one DCO edge 27.8 / 9.4 ps, twake 8.178 .. 8.587 / 5.489 .. 5.911 ns), but
  tt stopped at 132.8 ns, 0.7 ns after the third release (a learning restart): "Timestep too
  small", timestep 2.5e-23 s, trouble with the bandgap's XQ3, so `make restart` failed.
- Model bench at slow with XRFO (`-j 2`, 716 s): local gain 1.002 MHz/LSB (line 1.004),
  residual 0.027, DAC 396 + 399 ps, first fb edge 8.097 ns after en_div; cold start 6.532 us,
  relock 0.423 us, bandwidth 3.010 MHz, peaking 0.237 dB, jitter 9.33 ps (ring 8.35, DAC 3.71),
  spur -38.44 dBc: every row met (relock_fast's stretch 0.3 us missed, as today's 0.373 us);
  all sixteen held points needed gmin or source stepping, none the second strategy.
- Model bench at fast with XRFO (`-j 2`, 659 s): local gain 2.118 MHz/LSB in band 1 (line
  2.157; today 2.099), residual 0.030, DAC 464 + 142 ps, first fb edge 5.561 ns after en_div
  (today 5.56); held points 6 and 14 needed gmin stepping, none the second strategy; cold start
  8.282 us, relock 0.123 us, bandwidth 3.379 MHz, peaking 0.561 dB, jitter 9.99 ps, and spur
  **-33.45 dBc, the row (-35 dBc) missed** (today -42.72 dBc).

**Cause of the spur.** The spur figure is the largest line of the locked output phase over the
256 cycles before the relock run's standby; at fast it lay at 7.81 MHz, the loop's own idle
tone, not the reference's line. The relock run again by hand (`tclsh model/run_model.tcl` with
the run's blocks.par and logic, scenario relock as the bench runs it, one parameter changed):
with band 1's local gain at today's 2.099 MHz/LSB in place of 2.118 the spur was -39.11 dBc at
14.84 MHz (cold start 8.312 us, relock 0.173 us); with today's DAC delay (456 ps) or a pole of
150 ps in place of 142, -33.45 dBc unchanged. So a 0.9 % change of the measured gain, about the
step deck's own precision (0.6 % between a step at 10 and at 30 ns), moves the fast corner's
spur by 5.7 dB and across its row; the divider's change moves that measured gain by 0.9 %
(2.118 in the second form's run too). The noise deck's held points converged at every corner
this time, so the failure of the second try is gone.

**Outcome.** Withdrawn a third time: the rule is that every row the benches judge stays met,
and the spur row at fast does not; and the netlist that the model bench ran to its end (with
XRFO) stalls the restart bench at tt, where the one without XRFO ran. Each failure to converge
in the three tries (the noise deck's held points, the tuning decks' operating points, the
restart's transient) was in the bandgap's XQ3, whose netlist none of the changes touched: the
decks' convergence there is at its edge, and no single part of the change was found to be what
trips it (the second try above). The design and its deck changes stay in the history (commits
56c54f6, the netlist and every deck, and 17eeab0, XRFO and the figures), reverted in the commit
after them: the dividers are as they were. The sequencer's release was read against the
chain deck's figures, not run (the logic bench was not needed: no change to the logic): at tt
and fast the first fb edge came where it comes today (7.96 and 5.56 ns after en_div), and at
slow 8.10 ns after it, 1.90 ns before the compared reference edge at the rising-edge release,
under the quarter period that would move the release, so the release and the learning restart
fit as they are; relock at slow rose from 0.373 to 0.423 us, within its row. Not run: the loop
bench, and the model bench at tt with XRFO.

**What it needs.** The bandgap's XQ3 made to converge in these decks whatever the rest of the
netlist (its operating point and its transient; see the design-failure note on the bandgap's
operating point), and a spur figure that does not swing by more than its margin with the block
figures' precision (a decision on the row's bench, not the divider); then this netlist (with
XRFO) through the restart bench at tt and the model bench at fast again, and the loop bench.
