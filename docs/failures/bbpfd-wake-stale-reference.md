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
detectors decide on the phase difference folded to half a period (model/loop_body.cir), so the
model's relock and cold-start figures do not contain this; the closed loop on transistors starts
from preset codes with the dividers running, so it does not meet it either. The TDC's first
decisions after a wake were not simulated.

**Fix proposed (not made).** Give the detector's delayed reset an enable, so that it holds both
flops clear while the dividers are stopped:
- circuits/bbpfd.spice: ports `vdd vss ref fb en up dn` (en: the logic's en_div through its kit
  buffer, high = run), and in place of `xrn both bu bd vdd vss sg13g2_nor2_1` the kit cell
  `xrn both bu bd en vdd vss sg13g2_o21ai_1` (both = not((bu or bd) and en)): with en high it is
  the NOR of bu and bd through the same two series PMOS; with en low, both is high and the
  delay cell holds rst high, so ar stays low and b high in both flops. 54 transistors.
- circuits/pll.spice: `Xbb vdd vss ref fb en_div_a up dn bbpfd`.
- every deck that instantiates bbpfd gets the port (benches/bbpfd.sp and so the model bench's
  blocks stage through benches/blocks.tcl, benches/bbpfd_wake.sp, benches/standby.sp; the loop
  bench through circuits/pll.spice): en tied to vdd where fb never stops.
- then the bbpfd bench again (decision offset, settling, reset width: the reset's pull-down now
  has a third series device) and `make bbpfd-wake` with en falling with fb and rising with the
  dividers' release.
With the release at a rising reference edge the reference flop arms when ref falls, 5 ns later,
and the first fb edge (6.7 to 9.7 ns after the release) meets the next reference edge as it
should; with the release at a falling edge the reference flop arms at once and the first fb edge
(twake - 5 ns late) is compared with the reference edge before it.

**Run.** `make bbpfd-wake` on 2026-12-20 (three runs, one thread, 1287 s in all). The proposed
change was simulated in a scratch copy only (not in the project): benches/bbpfd_wake.sp with
the detector's subcircuit changed as above and en from a kit buffer on each detector, falling at
30 ns and rising at 2001 ns (a release at the rising reference edge, for the early restarts) or
2006 ns (at the falling edge, for the late ones), run by `signoff sim` at tt, slow and fast
(about 7 minutes each, one thread): in every detector at every corner the first decision after
the wake was right and none of the first 8 was wrong, the three cycles before standby were
right, and the armed edge nodes stayed at or above 1.193 / 1.135 / 1.253 V (vdd 1.20 / 1.14 /
1.26 V). The bbpfd bench's figures with the change were not run.
