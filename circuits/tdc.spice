* tdc: 7-cell Vernier delay-line TDC with matched sampling flops (IHP SG13G2, vdd 1.2 V)
*
* Ports: vdd vss ref fb q0 q1 q2 q3 q4 q5 q6 (as planned in the block plan; unchanged)
*
* Topology
*   ref -> 2 kit buffers (input stage) -> slow line of 7 cells (+1 dummy) -> taps r0 .. r6
*   fb  -> 2 kit buffers (input stage) -> rppd entry delay (w 0.5 um, l 11 um)
*          -> fast line of 7 cells (+1 dummy) -> taps f0 .. f6
*   Cell i's flop samples the slow-line tap r_i (data) on the rising edge of the fast-line tap
*   f_i (clock): q_i = 1 when the reference edge is ahead at tap i, i.e. when
*   t(fb) - t(ref) > offset + i * step. The count of ones therefore rises with t(fb) - t(ref);
*   q0 .. q6 is a thermometer filling from q0.
*   Slow cell (tdc_slow): kit sg13g2_buf_1 followed by an rppd resistor (w 0.5 um, l 6 um,
*   about 3.3 kOhm) into the tap. Fast cell: a bare kit sg13g2_buf_1.
*   Each flop (tdc_ff) is a true-single-phase-clock flop of kit transistors (9 devices), a static
*   output inverter and a weak keeper inverter (4 devices) that holds the output while the
*   clock is low and regenerates an output left between the rails by a near-tie.
*   Every flop re-samples on each fb edge, so no reset is needed: the code of one comparison is
*   held until the next feedback edge, i.e. over the logic's sample on the ref falling edge.
*
* Sizing reasons
*   - Step: the step is the difference of the two cell delays. The rppd resistor adds an RC delay
*     (R times the next cell's and the flop's data input) that moves only with the resistor
*     corner (about 10% either way); the flop's clock input loads the fast taps more than its
*     data input loads the slow taps (2.4 um against 1.5 um of gate), a term that moves with the
*     transistor corner against the RC term. The resistor length (6 um) and the flop's clock
*     devices (0.42/0.5 um) set the two terms so that the step is about flat over the corners:
*     the tap-delay difference (taps 6 and 0, over six) measured 16.6 / 17.1 / 16.3 ps at
*     tt / slow / fast (tap-delay bench, schematic, with the wire estimates); 7 um gave 20.5 ps
*     at tt and 5.5 um 14.0 ps.
*   - Centre: without an entry delay the 3 -> 4 transition would sit about 4 steps plus the flop's
*     own data-to-clock offset (data may come about 15 ps after the clock) above zero. The
*     rppd entry delay on fb (an RC delay into the first fast cell, moving little with the
*     transistor corner) takes that back to near zero; the input stages are two equal kit
*     buffers on each side. The tap-0 delay difference measured -29.9 / -35.7 / -24.5 ps at
*     tt / slow / fast (a kit buffer as entry delay gave -54 / -79 / -36 ps and a centre of -23 ps
*     at tt and about -49 ps at slow).
*   - Matching: every slow tap carries one slow cell's input, one flop data input and the same
*     wire estimate; every fast tap one fast cell's input, one flop clock input and the same
*     wire; the dummy cells at the ends of both lines keep the last taps equally loaded.
*   - Flop: kit flops (sg13g2_dfrbpq_1, 32 devices) would take 224 devices for seven; this flop
*     takes 13 and keeps the detector within its budget. The keeper is 0.3/0.2 um so that the
*     clocked stage overrides it.
*   - Junction areas: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um), as in the kit's cells.
*
* Estimated wire loads (estimates, not design elements): Cwr*/Cwf* 0.5 fF on each tap and each
* resistor's driver node, 1 fF on the input-stage nets, 0.2 fF on each flop's inner nets.
*
* Device count: 80 transistors in 20 kit buffers, 91 in 7 flops (171 transistors), 9 rppd,
* and 48 wire estimates.
*
* Figures (schematic; tdc bench, 125 cycles, offset -124 to +124 ps in 2 ps steps):
*   tt:   step 15.37 ps, monotonic 1, centre -0.97 ps, steps 13.8 to 17.9 ps,
*         latest settling 1.06 ns after the later edge, held until the next ref edge
*   slow: step 15.08 ps, monotonic 1, centre -11.0 ps, steps 12.4 to 18.1 ps,
*         latest settling 4.18 ns (one near-tie cycle; others 0.8 to 1.9 ns), held
*   fast: step 16.05 ps, monotonic 1, centre +7.0 ps, steps 14.0 to 19.9 ps,
*         latest settling 1.14 ns, held
*   mismatch (tt, 2 fixed-seed samples): step 14.75 and 16.74 ps, monotonic 1 in both,
*         centre +10.7 and -1.3 ps, narrowest step 8.0 ps, widest 22.2 ps, settling 1.6 ns;
*         the 10-sample run of the specification's rows and slow / fast mismatch not run yet

.subckt tdc_ff vdd vss d clk q
* stage 1: transparent while clk is low (x = not d); while clk is high x can only fall
xp1 n1 d vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 x clk n1 vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stage 2: precharged while clk is low, evaluates y = not x on the rising edge
xp3 y clk vdd vdd sg13_lv_pmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
xn2 y x n2 vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn3 n2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stage 3: qb = not y while clk is high, off while clk is low
xp4 qb y vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn4 qb clk n3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn5 n3 y vss vss sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* output inverter and weak keeper
xp6 q qb vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xn6 q qb vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xp7 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn7 qb q vss vss sg13_lv_nmos w=0.3u l=0.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwx x vss 0.2f
Cwy y vss 0.2f
Cwq qb vss 0.2f
.ends tdc_ff

.subckt tdc_slow x a vdd vss
xb xi a vdd vss sg13g2_buf_1
xr xi x vss rppd w=0.5u l=6u
Cwi xi vss 0.5f
.ends tdc_slow

.subckt tdc vdd vss ref fb q0 q1 q2 q3 q4 q5 q6
* input stages, equal on ref and fb; the rppd entry delay on fb sets the centre
xir rl ref vdd vss sg13g2_buf_1
xlr rin rl vdd vss sg13g2_buf_1
xif fl fb vdd vss sg13g2_buf_1
xlf fl2 fl vdd vss sg13g2_buf_1
xrf fl2 fin vss rppd w=0.5u l=11u
Cwrl rl vss 1f
Cwrin rin vss 1f
Cwfl fl vss 1f
Cwfl2 fl2 vss 1f
Cwfin fin vss 1f
* slow line (reference)
xs0 r0 rin vdd vss tdc_slow
xs1 r1 r0 vdd vss tdc_slow
xs2 r2 r1 vdd vss tdc_slow
xs3 r3 r2 vdd vss tdc_slow
xs4 r4 r3 vdd vss tdc_slow
xs5 r5 r4 vdd vss tdc_slow
xs6 r6 r5 vdd vss tdc_slow
xsd rd r6 vdd vss tdc_slow
* fast line (feedback)
xf0 f0 fin vdd vss sg13g2_buf_1
xf1 f1 f0 vdd vss sg13g2_buf_1
xf2 f2 f1 vdd vss sg13g2_buf_1
xf3 f3 f2 vdd vss sg13g2_buf_1
xf4 f4 f3 vdd vss sg13g2_buf_1
xf5 f5 f4 vdd vss sg13g2_buf_1
xf6 f6 f5 vdd vss sg13g2_buf_1
xfd fd f6 vdd vss sg13g2_buf_1
* sampling flops: data from the slow tap, clock from the fast tap
xq0 vdd vss r0 f0 q0 tdc_ff
xq1 vdd vss r1 f1 q1 tdc_ff
xq2 vdd vss r2 f2 q2 tdc_ff
xq3 vdd vss r3 f3 q3 tdc_ff
xq4 vdd vss r4 f4 q4 tdc_ff
xq5 vdd vss r5 f5 q5 tdc_ff
xq6 vdd vss r6 f6 q6 tdc_ff
Cwr0 r0 vss 0.5f
Cwr1 r1 vss 0.5f
Cwr2 r2 vss 0.5f
Cwr3 r3 vss 0.5f
Cwr4 r4 vss 0.5f
Cwr5 r5 vss 0.5f
Cwr6 r6 vss 0.5f
Cwf0 f0 vss 0.5f
Cwf1 f1 vss 0.5f
Cwf2 f2 vss 0.5f
Cwf3 f3 vss 0.5f
Cwf4 f4 vss 0.5f
Cwf5 f5 vss 0.5f
Cwf6 f6 vss 0.5f
.ends tdc
