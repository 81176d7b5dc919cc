* bbpfd: bang-bang phase-frequency detector beside the TDC (IHP SG13G2, vdd 1.2 V)
*
* Ports: vdd vss ref fb en up dn. The block plan's ports with en added: the logic's en_div
* (through its output inverter, as the dividers and the counter take it), high = run. While
* the dividers are stopped en holds both flops clear, so the first comparison after every
* restart of the dividers (calibration, the learning restart, each wake) pairs the first fb
* edge with the reference edge next to it; without it the reference flop stayed set through
* the stop and every decision after an early restart read up (design-failure note "bbpfd: after
* standby, a stale reference edge pairs every later comparison one period off").
*
* Topology
*   PFD: two true-single-phase-clock flops with D tied high, one on ref (node names ending in u) and
*   one on fb (ending in d), each of six kit transistors in two stages:
*     arm node ar: a PMOS on the clock in series with a PMOS on rst pulls ar high while the clock
*                  is low and no reset is on; an NMOS on rst pulls ar low (ar = 1: armed);
*     edge node b: an NMOS on the clock over an NMOS on ar pulls b low on the clock's rising edge
*                  when armed; a PMOS on ar pulls b high while disarmed. b low = "this edge came".
*   After a reset during the clock's high half, ar stays low (its pull-up waits for the clock to
*   fall), so a clock still high can't set the flop again: each flop changes only on a rising
*   edge, and its state is clean after every reset. While ref (fb) is slow to come, the flop's
*   b node simply stays low over the cycles, so a frequency error gives the right sign.
*   Delayed reset: a kit o21ai_1, both = not((bu or bd) and en), through a kit delay cell
*   (sg13g2_dlygate4sd2_1) drives rst. With en high it is the NOR of bu and bd (both edges in),
*   through the same two series PMOS as a NOR2; with en low both is high and rst stays high, so
*   ar is held low and b high in both flops (driven, not floating) and the outputs keep the
*   last decision; when en rises, rst falls one delay later and each flop arms once its clock
*   is low. The delay gives the arbiter time to resolve and the catch latch time to take its
*   decision before the reset clears the flops, and makes the reset long enough to discharge
*   both arm nodes fully, as a PFD of flops needs.
*   Arbiter: two cross-coupled kit NAND2 on upp = not bu and dnp = not bd (kit inverters): a
*   mutual-exclusion latch; xa low = the ref edge came first, ya low = the fb edge came first;
*   a tie resolves by regeneration, so there is no dead zone.
*   Catch: s = NOR(xa, bd) (ref first and the fb edge in), r = NOR(ya, bu) (fb first and the
*   ref edge in) set or clear a cross-coupled kit NOR2 latch: up = NOR(r, dn), dn = NOR(s, up).
*   The latch changes only after the later edge and holds its state, static, until the next
*   comparison's later edge: up and dn are always complementary levels. Q = up (reference edge
*   first: feedback late), dn (feedback edge first).
*
* Sizing reasons: the flops' clocked devices are 0.42 um PMOS and 0.74 um NMOS, so ref and fb
* each see 1.16 um of gate, less than the 1.86 um of a kit flop's clock pin. The ar nodes have
* half a period to charge and a reset of a quarter nanosecond or more to discharge: 0.42 um
* devices. The b pull-downs (0.74 um in series) set how fast the decision starts; the b pull-up
* (0.84 um) ends the reset. The NMOS on the clock sits at b, so ar never shares charge with b
* when the clock is low. Both halves, the arbiter NANDs and the catch NORs are the same devices
* wired symmetrically, so the decision's offset is that of the reset gate's A1 and A2 pins and
* of mismatch. The delay cell sd2 (longer than sd1) was chosen on the bbpfd bench (see the
* design-failure note "bbpfd: decisions lost near zero offset").
*
* Dynamic nodes: ar floats (high when armed, or low after a reset) while its clock is high, and
* b floats while its clock is low (high when armed, low when set): at most one half period
* (about 6 ns with fb's 40% duty) while both clocks run. While the dividers are stopped en holds
* rst high, so ar is driven low and b high in both flops: nothing floats in standby (before the
* clear, the stopped fb flop's b floated high for the whole standby). Measured on the wake
* bench with the clear (benches/bbpfd_wake.sp, make bbpfd-wake, 2026-12-21): an armed b at least
* 1.193 / 1.135 / 1.253 V as its clock starts to rise at tt / slow / fast (vdd 1.20 / 1.14 /
* 1.26 V), the fb flop's b in standby within 0.3 mV of vdd. ar at most 24 mV while floating low
* (the fine-sweep detector alone in a scratch deck, slow corner, before the clear).
*
* Junction areas: as=ad=W x 0.34 um, ps=pd=2(W+0.34 um) (kit cells carry their own).
* Estimated wire loads (estimates, not design elements): 1 fF on each internal net.
*
* Device count: 2 x 6 (flops) + 2 x 2 (inverters) + 6 (reset o21ai) + 8 (delay cell)
* + 2 x 4 (arbiter NAND2) + 4 x 4 (catch NOR2) = 54 transistors (52 with the NOR2 reset before
* the clear; the kit-flop version of this block had 124).
*
* Figures (schematic; the bbpfd bench benches/bbpfd.sp, run by `signoff sim` at tt / slow /
* fast, 2026-12-21, with the clear; en tied to vdd):
*   fb 2% slow: up in 100 / 100 / 100 % of the sampled cycles; fb 2% fast: dn in 100 / 100 / 100 %.
*   Fine sweep (0.4 ps a cycle, dn to up): turns at +2.22 / +3.05 / +1.80 ps, every cycle clean
*   (exactly one of up, dn), outputs settled 0.533 / 0.744 / 0.366 ns after the later edge and
*   held to the next ref rising edge. Later edge to reset 361 / 506 / 264 ps, reset width
*   350 / 494 / 252 ps (means over the sweep's cycles, at vdd/2). The same sweep run the other
*   way (a scratch copy, up to dn) turns at +1.42 / +1.80 / +0.99 ps: cycles within about
*   0.8 / 1.25 / 0.8 ps of the balance point keep the previous decision (the arbiter has not
*   resolved before the reset clears it); near the balance point an output can make a short
*   runt before it settles, all before the sample.
*   The NOR2 reset before the clear, the same decks and measurement at tt (2026-12-21): turn at
*   +1.77 ps (+0.20 ps the other way), settled 0.493 ns, reset 320 ps after the later edge for
*   325 ps, the figures this header gave before the clear (which also gave +2.70 / +1.42 ps,
*   0.70 / 0.35 ns, reset 452 / 234 ps after the later edge for 456 / 233 ps at slow / fast).
*   The reset gate's third series device and its 0.15 um channels delay the reset by 30 to
*   54 ps more, widen it by 19 to 38 ps and move the turn by +0.35 to +0.45 ps.
*   Alternating-offset scratch deck (each cycle +X then -X, X = 10, 50, 150 ps): the right sign
*   in every cycle at all three corners (the NOR2 reset, 2026-12-20; not run with the clear).
*   After a restart of the dividers (the sign-off bench bbpfd_wake, benches/bbpfd_restart.sp,
*   2026-12-21): the first 8 decisions right at tt, slow and fast for first fb edges 4.2, 3.3,
*   1.9, 0.34 and 0.04 ns early (released at the rising reference edge) and 0.3, 1.7 and 2.5 ns late
*   (released at the falling edge); before the clear, all 8 wrong at 3.3 and 1.9 ns early
*   after 2 us of standby at every corner (make bbpfd-wake, 2026-12-20).
*   Bench cost: about 2 min of ngspice on one core (three detectors, 320 ns).
*   The kit-flop version on the same bench at tt: turn at +3.02 ps, settled 0.72 ns, 5.5 min.

.subckt bbpfd vdd vss ref fb en up dn
* ref flop: arm node aru, edge node bu
XMU1 spu ref vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMU2 aru rst spu vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMU3 aru rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMU4 bu aru vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XMU5 bu ref snu vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMU6 snu aru vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* fb flop: arm node ard, edge node bd
XMD1 spd fb vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMD2 ard rst spd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMD3 ard rst vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
XMD4 bd ard vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
XMD5 bd fb snd vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMD6 snd ard vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
* flop outputs, delayed reset
xiu upp bu vdd vss sg13g2_inv_1
xid dnp bd vdd vss sg13g2_inv_1
xrn both bu bd en vdd vss sg13g2_o21ai_1
xdl rst both vdd vss sg13g2_dlygate4sd2_1
* arbiter
xa1 xa upp ya vdd vss sg13g2_nand2_1
xa2 ya dnp xa vdd vss sg13g2_nand2_1
* catch latch
xs s xa bd vdd vss sg13g2_nor2_1
xr r ya bu vdd vss sg13g2_nor2_1
xq1 up r dn vdd vss sg13g2_nor2_1
xq2 dn s up vdd vss sg13g2_nor2_1
Cwaru aru vss 1f
Cward ard vss 1f
Cwbu bu vss 1f
Cwbd bd vss 1f
Cwup upp vss 1f
Cwdp dnp vss 1f
Cwbo both vss 1f
Cwr rst vss 1f
Cwxa xa vss 1f
Cwya ya vss 1f
Cws s vss 1f
Cwrr r vss 1f
.ends bbpfd
