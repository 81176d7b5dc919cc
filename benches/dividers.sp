* dividers: feedback divider chain cml_div2 -> cml_div2 -> cml2cmos -> div456, biased by bgr
*
* What it does: sweeps the DCO-side input frequency upward from 1.0 GHz in 4 points (1.0 2.0
* 2.4 and the corner's top: 3.4 / 2.8 / 4.2 GHz at tt / slow / fast; the list must equal
* plan_ghz in measure.dividers, and the deck tells the corner by its vcc as that does). Each
* point has a reason: 1.0 GHz is the sweep's start (the extracted DCO's band 0 code 0 runs at
* 1.017 / 0.954 / 1.014 GHz at tt / slow / fast, tuning bench 2026-12-20); 2.0 GHz is Gear 3's
* DCO frequency and gives the delay, the levels and the powers; 2.4 GHz is the highest output
* frequency and the bar of the divider_fmax row; the top lies at or above the extracted DCO's
* highest frequency at the corner (band 7 code 255: 3.388 / 2.651 / 4.198 GHz, the tuning bench
* in the CI script's run of e77a73c; at slow 2.8 GHz, past it), since the band search counts
* feedback edges in any band it tries, so the chain must count at every frequency the DCO
* reaches. fmax_ghz, the highest frequency of the unbroken run of passing points from 1.0 GHz,
* is that top where every point passes, a lower bound. 1.6 GHz, the lowest gear's DCO
* frequency, lies between the passing 1.0 and 2.0 GHz points. At each point one transient runs
* the counter at s1 s0 = 00 (/4), then 01 (/5), then 10 (/6), after an asynchronous reset: 44
* input periods at /4 (the counter starts from reset, so its first fb rise comes early), 70 at
* /5 and 84 at /6 (three and a half fb periods each: the first fb rise after a select change
* may come up to one fb period late, and two whole periods are judged), 198 in all. Every node
* the check needs is written with wrdata to div_<k>.txt; measure.dividers counts the edges of
* every stage against the input's over every whole fb period after each change and prints
* fmax_ghz, plus, at 2.0 GHz, the chain delay, the CML swing and the block powers, and over all
* runs the input's single-ended swing (input_swing_min_mv, _max_mv).
*
* Recovery from a wrong state: nine more div456 instances (XR1 .. XR9), never reset, each start
* from a state that the bench sets with .ic on their state nodes (a, nb, c: the counter's A, not
* B and C) and run at a ratio of their own; together they hold every state outside the /4, /5
* and /6 cycles once (/4: 000 010 101 111, /5: 010 101 111, /6: 010 101; RECOVERY in
* measure.dividers, the same order). They run in a recovery run of their own, without the chain
* (the parameter rec selects the circuit: 0 the chain alone, 1 the nine counters alone), at a
* quarter of the corner's top (850 / 700 / 1050 MHz at tt / slow / fast, the counter's highest
* clock in the sweep; its lowest, 250 MHz, runs the chain's own counter in the 1.0 GHz run), 145 input periods (36
* clocks: RECOVER_CLOCKS, then at least four whole periods of the longest cycle), written to
* rec_0.txt, with the chain's step rule. The clock is a sine from 0 to vdd through 100 ohm into a
* kit buffer (x8 for nine counters), whose output has the real edges (the sine's first rising
* crossing is one input period after the start); a pulse source put about 200 breakpoints into
* each run, and at the slow corner one of them ended a run on a rounding remainder of a step
* (design-failure note "dividers bench: timestep too small at 1.0 GHz"); a sine has none.
* measure.dividers reads each counter's state before the first clock edge (it must be the
* planned one) and requires every whole fb period after the first RECOVER_CLOCKS clocks to hold
* N clocks with fb high for the cycle's count. Each counter costs about as much a time step as
* the whole chain: the 2.8 GHz run at slow took 34.5 s alone and 96 s with three counters (hand
* runs of this deck's run deck, 2026-12-20), so in the chain's runs, where the steps are 14 to
* 20 ps for 51 to 200 ns, they cost two thirds of the time. A first form clocked a second
* recovery run at 250 MHz with steps of 1/25 of the clock period (160 ps): at tt its counters
* miscounted (fb periods of 3 clocks at /4; all nine failed) where the same run at slow and the
* 700 MHz run at 57 ps passed: a step as long as the buffers' edges is too long for the
* counters, so the recovery run keeps the chain's step rule (14.3 ps at 2.8 GHz).
*
* Source: a differential sine at the DCO's lowest output swing at the corner, through the DCO's
* output impedance, into 20 fF of wire. The DCO's divp/divn, measured cycle by cycle from 7 to
* 14 ns in hand runs of the tuning bench's deck at each corner (the drawn dco's extraction with
* the first cml_div2 on divp/divn, as the sign-off simulates it: the decks of the CI script's
* run of e77a73c with their control block replaced by band 0 code 0 and band 7 code 255 and an
* AC run, 2026-12-20), swing least at band 7 code 255 at every corner:
*            band 0 code 0         band 7 code 255       its high / low level    output impedance
*   tt       1.015 GHz, 407.7 mV   3.387 GHz, 355.3 mV   vcc - 0.808 / - 1.166   261 to 273 ohm
*   slow     0.954 GHz, 389.5 mV   2.652 GHz, 342.9 mV   vcc - 0.717 / - 1.061   389 to 409 ohm
*   fast     1.014 GHz, 420.0 mV   4.197 GHz, 361.0 mV   vcc - 0.870 / - 1.234   177 to 185 ohm
* (the output impedance: |v(divp)| for a 1 A AC current into divp at the disabled operating
* point, band 0 code 0, at 1 to 4 GHz in 0.5 GHz steps: mostly the emitter follower's 1/gm at
* its 0.10 mA). These are single-ended figures, above the CML interface's least 0.30 V at
* every corner. The schematic ring before the extraction's redesign gave 308 / 300 / 314 mV
* through 195 to 282 ohm.
* The source's open-circuit swing is that least swing rounded down to 5 mV (355 / 340 / 360 mV
* peak to peak single-ended), centred on that point's mid level (vcc - 0.987 / 0.889 / 1.052 V),
* through the impedance at 4 GHz rounded to 5 ohm (275 / 410 / 185 ohm), so the input never
* swings more than the DCO at its weakest. The corner is told by its vcc (2.5, 2.375 and 2.625 V in the
* specification's corners).
* Loads: each block drives its real next stage plus 20 fF of wire on every CML output; fb drives
* 30 fF plus four kit inverter inputs (an estimate of the TDC and BB-PFD inputs), as does each
* recovery instance's output. Every control input (en, rstb, s0, s1) comes from a kit buffer
* cell on vdd. Each block of the chain has its own supply meter (a 0 V source) so its power is
* measured.
*
* Time step: in the chain's runs at most 1/25 of an input period and at most 20 ps (tran step and
* maximum step min(1/(25 fin), 20 ps)); the steps sit at that cap, so it sets the run time. A
* cap of 1/16 ran 40% faster but stalled at the slow corner as the first divider switched (see
* the design-failure note named below); so did 1/25 of the 1.0 GHz point, 40 ps (design-failure
* note "dividers bench: timestep too small at 1.0 GHz"): the 20 ps of the 2.0 GHz point, which
* has run at every corner, is the longest step any point takes; the recovery run keeps the same
* rule (see above). Each run ends half a step after its last whole input period:
* with every step at the cap the accumulated time fell 8e-21 s short of a stop time on the step
* grid, and ngspice's last step, that remainder, could not converge (design-failure note
* "dividers bench: last step of a run shrinks to a rounding remainder"). For the same reason no
* source of the bench has a breakpoint (the reset and select steps are smooth behavioural steps,
* the recovery clock a sine).
* Solver: ngspice's default Sparse with gmin raised from 1e-12 to 1e-10 S (0.1 nA per volt across
* each junction, under 1e-5 of any bias current here). With the defaults, or with KLU, some runs
* stopped with "timestep too small" as the first divider switched; see the design-failure note
* "dividers bench: timestep too small while the first divider switches". KLU is no faster here:
* the 2.8 GHz run at slow took 95 s with KLU and 96 s with Sparse (with three counters), 34.45 and
* 34.52 s without them (hand runs, 2026-12-20).
* Saved vectors: only those written (.save in each of the two circuits).
* Operating point: no .nodeset hints (see the design-failure note on the bandgap's operating point).
*
* Figures (schematic dividers, this deck, `signoff sim signoff/jetrelock.toml dividers --corner
* C`, runs build/sim/div_tt, div_slow, div_fast, 2026-12-20; tt / slow / fast):
*   fmax_ghz 3.4 / 2.8 / 4.2 - every point passes at every corner, the top included, so each is a
*   lower bound at or above the extracted DCO's highest frequency there.
*   delay_ps 532.1 / 756.0 / 388.1; CML swing 391-395 / 333-336 / 427-430 mV, high level
*   vcc - 0.79 / 0.70 / 0.86 V; input swing 347-354 / 329-338 / 354-360 mV (the DCO's least:
*   355.3 / 342.9 / 361.0 mV). Power (mW) as below to the third digit. recovery_cases 9,
*   recovery_failures 0 at each corner (the counters clocked at 850 / 700 / 1050 MHz).
*   Wall time on one thread, with six to eight other simulations on the 8 cores: 5.0 / 3.7 /
*   6.2 min.
* Figures before the source and the top point followed the extracted DCO (with the source of the
* schematic ring and 2.8 GHz as the top at every corner; schematic dividers, `signoff sim
* signoff/jetrelock.toml dividers --corner C`, 2026-12-20; tt / slow / fast):
*   fmax_ghz 2.8 / 2.8 / 2.8 - all four points pass at every corner, so 2.8 is a lower bound
*   (the sweep before, to 4.0 GHz in 7 points, passed every point too).
*   delay_ps 533.4 / 755.9 / 384.3; CML swing 386-395 / 331-333 / 423-432 mV, high level
*   vcc - 0.80 / 0.70 / 0.86 V; input swing 301-304 / 294-299 / 308-309 mV (the DCO's least:
*   308.4 / 300.3 / 313.5 mV).
*   Power (mW): bgr 0.781 / 0.663 / 0.919, cml_div2 1.981 and 1.979 / 1.522 and 1.519 / 2.476 and
*   2.474, cml2cmos 0.498 / 0.375 / 0.618, div456 0.026 / 0.024 / 0.030 (the same as the sweep
*   before; its tt delay and largest swing read 533.5 ps and 396.7 mV).
*   recovery_cases 9, recovery_failures 0 at each corner.
*   Wall time on one thread (beside one other run of these benches): 6.2 / 4.7 / 6.6 min, where the deck
*   before took 12.2 / 12.2 / 16.9 min (see the bench note on the tuning and dividers run time).
.param fin=2.0e9
.param tin={1/fin}
.param tseg4={44*tin} tseg5={70*tin} tseg6={84*tin}
.param trst=2n
.param t45={trst+tseg4} t56={trst+tseg4+tseg5} tend={trst+tseg4+tseg5+tseg6}
* rec = 0: the chain's run (the chain alone); rec = 1: a recovery run (the nine never-reset
* counters alone, no chain)
.param rec=0

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

.if (rec == 0)
* ---- the chain's run ----
* supply meters
Vmbg vcc vcc_bg 0
Vmd1 vcc vcc_d1 0
Vmd2 vcc vcc_d2 0
Vmls vcc vcc_ls 0
Vmlv vdd vdd_ls 0
Vmdc vdd vdd_dc 0

* control inputs through kit buffers (real drivers)
Ven  enx 0 {vdd}
* reset release and select steps: smooth 0-to-vdd steps (tanh, 40 ps from 10 to 90 %) centred
* 25 ps after trst, t45 and t56, where a PWL had its 50 ps ramps; behavioural sources put no
* breakpoints into the run (design-failure note "dividers bench: timestep too small at 1.0 GHz")
.param tedg=18p trc={trst+25p} tsc1={t45+25p} tsc2={t56+25p}
Brst rstx 0 V = {vdd}*0.5*(1+tanh((time-{trc})/{tedg}))
Bs0  s0x 0 V = {vdd}*0.5*(tanh((time-{tsc1})/{tedg})-tanh((time-{tsc2})/{tedg}))
Bs1  s1x 0 V = {vdd}*0.5*(1+tanh((time-{tsc2})/{tedg}))
XBen en enx vdd 0 sg13g2_buf_1
XBr  rstb rstx vdd 0 sg13g2_buf_1
XB0  s0 s0x vdd 0 sg13g2_buf_1
XB1  s1 s1x vdd 0 sg13g2_buf_1

* bias: the real bandgap; ib_dac returns through a 0 V meter to a node one hv-PMOS Vgs below vcc
XBG  vcc_bg 0 ibdac ib bgr
XMD  dref dref vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vmdac dref ibdac 0

* DCO-side input: differential sine at the DCO's lowest swing at this corner (swing, peak to
* peak single-ended; vmid, its mid level) through the DCO's output impedance rsrc (see above)
.param swing = {(vcc < 2.44) ? 0.340 : ((vcc > 2.56) ? 0.360 : 0.355)}
.param vmid = {vcc - ((vcc < 2.44) ? 0.889 : ((vcc > 2.56) ? 1.052 : 0.987))}
.param rsrc = {(vcc < 2.44) ? 410 : ((vcc > 2.56) ? 185 : 275)}
Vsp sp 0 sin({vmid} {swing/2} {fin})
Vsn sn 0 sin({vmid} {-swing/2} {fin})
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}
Cwip inp 0 20f
Cwin inn 0 20f

* the chain
XD1 vcc_d1 0 ib en inp inn o1p o1n cml_div2
Cw1p o1p 0 20f
Cw1n o1n 0 20f
XD2 vcc_d2 0 ib en o1p o1n o2p o2n cml_div2
Cw2p o2p 0 20f
Cw2n o2n 0 20f
XLS vcc_ls vdd_ls 0 ib en o2p o2n c500 cml2cmos
Cwc c500 0 10f
XDC vdd_dc 0 c500 rstb s0 s1 fb div456
* fb load: 30 fF of wire plus four kit inverter inputs (estimate)
Cwfb fb 0 30f
XL1 l1 fb vdd 0 sg13g2_inv_1
XL2 l2 fb vdd 0 sg13g2_inv_1
XL3 l3 fb vdd 0 sg13g2_inv_1
XL4 l4 fb vdd 0 sg13g2_inv_1
* only the written vectors are kept
.save v(vcc) v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(c500) v(fb) v(s0) v(s1) v(rstb) i(vmbg) i(vmd1) i(vmd2) i(vmls) i(vmlv) i(vmdc)
.else
* ---- a recovery run ----
* the counters' clock at fin/4 (a sine from 0 V, first rising crossing at one input period)
* through 100 ohm into a kit buffer (x8: nine counters, where an x2 drove two)
Vck ckp 0 sin({vdd/2} {vdd/2} {fin/4} 0 0 -90)
Rck ckp ckr 100
XBck ckx ckr vdd 0 sg13g2_buf_8
Cwck ckx 0 30f
Vrh rhx 0 {vdd}
XBrh rrstb rhx vdd 0 sg13g2_buf_1
* XR1: /4 from A B C = 000
Vr1s0 r1s0x 0 {0*vdd}
Vr1s1 r1s1x 0 {0*vdd}
XBr10 r1s0 r1s0x vdd 0 sg13g2_buf_1
XBr11 r1s1 r1s1x vdd 0 sg13g2_buf_1
XR1 vdd 0 ckx rrstb r1s0 r1s1 fbr1 div456
Cwr1 fbr1 0 30f
XL10 l10 fbr1 vdd 0 sg13g2_inv_1
XL11 l11 fbr1 vdd 0 sg13g2_inv_1
XL12 l12 fbr1 vdd 0 sg13g2_inv_1
XL13 l13 fbr1 vdd 0 sg13g2_inv_1
.ic v(xr1.a)={0*vdd} v(xr1.nb)={1*vdd} v(xr1.c)={0*vdd}
* XR2: /4 from A B C = 010
Vr2s0 r2s0x 0 {0*vdd}
Vr2s1 r2s1x 0 {0*vdd}
XBr20 r2s0 r2s0x vdd 0 sg13g2_buf_1
XBr21 r2s1 r2s1x vdd 0 sg13g2_buf_1
XR2 vdd 0 ckx rrstb r2s0 r2s1 fbr2 div456
Cwr2 fbr2 0 30f
XL20 l20 fbr2 vdd 0 sg13g2_inv_1
XL21 l21 fbr2 vdd 0 sg13g2_inv_1
XL22 l22 fbr2 vdd 0 sg13g2_inv_1
XL23 l23 fbr2 vdd 0 sg13g2_inv_1
.ic v(xr2.a)={0*vdd} v(xr2.nb)={0*vdd} v(xr2.c)={0*vdd}
* XR3: /4 from A B C = 101
Vr3s0 r3s0x 0 {0*vdd}
Vr3s1 r3s1x 0 {0*vdd}
XBr30 r3s0 r3s0x vdd 0 sg13g2_buf_1
XBr31 r3s1 r3s1x vdd 0 sg13g2_buf_1
XR3 vdd 0 ckx rrstb r3s0 r3s1 fbr3 div456
Cwr3 fbr3 0 30f
XL30 l30 fbr3 vdd 0 sg13g2_inv_1
XL31 l31 fbr3 vdd 0 sg13g2_inv_1
XL32 l32 fbr3 vdd 0 sg13g2_inv_1
XL33 l33 fbr3 vdd 0 sg13g2_inv_1
.ic v(xr3.a)={1*vdd} v(xr3.nb)={1*vdd} v(xr3.c)={1*vdd}
* XR4: /4 from A B C = 111
Vr4s0 r4s0x 0 {0*vdd}
Vr4s1 r4s1x 0 {0*vdd}
XBr40 r4s0 r4s0x vdd 0 sg13g2_buf_1
XBr41 r4s1 r4s1x vdd 0 sg13g2_buf_1
XR4 vdd 0 ckx rrstb r4s0 r4s1 fbr4 div456
Cwr4 fbr4 0 30f
XL40 l40 fbr4 vdd 0 sg13g2_inv_1
XL41 l41 fbr4 vdd 0 sg13g2_inv_1
XL42 l42 fbr4 vdd 0 sg13g2_inv_1
XL43 l43 fbr4 vdd 0 sg13g2_inv_1
.ic v(xr4.a)={1*vdd} v(xr4.nb)={0*vdd} v(xr4.c)={1*vdd}
* XR5: /5 from A B C = 010
Vr5s0 r5s0x 0 {1*vdd}
Vr5s1 r5s1x 0 {0*vdd}
XBr50 r5s0 r5s0x vdd 0 sg13g2_buf_1
XBr51 r5s1 r5s1x vdd 0 sg13g2_buf_1
XR5 vdd 0 ckx rrstb r5s0 r5s1 fbr5 div456
Cwr5 fbr5 0 30f
XL50 l50 fbr5 vdd 0 sg13g2_inv_1
XL51 l51 fbr5 vdd 0 sg13g2_inv_1
XL52 l52 fbr5 vdd 0 sg13g2_inv_1
XL53 l53 fbr5 vdd 0 sg13g2_inv_1
.ic v(xr5.a)={0*vdd} v(xr5.nb)={0*vdd} v(xr5.c)={0*vdd}
* XR6: /5 from A B C = 101
Vr6s0 r6s0x 0 {1*vdd}
Vr6s1 r6s1x 0 {0*vdd}
XBr60 r6s0 r6s0x vdd 0 sg13g2_buf_1
XBr61 r6s1 r6s1x vdd 0 sg13g2_buf_1
XR6 vdd 0 ckx rrstb r6s0 r6s1 fbr6 div456
Cwr6 fbr6 0 30f
XL60 l60 fbr6 vdd 0 sg13g2_inv_1
XL61 l61 fbr6 vdd 0 sg13g2_inv_1
XL62 l62 fbr6 vdd 0 sg13g2_inv_1
XL63 l63 fbr6 vdd 0 sg13g2_inv_1
.ic v(xr6.a)={1*vdd} v(xr6.nb)={1*vdd} v(xr6.c)={1*vdd}
* XR7: /5 from A B C = 111
Vr7s0 r7s0x 0 {1*vdd}
Vr7s1 r7s1x 0 {0*vdd}
XBr70 r7s0 r7s0x vdd 0 sg13g2_buf_1
XBr71 r7s1 r7s1x vdd 0 sg13g2_buf_1
XR7 vdd 0 ckx rrstb r7s0 r7s1 fbr7 div456
Cwr7 fbr7 0 30f
XL70 l70 fbr7 vdd 0 sg13g2_inv_1
XL71 l71 fbr7 vdd 0 sg13g2_inv_1
XL72 l72 fbr7 vdd 0 sg13g2_inv_1
XL73 l73 fbr7 vdd 0 sg13g2_inv_1
.ic v(xr7.a)={1*vdd} v(xr7.nb)={0*vdd} v(xr7.c)={1*vdd}
* XR8: /6 from A B C = 010
Vr8s0 r8s0x 0 {0*vdd}
Vr8s1 r8s1x 0 {1*vdd}
XBr80 r8s0 r8s0x vdd 0 sg13g2_buf_1
XBr81 r8s1 r8s1x vdd 0 sg13g2_buf_1
XR8 vdd 0 ckx rrstb r8s0 r8s1 fbr8 div456
Cwr8 fbr8 0 30f
XL80 l80 fbr8 vdd 0 sg13g2_inv_1
XL81 l81 fbr8 vdd 0 sg13g2_inv_1
XL82 l82 fbr8 vdd 0 sg13g2_inv_1
XL83 l83 fbr8 vdd 0 sg13g2_inv_1
.ic v(xr8.a)={0*vdd} v(xr8.nb)={0*vdd} v(xr8.c)={0*vdd}
* XR9: /6 from A B C = 101
Vr9s0 r9s0x 0 {0*vdd}
Vr9s1 r9s1x 0 {1*vdd}
XBr90 r9s0 r9s0x vdd 0 sg13g2_buf_1
XBr91 r9s1 r9s1x vdd 0 sg13g2_buf_1
XR9 vdd 0 ckx rrstb r9s0 r9s1 fbr9 div456
Cwr9 fbr9 0 30f
XL90 l90 fbr9 vdd 0 sg13g2_inv_1
XL91 l91 fbr9 vdd 0 sg13g2_inv_1
XL92 l92 fbr9 vdd 0 sg13g2_inv_1
XL93 l93 fbr9 vdd 0 sg13g2_inv_1
.ic v(xr9.a)={1*vdd} v(xr9.nb)={1*vdd} v(xr9.c)={1*vdd}
* only the written vectors are kept
.save v(vdd) v(ckx) v(fbr1) v(fbr2) v(fbr3) v(fbr4) v(fbr5) v(fbr6) v(fbr7) v(fbr8) v(fbr9) v(r1s0) v(r1s1) v(r2s0) v(r2s1) v(r3s0) v(r3s1) v(r4s0) v(r4s1) v(r5s0) v(r5s1) v(r6s0) v(r6s1) v(r7s0) v(r7s1) v(r8s0) v(r8s1) v(r9s0) v(r9s1) v(xr1.a) v(xr1.nb) v(xr1.c) v(xr2.a) v(xr2.nb) v(xr2.c) v(xr3.a) v(xr3.nb) v(xr3.c) v(xr4.a) v(xr4.nb) v(xr4.c) v(xr5.a) v(xr5.nb) v(xr5.c) v(xr6.a) v(xr6.nb) v(xr6.c) v(xr7.a) v(xr7.nb) v(xr7.c) v(xr8.a) v(xr8.nb) v(xr8.c) v(xr9.a) v(xr9.nb) v(xr9.c)
.endif

.options method=trap gmin=1e-10
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* the chain's runs: div_<k>.txt, k = 0..3 (plan_ghz in measure.dividers); the last point is the
* corner's top (TOP_GHZ in measure.dividers), told by the corner's vcc read from the first run
let k = 0
set vcc0 = 0
set ftop = 0
* (0 in the list stands for the top: the control language compares numbers, not words)
foreach f 1.0e9 2.0e9 2.4e9 0
  * fc: this run's frequency (a foreach variable can't be set inside its loop)
  set fc = $f
  if $f = 0
    let vcn = $vcc0
    if vcn lt 2.44
      set ftop = 2.8e9
    else
      if vcn gt 2.56
        set ftop = 4.2e9
      else
        set ftop = 3.4e9
      end
    end
    set fc = $ftop
  end
  alterparam fin=$fc
  alterparam rec=0
  reset
  let tstep = 1/(25*$fc)
  if tstep > 20e-12
    let tstep = 20e-12
  end
  let tstop = 2e-9 + 198/$fc + 0.5*tstep
  tran $&tstep $&tstop 0 $&tstep
  if $vcc0 = 0
    let vcv = v(vcc)[0]
    set vcc0 = "$&vcv"
  end
  wrdata div_{$&k}.txt v(vcc) v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(c500) v(fb) v(s0) v(s1) v(rstb) i(vmbg) i(vmd1) i(vmd2) i(vmls) i(vmlv) i(vmdc)
  echo "dividers run $&k fin $fc done"
  let k = k + 1
end
* the recovery run: rec_<kr>.txt, kr = 0, at the corner's top (measure.dividers)
set kr = 0
foreach f $ftop
  alterparam fin=$f
  alterparam rec=1
  reset
  let tstep = 1/(25*$f)
  if tstep > 20e-12
    let tstep = 20e-12
  end
  let tstop = 145/$f + 0.5*tstep
  tran $&tstep $&tstop 0 $&tstep
  wrdata rec_{$kr}.txt v(vdd) v(ckx) v(fbr1) v(fbr2) v(fbr3) v(fbr4) v(fbr5) v(fbr6) v(fbr7) v(fbr8) v(fbr9) v(r1s0) v(r1s1) v(r2s0) v(r2s1) v(r3s0) v(r3s1) v(r4s0) v(r4s1) v(r5s0) v(r5s1) v(r6s0) v(r6s1) v(r7s0) v(r7s1) v(r8s0) v(r8s1) v(r9s0) v(r9s1) v(xr1.a) v(xr1.nb) v(xr1.c) v(xr2.a) v(xr2.nb) v(xr2.c) v(xr3.a) v(xr3.nb) v(xr3.c) v(xr4.a) v(xr4.nb) v(xr4.c) v(xr5.a) v(xr5.nb) v(xr5.c) v(xr6.a) v(xr6.nb) v(xr6.c) v(xr7.a) v(xr7.nb) v(xr7.c) v(xr8.a) v(xr8.nb) v(xr8.c) v(xr9.a) v(xr9.nb) v(xr9.c)
  echo "dividers recovery run $kr fin $f done"
  let krn = $kr + 1
  set kr = "$&krn"
end
.endc
.end
