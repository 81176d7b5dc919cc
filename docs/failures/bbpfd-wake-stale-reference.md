# bbpfd: after standby, a stale reference edge pairs every later comparison one period off

**Seen.** `make bbpfd-wake` (benches/bbpfd_wake.sp, schematic, tt / slow / fast at their own
temperatures, 2026-12-20): the reference runs on while fb stays low for 2 us (standby: the
counter held in reset), then fb restarts with its first edge e from a reference edge. Every
decision is clean (exactly one of up, dn, at a clean level when the logic samples it), nothing
moves during the standby (no reset, no output change; the fb flop's floating edge node stays
within 9 mV of vdd at slow, 125 C), but at all three corners alike:

| first fb edge after the wake | first decision | wrong among the first 8 |
|---|---|---|
| 3.3 ns before the reference edge (the fast corner's restart) | up (wrong) | 8 |
| 1.9 ns before (tt's) | up (wrong) | 8 |
| 0.34 ns before (slow's) | up (wrong) | 1 |
| 0.3 ns after | up (right) | 0 |
| 1.7 ns after (a release moved to the falling edge) | up (right) | 0 |

So an early fb edge after the wake is read as late, and where it comes more than about half a
nanosecond early every following comparison is read as late as well, for as long as fb and ref
run at the same frequency.

**Cause.** The detector has no reset of its own. When fb stops, the reference flop is set by the
next reference edge and stays set through the standby (its edge node is pulled low again in
every reference high phase), while the fb flop stays armed. The first fb edge after the wake
completes a comparison at once, against that stale reference edge: the arbiter and the catch
latch take "reference first", up. Its reset (later edge to reset end about 0.5 to 0.9 ns, the
header's figures) is over before that cycle's own reference edge when fb came earlier than
that, so the reference edge sets the flop again and waits for the next fb edge: from then on
each reference edge is compared with the fb edge one period later, a phase error of (10 ns - e)
late for an fb edge e early. Where the reference edge falls inside the reset (fb about 0.34 ns
early) it is swallowed and the pairing rights itself after the first decision; where fb comes
after the reference edge, the stale edge stands in for that cycle's own and the reading is
right by chance.

What it does to the loop: the logic's decoder takes the BB-PFD's sign wherever the TDC's count
is 0 or 7 (the logic design notes, "Phase-error decoder: the fold rule"), as it is for an fb edge nanoseconds early, so
after a wake at tt or fast (the restart's first fb edge 1.9 / 3.3 ns early with the release at
the rising edge) the loop is told "speed up" for an fb edge that is already early: it would pull
the phase the long way round, nearly a whole reference period, and the restart's phase offset
that the sequencer learns after calibration is learned on the same pairing. The model's
detectors decided on the phase difference folded to half a period (model/loop_body.cir, until
the fix below), so the model's relock and cold-start figures did not contain this; the closed loop on transistors starts
from preset codes with the dividers running, so it does not meet it either. The TDC's first
decisions after a wake were not simulated.

**Fix (made).** The detector's delayed reset takes an enable, so that it holds both flops
clear while the dividers are stopped: circuits/bbpfd.spice has ports `vdd vss ref fb en up dn`
(en: the logic's en_div through its output inverter, high = run) and in place of the reset
NOR2 the kit cell `xrn both bu bd en vdd vss sg13g2_o21ai_1` (both = not((bu or bd) and en)):
with en high it is the NOR of bu and bd through the same two series PMOS; with en low, both is
high and the delay cell holds rst high, so ar stays low and b high in both flops, driven. 54
transistors. circuits/pll.spice takes en from en_div_a, as the dividers and the counter do;
benches/standby.sp the same; the bbpfd bench and the loop bench's TDC deck, where fb never
stops, tie en to vdd.
With the release at a rising reference edge the reference flop arms when ref falls, 5 ns later,
and the first fb edge (6.7 to 9.7 ns after the release) meets the next reference edge as it
should; with the release at a falling edge the reference flop arms at once and the first fb edge
(twake - 5 ns late) is compared with the reference edge before it.

The change moves the detector's own figures a little (the bbpfd bench, schematic, 2026-12-21;
before / after at tt, slow, fast): the dn-to-up turn +1.77 / +2.22, +2.70 / +3.05, +1.42 /
+1.80 ps; settled after the later edge 0.493 / 0.533, 0.70 / 0.744, 0.35 / 0.366 ns; later edge
to reset 320 / 361, 452 / 506, 234 / 264 ps; reset width 325 / 350, 456 / 494, 233 / 252 ps
(the reset gate's third series device and its 0.15 um channels). Every cycle clean, both
frequency-error cases right in 100 % of the cycles at every corner.

The check stays in the sign-off: the row bbpfd_wake (benches/bbpfd_restart.sp, a minute or two
a corner: the stale state shows within a reference period of fb stopping, so fb stops for 26 ns)
counts the wrong decisions among the first 8 after a restart for first fb edges 4.2, 3.3, 1.9,
0.34 and 0.04 ns early (released at the rising edge) and 0.3, 1.7 and 2.5 ns late (released at the
falling edge): 0 at tt, slow and fast (`signoff sim signoff/jetrelock.toml bbpfd_wake`,
2026-12-21, schematic). The planted fault tests/faults/bbpfd_clear_open.patch (the reset gate's
third input on vdd) fails it: wrong_first 8 at tt (8 of 8 wrong at 4.2, 3.3 and 1.9 ns early,
1 at 0.34 and 0.04 ns early, none late; the patched circuit in a scratch copy, `signoff sim`,
2026-12-21).

The model's detector is now the circuit's as well (model/loop_body.cir: two flops on the
edges, their delayed reset with the measured delay and width, the clear on en_div), so that a
stale state would show in the model's cold start and relock; with the clear left out
(`bb_clear=0`) the model's cold start at tt took 11.15 us against 6.59 us with it (the
design-failure note "model: the first feedback edge after a restart came on the next reference
edge", which also had to be mended for it to show). With the clear in, the model bench on the
stateful detector (`signoff sim signoff/jetrelock.toml model`, tt / slow / fast, 2026-12-21):
cold start 6.642 / 5.802 / 8.382 us, relock 0.153 / 0.343 / 0.173 us, bandwidth 2.748 / 2.959 /
3.473 MHz, peaking 0.600 / 0.288 / 0.430 dB, jitter estimate 9.31 / 9.37 / 9.98 ps, spur
-33.12 / -39.39 / -39.78 dBc; every binding row met. What moved against the README's table came
from the restart's delay twake that the blocks stage measured anew (0.26 ps at tt, 0.98 ns
earlier at fast, where the reset gate's input now loads en_div), not from the detector: the
stateful detector on the earlier block figures gave the earlier figures exactly (the
design-failure note "model: relock, cold start and the spur moved with the restart delay, not
with the detector"). With that fast twake (5.67 ns) the first fb edge after a release at the
rising edge comes 4.18 ns early, and the row's bench has a detector at 4.2 ns early for it.

**Run.** `make bbpfd-wake` on 2026-12-20 (three runs, one thread, 1287 s in all), the detector
without the clear. Before the change was made it was simulated in a scratch copy (benches/
bbpfd_wake.sp with the detector's subcircuit changed as above and en from a kit buffer on each
detector, falling at 30 ns and rising at 2001 ns or 2006 ns), run by `signoff sim` at tt, slow
and fast (about 7 minutes each, one thread): every first decision after the wake right and none
of the first 8 wrong, the three cycles before standby right, the armed edge nodes at or above
1.193 / 1.135 / 1.253 V (vdd 1.20 / 1.14 / 1.26 V). With the change made (2026-12-21,
schematic): the bbpfd bench at tt, slow and fast (`signoff sim` of benches/bbpfd.sp with
`measure.tdc --bbpfd`), the same bench on the detector before the change at tt, the row
bbpfd_wake at the three corners, and `make bbpfd-wake` (docs/states.md, "BB-PFD after standby").
