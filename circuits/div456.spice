* div456: divide-by-4/5/6 counter of true-single-phase-clock flops (IHP SG13G2, vdd domain)
*
* Ports: vdd vss clk rstb s0 s1 out (as planned)
*   clk   500 MHz (at most 600 MHz) 1.2 V clock from cml2cmos, straight onto the flops' clocked
*         devices (12 gates, 10.5 um of gate width: cml2cmos's inv_2 drives it)
*   rstb  active-low asynchronous reset (out low, state A B C = 0 0 1, a state of every cycle)
*   s1 s0 00 = /4, 01 = /5, 10 = /6 (11 is not a valid code; it gives /6 as well)
*   out   fb: A through two static inverters; its rising edge comes a fixed delay after a clk
*         rising edge (stage 2 and 3 of flop A, then the two inverters)
*
* Topology: a three-flop shift register A -> B -> C of positive-edge TSPC flops (three stages:
*   a clocked-pull-up input stage, a precharged stage, a clocked output stage; each flop inverts,
*   so the flops hold A, not B and C; a static inverter makes B). Flop A's input stage is the
*   complex gate of the next-state logic, with s0, s1 and not s1 static:
*     A' = not( B (not A + not s1) + C (s0 + s1) ),  B' = A,  C' = B
*   so A' = not B (/4), not(B + C) (/5), not C and (A + not B) (/6). The /6 term (A + not B)
*   breaks the plain Johnson ring's lock-up pair: 010 -> 001 and 101 -> 010 -> 001, where a ring
*   with A' = not C swaps 010 and 101 for ever. The counter is self-correcting from every state:
*   each of the eight states reaches its cycle within two clocks at every ratio. Cycles (A B C):
*   /4 001 100 110 011, /5 001 000 100 110 011, /6 001 000 100 110 111 011; every /4 and /5
*   state lies on the /6 cycle and every /4 state on the /5 cycle, so a change of ratio goes
*   straight into the new cycle. fb = A: high 2 of 4, 2 of 5 and 3 of 6 clocks.
* Reset: rst = not rstb (one static inverter). Flops B and C: rst holds the precharged node low
*   and opens its precharge path, so the output stage drives not B and C high statically. Flop A:
*   rst holds the input stage's node a1 low and opens its pull-up, so the precharged node b1
*   stays high, and pulls A low. Every state node is driven while rstb is low, whatever the
*   clock does (stopped at either level or resting mid-rail, as cml2cmos's output does with en
*   low), and after the release every flop first changes on a clock rising edge (see the
*   design-failure note "div456: A rose at reset release, off the clock edge").
* Retiming: A is a flop output, so fb's edges come from the clock, never from the decode; A
*   itself only drives flop B's input stage and one inverter (na), and na drives the output
*   inverter, so fb's 40 fF load stays off the state loop.
* Sizes (L = 0.13 um): input stages 1.0 um PMOS, 0.5 um NMOS (flop A's pull-up is up to five
*   PMOS deep, the 1.5 um reset PMOS included, and has the whole clock-low half period);
*   precharge PMOS 0.5 um (slow on purpose: a quick precharge while the clock is still falling
*   would dent a high output); evaluate NMOS 1.5 um and output-stage NMOS 0.5 um, so the
*   precharged node falls before the output stage's clocked pull-down can take much charge from a
*   high output at the rising edge (scratch deck of the counter alone: with 1.0 and 0.74 um, C
*   dipped to 0.61 of vdd; now the state nodes keep at least 0.75 of vdd, A 0.86, and na and fb
*   0.98; the dip comes while the next input stage is opaque to a rising input, so it can't
*   change a state); output pull-up of flop
*   A 1.0 um; output inverter 2.5 / 1.5 um for 30 fF of wire and four inverter inputs; static
*   inverters small.
* Dynamic nodes: the flops' outputs float while the clock is low (half a period, 0.8 to 1.25 ns);
*   the bench's recovery instances start from states set on a, nb and c (the state nodes).
* Junction areas: as=ad=W x 0.34 um, ps=pd=2(W+0.34 um).
* Wire loads (estimates): Cw 5 fF on the clock net, 2 fF on each state node, na, rst and out,
*   1 fF on the others.
* Devices: 54 MOSFETs (flop A 22, flops B and C 11 each, 10 in five static inverters); the first
*   pass had 156, in eight kit cells (buf_2, inv_1, or2_1, a22oi_1, three dfrbp_1, dfrbp_2).
* Figures (schematic, signoff bench `dividers`: clock from cml2cmos, fb loaded by 30 fF and four
*   sg13g2_inv_1; tt / slow / fast):
*   /4, /5 and /6 each correct over every judged fb period, fb high 2, 2 and 3 clocks, from a
*   250 MHz to a 1.0 GHz clock (DCO side 1.0 to 4.0 GHz) at all three corners.
*   Recovery: 14 cases (every state off the /4, /5 and /6 cycles, two counters that are never
*   reset, clocked at 0.25 to 1.0 GHz through a kit buffer) all settle into their cycle and
*   divide by their ratio with the right high time after six clocks, at all three corners.
*   Delay from the clock (c500, half vdd) to fb (half vdd): 245 / 345 / 177 ps at 2.0 GHz,
*   the same within 4 ps for every fb rise of a run (the reset release included), except that a
*   reset released less than about 0.5 ns before a clock edge can make the first fb rise late
*   (435 ps against 345 at slow, 3.6 GHz point: a1 charges from 0 through up to five PMOS).
*   State nodes keep at least 0.80 of vdd through the clock edge's dip (recovery counters); fb
*   stays clean (one crossing each of 0.3, 0.5 and 0.7 of vdd per edge).
*   Power 0.027 / 0.023 / 0.030 mW at a 500 MHz clock (the first pass's kit-cell counter:
*   0.095 / 0.085 / 0.109).
*   Scratch deck of the counter alone, clock through sg13g2_buf_2 from a pulse with 50 ps edges:
*   correct at 0.6 GHz (tt), 0.4 and 1.0 GHz (slow), 1.0 GHz (fast); clock to fb 234 ps (tt,
*   0.6 GHz), 328 / 168 ps (slow / fast, 1.0 GHz).
.subckt div456 vdd vss clk rstb s0 s1 out
* reset line rst = not rstb, and ns1 = not s1 (static)
XMR1 rst rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 rst rstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS1 ns1 s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2 ns1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* FA stage 1: a1 = not(g), g = B (na + ns1) + C (s0 + s1); pull-up open while clk is high;
* reset holds a1 low and opens the pull-up
XMA1 a1 b xa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA2 xa na vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA3 xa ns1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA4 a1 c xc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA5 xc s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA6 xc s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA7 u0 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMA8 u1 c u0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA9 u3 s0 u0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA10 u1 s1 u3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA11 u2 b u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA12 u4 na u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA13 u2 ns1 u4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA14 a1 clk u2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA15 a1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* FA stage 2: b1 precharged while clk is low, evaluates not(a1) while clk is high
XMA16 b1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA17 b1 a1 ya vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMA18 ya clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* FA stage 3: a = not(b1) while clk is high, held while low; reset pulls a low (b1 stays high)
XMA19 a b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA20 a clk wa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA21 wa b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMA22 a rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* FB: nb = not(a) at the clk rising edge; reset holds bb low, so nb is high
XMB1 vb a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB2 ab clk vb vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB3 ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB4 rb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB5 bb clk rb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB6 bb ab yb vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB7 yb clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMB8 bb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB9 nb bb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB10 nb clk wb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB11 wb bb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* FC: c = not(nb) at the clk rising edge; reset holds bc low, so c is high
XMC1 vc nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC2 ac clk vc vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC3 ac nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC4 rc rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC5 bc clk rc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC6 bc ac yc vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMC7 yc clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMC8 bc rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMC9 c bc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC10 c clk wc vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMC11 wc bc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* static inverters: b = not(nb), na = not(a), out = not(na)
XMI1 b nb vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMI2 b nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI3 na a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
XMI4 na a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
XMI5 out na vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMI6 out na vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Cw1 clk vss 5f
Cw2 a vss 2f
Cw3 nb vss 2f
Cw4 c vss 2f
Cw5 b vss 1f
Cw6 na vss 2f
Cw7 a1 vss 1f
Cw8 b1 vss 1f
Cw9 ab vss 1f
Cw10 bb vss 1f
Cw11 ac vss 1f
Cw12 bc vss 1f
Cw13 rst vss 2f
Cw14 ns1 vss 1f
Cw15 out vss 2f
.ends div456
