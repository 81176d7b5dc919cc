# Noise budget: the jitter row missed at slow with the fourth DCO

**Seen.** Once the noise budget's held points converged (design-failure note on the fourth DCO's
held points), `signoff sim signoff/jetrelock.toml model --corner slow` (2026-12-21, the DCO
extracted, every other block schematic, model estimate) gave rj 13.25 ps, over the
specification's 10 ps: the DAC path 10.77 ps, the ring 7.47, the TDC 1.48, the modulator 1.25,
the reference 0.12. The third DCO gave 9.37 ps at slow (DAC path 3.71, ring 8.40). The bench's
other rows at slow were met: relock 0.213 us, cold start 5.842 us, bandwidth 3.088 MHz, peaking
0.252 dB, spur -36.64 dBc.

**Cause** (as first read; the K_t below was the bench's misreading of a drift, see the section
"The common-mode term measured directly"). The DAC path's noise. Of its frequency noise at 1 MHz, 79.5 % comes from the bandgap
block's devices, whose noise moves itune and ineg together (dco_dac's reference mirror 8.4 %,
its other devices most of the rest). The DCO's sensitivities are now K_t +1.369 and K_n -5.308
MHz per uA (third DCO +2.327, -4.532): with itune 351 uA and ineg 252 uA at slow, a common
relative change of both currents moves the ring by K_t I_t + K_n I_n = -0.86 GHz per unit, so
the two no longer cancel much. The noise figures themselves are the same as in the run that
stopped (the spectra of the points that converged there agree within 1e-5 dB), so the aid to
the held points does not cause it. Not separated: which of the DCO's changes moved K_t and
K_n, and the third DCO's currents were not read for the same sum.

**Fix.** None in the noise budget (it measures; nothing in it is eased). The row stays missed at
slow with this DCO until the DAC path's noise or its sensitivity falls.

**Run.** `signoff sim signoff/jetrelock.toml model --corner slow --out build/sim/model_slow`
(2026-12-21, 419 s, one ngspice run at a time on each of two cores); the DAC path's split by
block from that run's dac_t, dac_n and dac_s spectra at 1 MHz.

**Outcome.** The fourth DCO is not kept in the tree: circuits/dco.spice and layout/dco.tcl are
the third design's, whose budget meets the row at slow (9.37 ps, docs/noise.md). What would let
the fourth ring in: itune's and ineg's sensitivities brought back into balance at the slow
corner's operating point (a common change of both currents leaving the frequency still), or
the bandgap's noise filtered before the DAC; either to be measured on the model bench at three
corners before it is drawn again.

## The common-mode term measured directly (2026-12-21)

**What was run.** Three netlists of the DCO at slow: (1) the fourth design (c4m) as a schematic,
its sizes as the phase-spacing note gives them (the design-failure note on the phases' spacing,
"What drawing c4 needs" and "Fourth attempt drawn"), with the drawn block's extracted wiring as
lumped capacitors to vss (ring nodes 35.9 to 37.9 fF, buffer gates 22.2, buffer followers 9.95,
divider followers 1.46, tail nodes 4.46 / 4.42 fF: that drawing's figures, which its header
kept) and the second inverters' pmos as four separate 3 um devices; (2) the drawn fourth design
itself, rebuilt from its layout script and schematic as committed for the fourth attempt drawn
(layout/dco.tcl and circuits/dco.spice of 24ce925's parent, in a scratch copy of this tree;
`make layout` drew it in 5 s, the bench extracted it; with the tuning deck's rshunt option for
fast, as that attempt had it);
(3) the third design, drawn, as in this tree. The schematic ran the benches through a copy of the
configuration without the dco's layout block. Two kinds of run: lean decks (the dco alone,
benches/dco_alone.sp's set-up with ideal itune and ineg sources from vcc, 20 fF on each clk and
25 fF on divp/divn, the third design's schematic with its own extracted wiring lumped the same
way; 14 ns from the DC point, f from divp - divn's rising crossings 6 to 14 ns; both currents
scaled together by 1 +- 1 % and each alone; one ngspice run each, about 11 s; 2026-12-21 20:24
to 21:16 UTC), and the model bench.

**The common term, directly (lean decks; schematic; each at the share of 2.0 GHz; total current
the DAC's at the corner: slow 603 uA, the bench's ammeters' 351 + 252 uA).** C = df / d(common
relative scale), from the two common runs; K from the single runs; C agrees with K_t I_t + K_n
I_n within 2 % (0.005 GHz per unit) in every row; tt and fast at a total scaled from slow's by
the bandgap's ib_dac at 27 C (672 and 747 uA, not the DAC's own figure at those corners):

| design, corner | share | f, GHz | K_t / K_n, MHz per uA | C, GHz per unit | C / f |
|---|---|---|---|---|---|
| c4m, slow | 0.561 | 2.0003 | +4.099 / -5.319 | **-0.021** | -0.011 |
| third, slow | 0.613 | 2.0003 | +3.265 / -4.616 | **+0.130** | +0.065 |
| c4m, tt | 0.515 | 1.9977 | +5.271 / -6.241 | -0.207 | -0.104 |
| third, tt | 0.538 | 1.9982 | +4.827 / -5.909 | -0.092 | -0.046 |
| c4m, fast | 0.492 | 2.0039 | +6.610 / -7.335 | -0.359 | -0.179 |
| third, fast | 0.501 | 1.9994 | +6.552 / -7.322 | -0.277 | -0.139 |

At slow the c4m ring's common term is 40 times smaller than the -0.86 GHz per unit the bench had
read on the drawn block, and smaller than the third design's.

**Why the bench read -0.86.** The noise deck reads K_t as the change of the ring's frequency
from the window 4 to 6 ns after the enable to the window 9 to 11 ns (itune stepped at 6 ns). The
extraction's HBTs self-heat (the design-failure note on the extracted ring's self-heating; the
schematic has selft=0), and the ring still slows after the enable: the drawn c4m's noise deck,
run again without the steps (sens_di 0, the same deck, start and time step), fell from 2.0058
GHz (4 to 6 ns) to 1.9965 (9 to 11 ns) and 1.9961 (13 to 15 ns). With twice the ring's current
the drift is larger than the third design's (-9.36 against -2.38 MHz between the two windows).
The -9.36 MHz counted against the +4 uA step: K_t +1.355 where the difference from the
reference run gives +3.694 MHz per uA (K_n -5.271 and -5.161). The check the bench prints shows
it: (K_t - K_n) I_u 0.889 MHz/LSB against the blocks stage's local gain of 1.163 (24 % low); with
the reference, 1.189 (2 %). With itune 352.2 and ineg 250.9 uA, the common term on the drawn
block is then K_t I_t + K_n I_n = **+0.0065 GHz per unit** (bench-read: -0.86), and the
bandgap's share of the DAC path's frequency noise at 1 MHz falls from 79.5 % to 0.01 %. On the
schematic (no self-heating) the drift is +0.42 MHz, and the bench's K_t +4.228 against +4.123
with the reference; the lean deck at nearly its share gives +4.099.

**The model bench at slow** (model **estimate**; ps rms, 10 kHz to 50 MHz; the drawn c4m's
reference-run figures by hand: the bench's own noise deck with sens_di 0 run once, and
measure.noise budget on the bench's files with it, the bench's kdco, step, gains and delay; the
schematic c4m's both by hand so, 8.6516 ps, and by the bench with the reference run in it,
8.6525 ps):

| run | netlist | band, code | rj | ring | DAC path | modulator | TDC | K_t / K_n | bandgap's share of the DAC path at 1 MHz |
|---|---|---|---|---|---|---|---|---|---|
| c4m drawn, as the bench read it | extracted | 3, 88 | **12.63** | 7.27 | 10.12 | 1.40 | 1.55 | +1.355 / -5.271 | 79.5 % |
| c4m drawn, with the reference run | extracted | 3, 88 | **8.77** | 7.27 | 4.44 | 1.40 | 1.55 | +3.694 / -5.161 | 0.01 % |
| c4m schematic, as the bench read it | schematic | 2, 180 | **8.67** | 6.98 | 4.63 | 1.54 | 1.63 | +4.228 / -5.338 | 0.04 % |
| c4m schematic, with the reference run | schematic | 2, 180 | **8.65** | 6.98 | 4.59 | 1.54 | 1.63 | +4.123 / -5.342 | 0.4 % |
| third, the bench with the reference run | extracted | 4, 146 | **9.59** | 8.37 | 4.27 | 1.20 | 1.45 | +2.922 / -4.534 | 16 % |
| third, as before (the noise budget's results) | extracted | 4, 146 | 9.37 | 8.40 | 3.71 | 1.19 | 1.45 | +2.327 / -4.532 | |

The drawn c4m's 12.63 ps reproduces the 13.25 ps above within the difference of the operating
point (code 88 against 82: the logic's D_NOM in this tree is the third design's). Its other rows
at slow in that run: relock 0.233 us, cold start 5.862 us, bandwidth 2.74 MHz, peaking 0.298 dB,
spur -41.7 dBc. The schematic c4m runs faster than the drawing at the same share (band 2
against 3), so its loop is wider (2.10 against 1.91 MHz) and its figures are not the drawn
block's; its other rows at slow: relock 0.193 us, cold start 5.652 us, bandwidth 2.927 MHz,
peaking 0.288 dB, spur -45.34 dBc. The third design with the reference: relock 0.373 us, cold
start 6.032 us, bandwidth 3.047 MHz, peaking 0.306 dB, spur -43.25 dBc (relock_fast, a row of
the fast corner, read 0.373 us at slow only because `--corner slow` puts every row there).

**What the DAC path is now.** In the drawn c4m with the reference (4.44 ps), the DAC path's
frequency noise at 1 MHz is the DAC's own sources, each entering one output only: the fixed
sources XMfm 31 % (through K_t) and XMfc 28 % (through K_n), the band cells' sources 35 %
(band 2's 25 %), the fine cells the rest; the bandgap and the reference diode nothing. Those
devices' noise does not cancel between the outputs; less of it needs more gate area in the
units (their flicker) or smaller K (not tried).

**What sets the common term** (lean decks at slow, c4m at its share 0.561 with one thing
changed, so f moves with it; C / f normalises):

| c4m with | f, GHz | C, GHz per unit | C / f |
|---|---|---|---|
| nothing (above) | 2.000 | -0.021 | -0.011 |
| the 24 fF fixed part of each ring node's wiring taken out | 3.379 | +0.125 | +0.037 |
| 48 fF in place of it | 1.409 | -0.044 | -0.031 |
| loads 10 % longer (l 4.95 um; swing 0.426 V against 0.388) | 1.831 | -0.062 | -0.034 |
| ring pairs' HBTs Nx=2 (twice the junction charge, half the current density) | 1.521 | -0.031 | -0.020 |
| the third design with 24 fF more a ring node, at its share 0.613 | 1.162 | +0.014 | +0.012 (against +0.065) |

Within a design and corner, whatever slows the ring at a fixed share (fixed capacitance, swing,
junction charge) moves C / f negative; across corners, at 2.0 GHz, C rises with the share that
holds 2.0 GHz (c4m -0.36, -0.21, -0.02 at shares 0.49, 0.52, 0.56; the third -0.28, -0.09,
+0.13 at 0.50, 0.54, 0.61), both crossing zero near a share of 0.57 (by linear interpolation: c4m 0.566, the third 0.569): the main pairs'
current speeds the ring and the cross-coupled pairs' slows it, and a common change of both
cancels where their weights I K balance. c4m at slow sits at that null (0.561 schematic, 0.583
drawn); the third design sits above it. Not separated: the pairs' soft saturation (a deck with
the stages' inputs shifted 0.1 V down through ideal sources did not oscillate in its window; not
examined further) and the tails' share (the tail at its diode's full current against half: not
varied).

**Candidate.** No change to the ring, the DAC or the bandgap is needed for the common term at
slow: it is already nulled there. The change is in the bench's reading: K_t and K_n against the
same deck without steps (benches/noise.tcl's noise_ref run, measure.noise `--ref-tran`, one
commit of its own). It costs one more transient in the budget (31 to 35 s at slow, 79 s at fast) and moves
the third design's figure at slow from 9.37 to 9.59 ps (its DAC path 3.71 to 4.27: its common
term, +0.15 GHz per unit, now carries the bandgap at 16 % of the DAC path), still under 10 ps.
At tt and fast the common term is larger in both designs (lean decks above: c4m -0.21 and -0.36
GHz per unit, against the third's -0.09 and -0.28), but the jitter row is judged at slow, and
the drawn c4m meets 10 ps at both with the reference run. The model bench at fast on the drawn c4m
with the reference run in the bench (`signoff sim signoff/jetrelock.toml model --corner fast -j
2`, the scratch copy with the tuning deck's rshunt option, without which its blocks stage lost
the operating point of band 3 as before; 12.1 minutes, 22.4 CPU-minutes): **rj 8.40 ps** (ring
5.99, DAC path 4.82, modulator 2.72, TDC 1.99, reference 0.19), band 1 code 146, K_t +5.642 and
K_n -6.566 MHz per uA (itune 388.9, ineg 377.2 uA: common term -0.28 GHz per unit, the bandgap
and reference diode 12.7 % of the DAC path at 1 MHz), the reference run's drift -0.91 MHz (the
bench's reading without it: 8.51 ps); its other rows: relock 0.143 us, cold start 8.382 us,
bandwidth 3.384 MHz, peaking 0.421 dB, spur -39.75 dBc (the fourth attempt drawn had read
-34.79 dBc at fast on its own tree; not examined here). At tt, the same (8.8 minutes, 16.5 CPU-minutes): **rj 8.60 ps** (ring 6.64,
DAC path 4.82, modulator 1.90, TDC 1.72, reference 0.15), band 2 code 68, K_t +4.713 and K_n
-5.942 MHz per uA (itune 364.0, ineg 316.4 uA: common term -0.16 GHz per unit, the bandgap and
reference diode 8.2 % of the DAC path at 1 MHz), drift -2.68 MHz (without the reference: 8.92
ps, K_t +4.043); relock 0.133 us, cold start 6.332 us, bandwidth 2.666 MHz, peaking 0.396 dB,
spur -36.99 dBc. Lowering the bandgap's
own noise (degenerated output mirrors, longer devices) was not tried: with the common term
nulled at slow it would move the slow figure by nothing, and at fast (12.7 % of the DAC path,
which is 4.82 of 8.40 ps) by little.

**Outcome.** The fourth design's miss at slow was the bench's reading, not the ring: with K_t
and K_n read against the run without steps, the drawn c4m's estimate is 8.77 ps at slow (8.60
at tt, 8.40 at fast), the bandgap 0.01 % of its DAC path at slow; its ring already balances a
common change of itune and ineg at the slow corner's share. The reason it was not kept (13.25
ps) does not hold for the jitter; the spur stretch row at fast read -39.75 dBc in this run
against -34.79 on its own tree (not examined). The bench's reference run is one commit of its
own and applies to every DCO: with it the third design gives 9.59 ps at slow (was 9.37). The
schematic c4m (its drawn wiring lumped) is a study netlist, not a drawn block: it gives 8.65 ps
at slow, a wider loop than the drawing's. The third design at fast with the reference run
(`signoff sim signoff/jetrelock.toml model --corner fast -j 2`, 9.6 minutes, 18.8 CPU-minutes):
rj 9.91 ps (ring 8.09, DAC path 4.66, modulator 2.66, TDC 1.96, reference 0.19; band 1 code
211; K_t +5.486, K_n -6.559 MHz per uA, drift -1.02 MHz), every other row met (spur -42.72
dBc); the figure before, 9.98 ps. Not run: the third design at tt with the reference;
the phases bench on any netlist here; a c4m redrawn into this tree.

**Runs** (2026-12-21, at most two ngspice processes at once, one thread each):
`signoff sim <copy without the dco layout block> model --corner slow -j 2` on the c4m schematic
(12.1 minutes, 19.3 CPU-minutes; with the reference run in the bench, 9.3 minutes, 14.9
CPU-minutes); `signoff sim signoff/jetrelock.toml model --corner slow -j 2`
on the drawn c4m rebuilt in a scratch copy of this tree (12.9 minutes), and on the third design
with the reference run (12.4 minutes, 19.5 CPU-minutes); the reference decks of the two c4m runs
by hand (48 s extracted, 31 s schematic); the model bench at fast and at tt on the drawn c4m
with the reference run in it (12.1 and 8.8 minutes); the lean decks (about 100 runs of about 11 s, two at once).
