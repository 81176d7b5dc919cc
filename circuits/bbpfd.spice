* bbpfd: bang-bang phase-frequency detector beside the TDC (IHP SG13G2, vdd 1.2 V)
*
* Ports: vdd vss ref fb up dn (as planned in the block plan; unchanged)
*
* Topology
*   PFD: two kit flops (sg13g2_dfrbpq_1, D tied to vdd) clocked by ref and fb give upp and dnp;
*   a kit NAND2 of upp and dnp, delayed by a kit delay cell (sg13g2_dlygate4sd1_1), resets both.
*   The reset delay (about 0.2 ns at tt) lets both flops reach full level before the reset, as
*   a kit-flop PFD needs, and gives the arbiter below time to resolve.
*   Arbiter: two cross-coupled kit NAND2 on upp and dnp (a mutual-exclusion latch): whichever of
*   upp, dnp rises first pulls its side low; a tie resolves by regeneration, so there is no dead
*   zone. Both sides are buffered by equal kit inverters so that they carry equal loads.
*   Hold: a kit flop (sg13g2_dfrbp_1) takes the arbiter's decision on the rising edge of the
*   inverted reset, i.e. when the reset starts, before the reset clears the PFD flops and with
*   them the arbiter. Q is `up` (reference edge first: feedback late), Q_N is `dn` (feedback edge
*   first). The decision is held as levels until the next comparison, which is after the next
*   rising edges; the logic samples it on the ref falling edge.
*   For a frequency error the PFD's state carries over cycles: when fb is slow the ref edge
*   always sets upp first, when fb is fast the fb edge sets dnp first, so the sign is right.
*
* Sizing reasons: kit cells throughout; the two PFD flops, the two arbiter NANDs and their two
* inverters are the same cells wired symmetrically, so the decision's offset is that of the
* cells' wiring (the reset NAND's A and B pins) and of mismatch.
*
* Estimated wire loads (estimates, not design elements): 1 fF on each internal net.
*
* Device count: 2 x 32 (PFD flops) + 34 (hold flop) + 3 x 4 (NAND2) + 8 (delay cell)
* + 3 x 2 (inverters) = 124 transistors, all inside kit cells.
*
* Figures (schematic; bbpfd bench, tt): with fb 2% slow the decision is up in 100% of the
* sampled cycles, with fb 2% fast dn in 100%; the fine sweep (0.4 ps a cycle) turns from dn to
* up at +3.0 ps with every cycle clean (exactly one of up, dn), outputs settled 0.72 ns after the
* later edge and held to the next ref edge. Beside the TDC on the same inputs (an earlier tdc
* bench with both blocks, 2 ps steps, tt) the turn was at +2.9 ps. Not run at slow and fast.

.subckt bbpfd vdd vss ref fb up dn
xfu upp ref vdd rb vdd vss sg13g2_dfrbpq_1
xfd dnp fb vdd rb vdd vss sg13g2_dfrbpq_1
xna bothn upp dnp vdd vss sg13g2_nand2_1
xdl rb bothn vdd vss sg13g2_dlygate4sd1_1
xa1 xa upp ya vdd vss sg13g2_nand2_1
xa2 ya dnp xa vdd vss sg13g2_nand2_1
xi1 xab xa vdd vss sg13g2_inv_1
xi2 yab ya vdd vss sg13g2_inv_1
xi3 cap rb vdd vss sg13g2_inv_1
xc up dn cap xab vdd vdd vss sg13g2_dfrbp_1
Cwu upp vss 1f
Cwd dnp vss 1f
Cwb bothn vss 1f
Cwr rb vss 1f
Cwxa xa vss 1f
Cwya ya vss 1f
Cwxb xab vss 1f
Cwyb yab vss 1f
Cwc cap vss 1f
.ends bbpfd
