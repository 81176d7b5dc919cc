# bgr: the PTAT loop starts microseconds late after a fast vcc ramp at -40 C

**Seen.** `make supply-ramps` (benches/supply_ramps.sp, schematic, 2026-12-21) on the tree with
the bandgap's diode-connected collector devices (XDY, XDQ) and nothing else changed: at fast
(-40 C) eight of the ten level-shifter rigs still had their bandgap's PTAT loop nearly dead
1.1 to 2.2 us after vcc had reached 2.625 V in 10 to 30 ns (p at 0.60 to 0.61 V, q at 2.25 to
2.30 V against 0.80 and 1.80 V running; ib_div short of its value), where with the collector
resistors every rig's loop ran by then (copies of that run's decks with the bandgap's nodes
saved, one thread, 2026-12-21). The level shifter's figures at fast moved too (its pair's
largest Vce 1.787 V against 1.690 V with the resistors; in the two 1 us rigs, whose loops had
started, the driving divider came to rest balanced), so that run's level-shifter figures are
not the circuit's running state.

The bare block (benches/bgr.sp's loads, a vcc ramp from 0 V in 10, 30 or 100 ns, 20 us by
trap, tt / slow / fast at -40, 27 and 125 C, by hand, 2026-12-21), time from the ramp's end
until ib_div is within 1 % of its final value for good:

| ramp | resistors XRY, XRQ | diodes XDY, XDQ |
|---|---|---|
| 10 ns, fast, -40 C | 0.68 us | **12.31 us** |
| 30 ns, fast, -40 C | 0.67 us | **10.23 us** |
| 10 / 30 ns, tt, -40 C | **1.28 / 1.27 us** | 0.58 / 0.54 us |
| 10 / 30 ns, slow, -40 C | 0.14 / 0.13 us | 0.07 / 0.06 us |
| 100 ns, every point | within 32 ns of the ramp's end | within 14 ns of the ramp's end |

At 27 and 125 C every ramp settles within 0.25 us after its end with either form. The start-up
bench (make bgr-startup) ramps vcc in 100 ns and 100 us only, which is why it did not show this.

**Cause.** The PTAT loop's start-up releases on a Vbe: the sense device XMK2 (hv-NMOS, gate p,
XQ5's base and collector) pulls the start-up's gate s2 down once p is high enough. A fast vcc
edge couples p up to about 0.65 to 0.69 V through XMP4 while the loop still carries nA; at
-40 C, fast, that is enough for XMK2 to sink the 400 kohm pull-up's current, so the start-up
turns off before the loop runs, and the loop (gain above one, but at nA into its node
capacitance) creeps up for microseconds. A Vbe can't separate the two states: p is 0.60 to
0.63 V with the loop dead at -40 C and 0.625 V with it running at fast, 125 C (DC operating
points, benches/bgr.sp's loads). With XDQ in XQ6's collector the creep is slower at fast,
-40 C, and faster at tt, -40 C; the weakness is the start-up's, present with either form.

**Fix proposed (built, not kept).** Sense the loop's current instead: XMK2 an hv-PMOS copy of
XMP3 (gate q, source vcc, drain s2, W=20u L=1u), the 400 kohm rhigh from s2 to vss, and the
start-up device XMS2 an hv-PMOS from q to vss with its gate on s2 (W=0.5u L=1u): while the
loop's current is under about (vcc - 1.3 V) / 400 kohm (3 uA; nA dead, 10 to 22 uA running) s2
stays low and XMS2 pulls q down; running, s2 sits within 45 mV of vcc and XMS2 is off. Same
device count (hv-PMOS 8 to 10, hv-NMOS 6 to 4). Measured (schematic, 2026-12-21, one thread):
- benches/bgr.sp at the nine corner and temperature points: ib_div and ib_dac equal to the
  diodes' form to the printed digit (151.3452 uA at tt, 27 C); the DC sweep of vcc the same
  (XQ3 at most 0.951 V, XQ6 1.159 V);
- the bare block's ramps above: ib_div within 1 % at most 90 ns after a 10 or 30 ns ramp
  (slow, -40 C) and 62 ns after a 100 ns ramp, at every point;
- `make bgr-startup`: eight points started and settled with every HBT within 1.6 V, but the
  settling after the 100 ns ramp grew from 13.5 to 62 ns (slow, -40 C), and at fast, 125 C the
  transient stopped at 20.05 us (timestep too small at b05's node k as its brown-out began);
  that point's deck runs through by gear and by trap with xmu = 0.45, and the whole bench by
  trap with xmu = 0.45 (a scratch copy, 165 s) started and settled every instance at all nine
  points, every HBT within 1.484 V, the worst settling 62 ns after the 100 ns ramp (slow,
  -40 C).
It was taken out again the same day: the slower settling after the 100 ns ramp (62 against
13.5 ns) was not understood and the bench's integration not settled, the benches whose decks hint `xbg.s2` at 0.01 V (benches/tuning.sp,
benches/dco_settle.sp; the running s2 is now near vcc) were not run with it, nor the model
bench. What it needs: its settling after a 100 ns ramp understood (the bias wait and the
power-on requirement rest on it), the start-up bench's integration chosen, the supply ramps,
the tuning and dividers benches and the model bench at three corners with it, and the two
decks' s2 hint moved to vcc.

**Run.** Bare-block ramp decks in a scratch folder (benches/bgr.sp's netlist and loads with a
10, 30 or 100 ns vcc ramp, 54 runs a form); the supply-ramps decks of the make target's run at
tt and fast with the bandgap's nodes saved; `make bgr-startup` with the proposed start-up
(2026-12-21, 181 s, STATES_J=1).

**Third attempt (2026-12-21, evening): current sense, start-up into p.** As the fix proposed
above, but the start-up device XMS2 (hv-PMOS W=0.5u L=1u, source vcc, gate s2) sources its
current into p, XQ5's diode, instead of pulling it out of q: XMK2 (the copy of XMP3) then sees
only the current that XQ6 draws, not the start-up's own, and s2 can rise only once the loop's
second half conducts. The bare block's ramps (the decks above, 20 us by trap, the nine points,
2026-12-21), time from the ramp's end until ib_div is within 1 % for good:

| ramp | resistors, Vbe sense (today's tree) | diodes, current sense into p |
|---|---|---|
| 10 ns, -40 C (tt / slow / fast) | 1276 / 137 / 674 ns | 36 / 48 / 28 ns |
| 30 ns, -40 C (tt / slow / fast) | 1270 / 128 / 669 ns | 29 / 40 / 19 ns |
| 10 / 30 ns, 27 and 125 C, worst | 100 ns (tt, 27 C) | 44 ns (slow, 27 C) |
| 100 ns, every point, worst | 28 ns (fast, 27 C) | 9.3 ns (slow, -40 C) |

`make bgr-startup` by trap: worst settling 11.1 ns after the 100 ns ramp (slow, -40 C), against
the second attempt's 62 ns with the current sense pulling q (there the start-up's own current,
drawn through XMP3, was part of what XMK2 saw; that 62 ns was not analysed further). The
tuning and DCO-settling decks' hint for s2 was moved to 2.45 V (its running value is within
55 mV of vcc). Not kept: the model bench's drift deck at slow found no operating point with it
(docs/failures/bgr-startup-vce.md, third attempt), so the tree keeps the Vbe sense and its late start after fast ramps (the power-on
requirement's 1.5 us after a vcc ramp faster than 100 ns stays).

