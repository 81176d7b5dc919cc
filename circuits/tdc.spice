* tdc: 7-cell Vernier delay-line TDC with matched sense-amplifier flops (IHP SG13G2, vdd 1.2 V)
*
* Ports: vdd vss ref fb q0 q1 q2 q3 q4 q5 q6 (as planned in the block plan; unchanged)
*
* Topology
*   ref -> 2 kit buffers (input stage) -> slow line of 7 cells (+1 dummy) -> taps r0 .. r6
*   fb  -> 2 kit buffers (input stage) -> rppd entry delay (w 0.5 um, l 26 um)
*          -> fast line of 7 cells (+1 dummy) -> taps f0 .. f6
*   Cell i's flop samples the slow-line tap r_i (data) on the rising edge of the fast-line tap
*   f_i (clock): q_i = 1 when the reference edge is ahead at tap i, i.e. when
*   t(fb) - t(ref) > offset + i * step. The count of ones therefore rises with t(fb) - t(ref);
*   q0 .. q6 is a thermometer filling from q0.
*   Slow cell (tdc_slow): kit sg13g2_buf_1 followed by an rppd resistor (w 0.5 um, l 6.5 um,
*   about 3.6 kOhm) into the tap. Fast cell: a bare kit sg13g2_buf_1.
*   Each flop (tdc_ff) is a sense-amplifier flip-flop:
*     - a kit sg13g2_buf_1 from the slow tap to the latch's data input;
*     - a StrongARM latch (11 kit transistors): clocked tail xn0, input pair xn1 (data) / xn2
*       (reference vr), cross-coupled inverters xn3/xp3, xn4/xp4, and four precharge devices
*       xp1, xp2, xp5, xp6 that pull both outputs oa, ob and both inner nodes da, db to vdd
*       while the clock is low, so nothing of the previous decision survives into the next;
*       it evaluates on the fast tap's rising edge: oa falls when the data is above vr, ob when
*       it is below;
*     - an SR latch of two kit sg13g2_nand2_1 (q = nand(qb, oa), qb = nand(q, ob)) that holds
*       the decision while the StrongARM precharges (both inputs high), from the clock edge
*       until the next fast-tap rising edge; the logic samples q on the ref falling edge.
*       oa and ob go to the NAND's B pin (the lower device of its series pair, source on vss).
*   Shared reference: vr = 2/3 vdd from an rppd divider (0.5 x 12 um over 0.5 x 24 um, about
*   60 uA) held against the latches' kickback by a 10 x 10 um cap_cmim.
*   Every flop re-evaluates on each fb edge from a precharged state, so no reset is needed and
*   the code of one comparison depends on that comparison alone.
*
* Sizing reasons
*   - Memory: the earlier flop (true-single-phase clock with a weak keeper on its output) left
*     its output stage near mid-rail on a near-tie and the keeper, holding the previous code,
*     decided: the code depended on the previous cycle's code by up to two steps. The StrongARM
*     starts every decision from the same precharged state and regenerates to the rails with the
*     tail on; the SR latch only ever sees one of its inputs fall.
*   - Reference at 2/3 vdd, not vdd/2: the input pair needs overdrive to decide within the
*     step. With vr = vdd/2 the latch took about 200 ps to decide, the rising data overtook it
*     and the centre sat near -200 ps at tt; at 2/3 vdd it decides within a few tens of ps.
*   - Data buffer: the input device's gate capacitance depends on the latch's state (channel
*     formed once the tail is on), so a latch on the tap itself slowed the slow line by about
*     10 ps a cell wherever the clock had come first: steps fell from 20 to 8 ps along the line.
*     A buffer gives the tap one fixed gate (1.39 um). A buffer, not an inverter: with an
*     inverter the data device turns off as the data edge passes, cutting the regeneration path
*     of its side, and a near-tie hung at mid-rail for over a nanosecond; with a buffer the data
*     device only turns on during the evaluation.
*   - Step: the step is the difference of the two cell delays: the rppd RC delay into the next
*     cell's and the flop buffer's inputs against the fast tap's heavier load (next buffer plus
*     the latch's clock pins: tail 1.0 um and four 0.3 um precharge gates). 3 um gave 7.4 / 8.0 /
*     7.3 ps at tt / slow / fast, 5 um 14.7 ps, 5.5 um 16.7 ps and 6 um 18.7 ps at tt (hand
*     sweeps and signoff runs, schematic), 6.25 / 6.5 / 6.75 um 19.0 / 20.0 / 21.1 ps (hand
*     runs of the reduced sweep at tt, 6 ps grid). 6.5 um: the step is set near 20 ps, not at
*     the 10 to 25 ps row's middle, because under mismatch each transition moves by about
*     5 ps rms on its own (4.6 to 6.8 ps measured: Matching, below), and a step that falls
*     below the 4 ps grid (two transitions in one grid step) or below zero (a bubble) must stay
*     rare; slow runs about 10 % above tt
*     (22.0 ps), which keeps 3 ps below the row's top.
*   - Centre: the rppd entry delay on fb takes the transitions down by about 3.3 ps per um
*     (22 um: +14 ps, 28 um: -6 ps at tt with 6 um slow cells; 29 um: -9 ps with 6.5 um cells);
*     26 um with 6.5 um cells puts the 3 -> 4 transition at +1.9 ps at tt, -2.0 ps at slow and
*     +6.1 ps at fast.
*   - NAND pins: on the A pin (the upper series device) the latch output's load depended on the
*     held code (the upper device's source node floats or sits on vss as the other input is low
*     or high), so the side that had lost last time was more heavily loaded and lost again:
*     on the up and down sweep every transition sat 8 ps apart at tt and 8 to 12 ps at slow. On
*     the B pin (source on vss, same gate charge whatever the held code) the two sweeps agree
*     within the 4 ps grid.
*   - Latch: input pair 2.0 um and cross-coupled pairs 1.0 um, against the offset: with 1.0 /
*     0.5 um the per-cell sampling offset (Vt mismatch of the input pair over the data edge's
*     slope, and of the cross-coupled pairs during regeneration) moved each transition by
*     about 5 ps rms; twice the width narrows the Vt spread by about 1.4. These gates are not
*     on the taps: the tail (1.0 um) and the four precharge devices (0.3 um) are the clock
*     pins and keep their size, so the fast taps' load, and the step (20.04 against 20.06 ps
*     at 6.5 um, reduced sweep at tt), did not move. Four times the width compressed the step
*     to 11 to 12 ps (heavier kickback on the shared reference and slower data edges) and was
*     not taken. Every output settles within 1.6 ns at the slow corner.
*   - Matching: every slow tap carries one slow cell's input, one flop buffer input and the same
*     wire estimate; every fast tap one fast cell's input, one flop clock input and the same
*     wire; the dummy cells at the ends of both lines keep the last taps equally loaded; all
*     seven flops share one reference.
*   - Junction areas: as = ad = W x 0.34 um, ps = pd = 2 (W + 0.34 um), as in the kit's cells.
*
* Estimated wire loads (estimates, not design elements): Cwr*/Cwf* 0.5 fF on each tap and each
* resistor's driver node, 1 fF on the input-stage nets, 0.2 fF on each flop's inner nets.
*
* Device count: 80 transistors in 20 kit buffers, 161 in 7 flops (23 each: a kit buffer, 11 in
* the StrongARM latch, two kit NAND2), 241 transistors; 11 rppd, 1 cap_cmim, 62 wire estimates.
*
* On 2026-12-20 the tdc bench swept 113 cycles (-104 to +116 ps and back, 4 ps grid, KLU,
*   trtol 7) in 6 to 9 minutes a run: step 20.15 / 22.88 / 18.18 ps at tt / slow / fast, 18.24 to
*   22.23 ps and monotonic in the ten samples (the CI script's run of debd25f); since the evening
*   of that day it sweeps 91 (a 4 ps grid from -76 to +84 ps, 12 ps steps beyond to -100 and
*   +108 ps), with the same figures at every corner and sample compared (the studies of the
*   decks: the design-failure note on the tdc bench's run time). The figures below are the
*   former deck's.
* Figures (schematic; tdc bench, 125 cycles, offset swept up -120 to +124 ps and down to -120 ps
* in 4 ps steps; step, centre and steps from the up sweep, monotonic from both):
*   tt:   step 20.11 ps, monotonic 1, centre +1.94 ps, steps 20.0 to 20.3 ps, hyst_ps 0
*         (midpoints 0.35 ps apart), valid_ns 1.09, held 1
*   slow: step 22.05 ps, monotonic 1, centre -1.95 ps, steps 19.9 to 24.5 ps, hyst_ps 0
*         (midpoints 4.2 ps: one transition on a grid point), valid_ns 1.56, held 1
*   fast: step 18.05 ps, monotonic 1, centre +6.07 ps, steps 15.7 to 20.3 ps, hyst_ps 0
*         (midpoints 0.10 ps), valid_ns 0.78, held 1
*         (`signoff sim signoff/jetrelock.toml tdc --corner tt,slow,fast --samples 0`, run
*         build/tdcmm/c1_corners; the nominal tt of the mismatch run below agrees to the digit)
*   mismatch (tt, 10 fixed-seed samples, `signoff sim signoff/jetrelock.toml tdc --corner tt
*         --samples 10`, run build/tdcmm/c1_mm): monotonic in all 10 (both sweeps); mean step
*         20.03 / 20.02 / 18.74 / 19.41 / 20.75 / 19.38 / 18.05 / 22.11 / 20.09 / 22.09 ps in
*         samples 1 .. 10 (18.05 to 22.11); narrowest single step 4.05 / 11.94 / 8.06 / 4.19 /
*         15.74 / 7.86 / 7.93 / 8.33 / 4.13 / 11.97 ps, widest 24.2 to 44.2 ps; centre -10.6 to
*         +24.3 ps; valid_ns 1.07 to 1.21; hyst_ps at most 0.08. The margin is thin: in samples
*         1, 4 and 9 two transitions sit one 4 ps grid step apart (t5 / t6 in 1, t2 / t3 in 4,
*         t4 / t5 in 9); each transition's position still spreads by 7 to 12 ps rms across the
*         samples (t3: 12 ps) against the mean step's 1.3 ps.
*   reduced sweep of the closed-loop bench (-132 ps at the sources, +6 ps a cycle, 45 cycles,
*         hand decks in build/tdcmm, 6 ps grid): tt step 20.07 ps, centre +3.0 ps, t1 -57.2,
*         t7 +63.2 ps; slow 22.03 ps, -3.0 ps, t1 -69.1, t7 +63.0 ps; fast 18.07 ps, +3.0 ps,
*         t1 -51.2, t7 +57.2 ps: all seven transitions crossed, at least 63 ps inside the sweep's
*         ends at every corner.
*   Run time: one corner 4.0 to 5.2 min of ngspice wall time (one core, 241 transistors; the
*         three corners 5.2 min at three runs at a time); the 10-sample run 17.8 min at 4 runs
*         at a time (with other simulations on the machine; 12.7 min with the 1.0 / 0.5 um
*         latch on a quieter machine);
*         a reduced-sweep hand deck 1.5 to 2 min.
*
* Matching: each transition's spread over the ten mismatch samples (schematic, tt, 2026-12-21,
*   `signoff sim signoff/jetrelock.toml tdc --corner tt --samples 10 -j 1`, run
*   build/sim/before_mm, read by `python3 -m measure.tdc --spread 10 build/sim/before_mm`; the
*   nominal tt run and samples 1 .. 10 repeat the figures above: monotonic in all ten, mean step
*   18.23 to 22.23 ps, narrowest single step 3.84 ps in sample 1, 4.33 in sample 9, 7.97 to
*   15.98 in the others; 1.9 to 2.9 min of ngspice analysis time a run, one run at a time, at a
*   load average of 4 to 8 on the 8-core host):
*     transition          t1    t2    t3    t4    t5    t6    t7
*     sigma (ps)        6.09  8.39 11.60 10.52 10.42  6.89  7.64
*     own sigma (ps)    6.62  5.66  5.83  6.80  5.19  4.65  5.16
*   (own: less the mean of the seven transitions of the same sample, which moves the centre and
*   no step; the step's own sigma 6.8 to 9.7 ps). The largest own sigma, 6.80 ps, is 0.34 of the
*   20.21 ps mean step: the design target of a sixth (three sigma within half a step) is not met.
*   A reading on the 4 ps grid carries about 1.2 ps rms of its own; ten samples give a sigma to
*   about 24 % (one sigma).
*   Sources, from the same ten draws: a hand deck of each sample's bench deck (the same netlist
*   and seed, so the same draws; one ref and fb edge pair at zero offset at the sources) writes
*   every tap's and every data buffer's crossing (build/cells/before_s1 .. s10). Delays at tt
*   (mean, sigma over the samples): slow cell 96 to 97 ps, sigma 2.3 to 2.8 ps (the first, from
*   the sharp input-stage edge, 76 ps, 1.2 ps); fast cell 74 to 75 ps, 1.2 to 2.8 ps (the
*   first, behind the entry rppd, 108 ps, 2.2 ps); data buffer (slow tap at vdd/2 to its output
*   at vr) 80 to 85 ps, 1.5 to 3.9 ps; input stages 121 ps (ref) and 168 ps (fb, with the entry
*   rppd), 1.5 and 2.4 ps, common to all transitions. The lines and data buffers predict each
*   transition as (data buffer output at vr) - (fast tap at vdd/2): that prediction follows the
*   bench (correlation 0.59 to 0.87 over the samples) and carries an own sigma of 2.4 to 5.4 ps,
*   largest at the line ends where the cells' errors add up; the rest (bench less prediction:
*   the StrongARM latch) 3.2 to 4.7 ps. Both shares are of the same size, so a change to
*   either alone can't reach the target. The cells are slow (the kit buf_1's 0.55 / 0.84 um
*   first stage into the taps' loads) and every kit device draws its own length (2 nm) and
*   width (4 nm) whatever its size, which area does not average: in the attempt's cells below
*   (with the 2.0 um latch), setting those two draws to zero took a line cell's sigma from about 1.7 to about 1.1 ps
*   (hand tap decks, ten samples at tt).
*   Attempt, built, measured and withdrawn (the design-failure note "tdc: each transition moves
*   by 4.7 to 6.8 ps rms under mismatch"): hand-drawn two-inverter cells in both lines (1.0 /
*   1.5 then 2.0 / 3.0 um) and data buffers (1.0 / 1.5 then 1.5 / 2.25 um), slow rppd 3.15 um,
*   entry rppd 18 um, latch input pair 4.0 um and cross-coupled pairs 1.5 um (241 transistors as
*   now): own sigma 3.53 to 4.88 ps against a 20.4 ps step (0.24 of it), narrowest step 7.83 ps
*   (hand decks of the bench's up sweep, samples 1 .. 10 at tt; nominal step 20.25 / 22.94 /
*   17.56 ps at tt / slow / fast, monotonic); with the StrongARM's own draws turned off (mm_ok =
*   0 on its eleven devices) 2.13 to 5.50 ps, the rest falling from 2.3 to 3.9 ps to 1.1 to 2.3
*   ps, so the StrongARM still gives about 3 ps a transition after the input pair's doubling;
*   with only its tail and precharge devices' draws off, 2.41 to 5.22 ps (rest 1.8 to 2.9 ps):
*   the clock side gives about half the StrongARM's share. The circuit keeps its sizes; the next
*   step is the StrongARM's clock-side devices and pairs, and line cells whose length draw
*   averages (two instances in parallel), with the step retuned at each corner.

.subckt tdc_ff vdd vss d vr clk q
* input buffer: the slow tap sees one fixed gate load whatever the latch's state
xi dn d vdd vss sg13g2_buf_1
Cwd dn vss 0.2f
* StrongARM latch: precharged (oa, ob, da, db) while clk is low, evaluates on the rising edge
xn0 tl clk vss vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 da dn tl vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2 db vr tl vss sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn3 oa ob da vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn4 ob oa db vss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 oa ob vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp4 ob oa vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 oa clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp2 ob clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp5 da clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp6 db clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* SR latch: oa low (data above vr: the slow tap has risen) sets q, ob low clears it; oa, ob on
* the B pins (lower series device), so their load does not depend on the held code
xsa q qb oa vdd vss sg13g2_nand2_1
xsb qb q ob vdd vss sg13g2_nand2_1
Cwa oa vss 0.2f
Cwb ob vss 0.2f
Cwt tl vss 0.2f
Cwq qb vss 0.2f
.ends tdc_ff

.subckt tdc_slow x a vdd vss
xb xi a vdd vss sg13g2_buf_1
xr xi x vss rppd w=0.5u l=6.5u
Cwi xi vss 0.5f
.ends tdc_slow

.subckt tdc vdd vss ref fb q0 q1 q2 q3 q4 q5 q6
* input stages, equal on ref and fb; the rppd entry delay on fb sets the centre
xir rl ref vdd vss sg13g2_buf_1
xlr rin rl vdd vss sg13g2_buf_1
xif fl fb vdd vss sg13g2_buf_1
xlf fl2 fl vdd vss sg13g2_buf_1
xrf fl2 fin vss rppd w=0.5u l=26u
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
* shared reference of the samplers: rppd divider of vdd, held by a MIM capacitor
xrv1 vdd vr vss rppd w=0.5u l=12u
xrv2 vr vss vss rppd w=0.5u l=24u
xcv vr vss cap_cmim w=10u l=10u
* sampling flops: data from the slow tap, clock from the fast tap
xq0 vdd vss r0 vr f0 q0 tdc_ff
xq1 vdd vss r1 vr f1 q1 tdc_ff
xq2 vdd vss r2 vr f2 q2 tdc_ff
xq3 vdd vss r3 vr f3 q3 tdc_ff
xq4 vdd vss r4 vr f4 q4 tdc_ff
xq5 vdd vss r5 vr f5 q5 tdc_ff
xq6 vdd vss r6 vr f6 q6 tdc_ff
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
