* dco: 4-stage differential CML ring oscillator with its 8 output buffers (schematic)
*
* Ports: vcc vdd vss itune ineg en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divp divn
*   Change to the planned port list: `ineg` is added after `itune`. The ring is tuned by steering
*   a constant total tail current between a main (switching) pair and a cross-coupled
*   (negative-resistance) pair in every stage; `itune` feeds the main pairs' tail mirror and `ineg`
*   the cross-coupled pairs' tail mirror. Both are currents that dco_dac sources into this block.
*   More current in itune (and less in ineg) means a higher frequency.
*
* Where the tuning comes from (measured before the DAC was sized, scratch decks, schematic, tt)
*   A plain resistively loaded CML stage hardly tunes with its tail current: 0.32 to 0.48 mA per
*   stage moved the bare ring by 3%. The cross-coupled pair's negative conductance cancels part of
*   the load and stretches each transition; with the sum of the two tails constant, the share
*   itune / (itune + ineg) sets the frequency: 0.98 gives 3.2 GHz, 0.52 gives 1.2 GHz at tt
*   (below 0.5 the stage latches). The constant sum keeps the swing nearly constant over the codes.
*
* Topology
*   Ring: four stages Xs1..Xs4, stage k drives stage k+1 directly (collector to base), stage 1
*   takes stage 4's outputs crossed, so the 8 collectors p1..p4, n1..n4 are 45 degrees apart.
*   Each stage: rppd loads to vcc, main npn13G2 pair (tail node tm), cross-coupled npn13G2 pair on
*   the same loads (tail node tc).
*   Tails: the main pairs' tails are npn13G2 with rppd emitter degeneration, mirrored from XQdm
*   (Nx=4, quarter degeneration); the cross-coupled tails are wide sg13_hv_nmos devices mirrored
*   from XMdc (m=4). Each stage draws a quarter of (itune + ineg). Both diodes stay low (0.58 to
*   1.42 V over the codes and corners) so that the DAC's steering switches keep their compliance.
*   Each tail leg ends in an sg13_lv_nmos switch (W=10u, gate en): under the main tail's emitter
*   resistor (XSm) and under the cross-coupled tail's source (XSc). Each mirror diode has the
*   same device in its leg, always on (gate vdd), four in parallel as the diodes are four tails
*   wide (XSdm, XSdc), so the tail ratio is kept: the switches drop 0.2 to 13 mV, alike in both.
*   The switches' drains stay below about 0.95 V in every state (the emitter or source floats up
*   to a junction below the mirror line when off), so thin-oxide devices are safe there.
*   The main tails are npn because a wide MOS tail's drain capacitance on the main pair's common
*   emitter narrowed the tuning ratio from 2.6 to 2.0 (see the design-failure note on the tail
*   capacitance); the degeneration (rppd w=1u l=12u, about 3.2 kOhm; 0.28 to 0.55 V) keeps the
*   tail's Vce under 1.6 V at the fast corner, where half of it still left 1.66 V.
*   Emitter followers: one npn13G2 on every ring node with an rhigh pull-down (about 0.15 mA).
*   The pair on stage 4 is the divp/divn output (CML interface: high level vcc - 0.80 to 0.85 V);
*   the other six outputs carry cap_cmim dummies (3 um x 3 um, about 14 fF) standing for the
*   divider's input and wire, so every stage sees the same load. Each follower output also
*   drives one output buffer.
*   Output buffers: cap_cmim coupling (4 um x 4 um, about 25 fF), rhigh feedback (about 10 kOhm)
*   self-biasing a first inverter (2/4 um), then two inverters (1.5/3 um) on vdd driving clkN
*   (about 20 fF in the bench). Three inversions, so clkN is taken from the opposite follower:
*   clk0 rises with p1, clk1 with p2, clk2 with p3, clk3 with p4, clk4..clk7 with n1..n4. The
*   first inverter is 2/4 um because 1/2 um left clkN at 0.19 to 1.01 V at the slow corner and
*   2.6 GHz (scratch buffer deck).
*   Enable: en (1.2 V logic, high = run) opens the eight tail switches when low: the ring stops
*   with its collectors at vcc (the buffers stay self-biased), while dco_dac keeps sourcing
*   itune and ineg into the two mirror diodes, which stay biased within 2.2 mV of their running
*   level. So nothing in the DAC moves on enable; only the tails' own turn-on disturbs the mirror
*   lines (about 3 mV on itune; on ineg 30 mV at band 7 code 255, where its diode carries only
*   14 uA, recovering in about 1.2 ns). A first cut pulled both mirror lines to vss through
*   thin-oxide devices instead, which put the DAC's sources into triode and kicked its shared
*   gate line on every enable: a 1.5 % frequency creep over tens of nanoseconds (see the
*   design-failure note on the closed loop's preset settling). While disabled, the main tails
*   see at most 1.49 V Vce at zero current (fast corner, DC runs).
*   Start-up: while disabled, a weak sg13_hv_nmos (0.3/2 um, gate enb from an lv inverter on en)
*   pulls p1 about 8 mV below n1 through its load, so the ring leaves its balanced point as soon
*   as it is enabled, with no help from the bench (in a simulator a symmetric ring enabled from
*   rest can sit at its balanced point for ever). Seven dummies of the same device, gates at vss,
*   load the other ring nodes equally. With the tail switches it starts by itself at every point
*   of the tuning bench (8 bands x codes 0 and 255 and two more, each from the disabled state)
*   and in the settle deck, at tt, slow and fast.
*
* Sizes and reasons
*   Loads rppd w=1u l=9u (about 2.4 kOhm) with 0.172 mA per stage: single-ended swing at divp
*   0.40 to 0.45 V in band 0 and 0.31 to 0.33 V at band 7 code 0 over the corners (0.22 mA gave
*   up to 0.57 V at the slow corner, over the CML interface's 0.45 V), and a bare range of about
*   1.2 to 3.2 GHz at tt, enough to keep 1.6 to 2.4 GHz inside at the slow and fast corners.
*   Ring, tail and follower HBTs npn13G2 Nx=1 at 0.06 to 0.17 mA, far below the high-injection
*   knee. Largest Vce over the cycle, band 0 and band 7 (hand runs of the tuning deck with extra
*   measures, before the tail switches, which raise each tail's emitter by at most 13 mV): main
*   pairs 1.03 V, cross-coupled pairs 0.86 V, followers 1.26 V, main tails 1.53 V, all at the fast
*   corner: every Vce stays under 1.6 V. The on device's base-collector junction
*   is forward biased by the swing, up to 0.47 V at the slow corner (soft saturation), the price of
*   direct coupling: a follower between stages would put two Vbe (1.7 to 1.9 V) across the off
*   device.
*   selft=0 on every npn13G2 (no self-heating): the kit's maintainers advise it in large circuits
*   and switched HBTs can stall a transient; each device dissipates well under 0.5 mW.
*   Junction areas: MOSFET as/ad = W x 0.34 um, ps/pd = 2 (W + 0.34 um); the two-finger hv tails
*   share their middle diffusion: as/ad = W x 0.34 um / 2, ps/pd = 2 (W/2 + 0.34 um).
*   Wire loads (estimates, not design elements): Cwp1..Cwp4, Cwn1..Cwn4, 4 fF on each ring node.
*
* Device count: ring 16 npn + 8 rppd, tails 4 npn + 4 rppd + 4 hv nmos + 8 lv nmos switches,
*   mirror diodes 1 npn + 1 rppd + 1 hv nmos + 2 lv nmos (always-on copies of the switches),
*   followers 8 npn + 8 rhigh, 6 cap_cmim dummies, buffers 8 x (1 cap_cmim + 1 rhigh + 6 MOS),
*   enable inverter 2 MOS, start-up pull-down and its 7 dummies 8 hv nmos: 145 devices (limit
*   150), plus 8 Cw wire estimates.
*
* Measured (schematic; `signoff sim signoff/jetrelock.toml tuning --corner C`, one command for
*   each of tt, slow and fast: dco_dac biased by the bandgap block, divp/divn loading the first
*   cml_div2, codes through kit buffers, each point started from the disabled state and read 5 to
*   9 ns after):
*              fmin (b0 c0)  fmax (b7 c255)  least overlap  2.0 GHz at      kdco at 2.0 GHz
*   tt         1.223 GHz     3.216 GHz       20.7 %         band 2 c 134.5  1.20 MHz/LSB
*   slow       1.002 GHz     2.464 GHz       21.1 %         band 5 c 152.7  0.69 MHz/LSB
*   fast       1.395 GHz     4.074 GHz       20.8 %         band 1 c 65.5   2.03 MHz/LSB
*   Frequency rises with band and code at every corner; adjacent bands overlap by 20.7 to 23.8 %.
*   The top point (band 7 code 255) still settles while it is read (its ineg mirror recovers from
*   the tails' turn-on, see Enable): the same circuits started with the ring running (an .ic
*   imbalance, read 2 to 6 ns) gave 2.4605 GHz at slow and 3.2152 GHz at tt, 0.16 % and 0.04 %
*   lower. Before the tail switches (DAC output shunts, 261-unit reference of W=1u L=2u units)
*   the same bench gave fmax 2.474 GHz at slow: the range at slow is 0.4 to 0.55 % shorter now.
*   The dco alone with ideal currents of the DAC's band 2 code 134 split at tt (itune 0.4674 mA,
*   ineg 0.2347 mA, 25 fF in place of the divider) runs at 1.9965 GHz (benches/dco_alone.sp).
*   Settling of the frequency (benches/dco_settle.sp by hand, `python3 -m measure.settle`): from
*   the disabled DC state (operating point with en low) en rises; 60 ns later the fine code steps
*   from 96 to 160 in the band that holds 2.0 GHz (tt band 2, slow band 5, fast band 1), 60 ns
*   later back. Largest relative error of single periods from 20 ns after each event to the next
*   event, against the mean frequency 50 to 60 ns after the event (in brackets: the time after
*   the event until every later period stays within 0.05 %):
*              after enable      step up            step down          step size up / down
*   tt         0.017 % (1.9 ns)  0.016 % (2.8 ns)   0.018 % (3.6 ns)   +4.0 / -3.8 %
*   slow       0.003 % (1.9 ns)  0.010 % (4.6 ns)   0.005 % (4.5 ns)   +2.3 / -2.2 %
*   fast       0.019 % (1.8 ns)  0.027 % (3.6 ns)   0.017 % (2.7 ns)   +6.2 / -5.8 %
*   Within 0.05 % 20 ns after every event at every corner. What is left after 20 ns is the single
*   periods' time-step spread (about 0.01 % rms at 5 ps steps); means over 8 periods stay within
*   0.005 % of the final value from 14 ns on (tt). The former enable (DAC output shunts, slow gate
*   line) left 0.87 % 20 ns after enable in the same deck at tt, still creeping at 60 ns.
*   Power at 2.0 GHz, tt: dco 7.99 mW with its tuning currents from vcc (benches/dco_alone.sp),
*   plus the DAC's 150 uA reference (0.375 mW from vcc): about 8.4 mW for dco and dco_dac.
*   Simulation cost (one thread): the dco alone, 0.21 s of ngspice per ns at 2.0 GHz (10 ps steps,
*   benches/dco_alone.sp, tt); the tuning bench (18 points of 9 ns with dco_dac, the bandgap, a
*   divider and 23 kit buffers) took 135 s at tt, 136 s slow, 200 s fast (three corners at once:
*   7.5 to 11 s a point); the settle deck (181 ns, 5 ps steps) 248 s tt, 260 s slow, 347 s fast.
*   Not covered: the extracted ring's slow-down (0.45 to 0.8 of this schematic) is outside this
*   range: the slow corner tops out at 2.46 GHz. kdco at the fast corner (2.03 MHz/LSB) is over
*   the 1.5 MHz budget because 2.0 GHz falls in the second band there, where the ring is steepest.
*   At the fast corner's band 7 code 255 (4.0 GHz, far above the use range) the divp swing was
*   0.28 V before the tail switches, under the CML interface's 0.3 V. With them (hand runs of the
*   tuning bench's deck, 7 to 14 ns, cycle by cycle, divp and divn) the least single-ended swing
*   is at band 7 code 255 at every corner: 308.4 / 300.3 / 313.5 mV at tt / slow / fast (band 0
*   code 0: 431 / 407 / 453 mV); the 5.4 fF wire estimate of the top netlist moves it by under
*   0.5 mV. Output impedance of divp at the disabled operating point, 1 to 4 GHz: 195 to 210 /
*   263 to 282 / 132 to 142 ohm.
*   Mismatch is not simulated.

.subckt dco_stage vcc vss inp inn op on tm tc
XRa vcc op vss rppd w=1u l=9u
XRb vcc on vss rppd w=1u l=9u
XQ1 on inp tm vss npn13G2 selft=0
XQ2 op inn tm vss npn13G2 selft=0
XQ3 on op tc vss npn13G2 selft=0
XQ4 op on tc vss npn13G2 selft=0
.ends dco_stage

.subckt dco_tail vss gm gc tm tc en
XQm tm gm em vss npn13G2 selft=0
XRm em sm vss rppd w=1u l=12u
XSm sm en vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMc tc gc sc vss sg13_hv_nmos w=20u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSc sc en vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends dco_tail

.subckt dco_buf vdd vss in out
XC in g cap_cmim w=4u l=4u
XRf g x vss rhigh w=0.5u l=6u
XN1 x g vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1 x g vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2 y x vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP2 y x vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XN3 out y vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP3 out y vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends dco_buf

.subckt dco vcc vdd vss itune ineg en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divp divn
* ring
Xs1 vcc vss n4 p4 p1 n1 tm1 tc1 dco_stage
Xs2 vcc vss p1 n1 p2 n2 tm2 tc2 dco_stage
Xs3 vcc vss p2 n2 p3 n3 tm3 tc3 dco_stage
Xs4 vcc vss p3 n3 p4 n4 tm4 tc4 dco_stage
* tail mirrors
Xt1 vss itune ineg tm1 tc1 en dco_tail
Xt2 vss itune ineg tm2 tc2 en dco_tail
Xt3 vss itune ineg tm3 tc3 en dco_tail
Xt4 vss itune ineg tm4 tc4 en dco_tail
* mirror diodes, each with the tails' series switch as an always-on copy (gate on vdd)
XQdm itune itune edm vss npn13G2 Nx=4 selft=0
XRdm edm sdm vss rppd w=4u l=12u
XSdm sdm vdd vss vss sg13_lv_nmos w=10u l=0.13u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMdc ineg ineg sdc vss sg13_hv_nmos w=20u l=0.5u ng=2 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSdc sdc vdd vss vss sg13_lv_nmos w=10u l=0.13u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* emitter followers (stage 4's pair is the divider output)
XQe1 vcc p1 e1 vss npn13G2 selft=0
XQe2 vcc p2 e2 vss npn13G2 selft=0
XQe3 vcc p3 e3 vss npn13G2 selft=0
XQe4 vcc p4 divp vss npn13G2 selft=0
XQe5 vcc n1 e5 vss npn13G2 selft=0
XQe6 vcc n2 e6 vss npn13G2 selft=0
XQe7 vcc n3 e7 vss npn13G2 selft=0
XQe8 vcc n4 divn vss npn13G2 selft=0
XRe1 e1 vss vss rhigh w=0.5u l=3u
XRe2 e2 vss vss rhigh w=0.5u l=3u
XRe3 e3 vss vss rhigh w=0.5u l=3u
XRe4 divp vss vss rhigh w=0.5u l=3u
XRe5 e5 vss vss rhigh w=0.5u l=3u
XRe6 e6 vss vss rhigh w=0.5u l=3u
XRe7 e7 vss vss rhigh w=0.5u l=3u
XRe8 divn vss vss rhigh w=0.5u l=3u
* dummy loads for the divider input on the other followers
XCd1 e1 vss cap_cmim w=3u l=3u
XCd2 e2 vss cap_cmim w=3u l=3u
XCd3 e3 vss cap_cmim w=3u l=3u
XCd5 e5 vss cap_cmim w=3u l=3u
XCd6 e6 vss cap_cmim w=3u l=3u
XCd7 e7 vss cap_cmim w=3u l=3u
* output buffers (inverting: each takes the opposite follower)
Xb0 vdd vss e5 clk0 dco_buf
Xb1 vdd vss e6 clk1 dco_buf
Xb2 vdd vss e7 clk2 dco_buf
Xb3 vdd vss divn clk3 dco_buf
Xb4 vdd vss e1 clk4 dco_buf
Xb5 vdd vss e2 clk5 dco_buf
Xb6 vdd vss e3 clk6 dco_buf
Xb7 vdd vss divp clk7 dco_buf
* enable
XNi enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* start-up: while disabled, a weak hv pull-down holds p1 below n1, so the ring leaves its
* balanced point the moment it is enabled; dummies of the same device on the other seven ring
* nodes, gates at vss, keep every node equally loaded
XMku p1 enb vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd2 p2 vss vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd3 p3 vss vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd4 p4 vss vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd5 n1 vss vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd6 n2 vss vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd7 n3 vss vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMd8 n4 vss vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* wire load estimates
Cwp1 p1 vss 4f
Cwp2 p2 vss 4f
Cwp3 p3 vss 4f
Cwp4 p4 vss 4f
Cwn1 n1 vss 4f
Cwn2 n2 vss 4f
Cwn3 n3 vss 4f
Cwn4 n4 vss 4f
.ends dco
