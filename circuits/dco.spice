* dco: 4-stage differential CML ring oscillator with its 8 output buffers (schematic)
*
* Ports: vcc vdd vss itune ineg en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divp divn
*   Change to the planned port list: `ineg` is added after `itune`. The ring is tuned by steering
*   a constant total tail current between a main (switching) pair and a cross-coupled
*   (negative-resistance) pair in every stage; `itune` feeds the main pairs' tail mirror and `ineg`
*   the cross-coupled pairs' tail mirror. Both are currents that dco_dac sources into this block.
*   More current in itune (and less in ineg) means a higher frequency.
*
* Where the tuning comes from
*   A plain resistively loaded CML stage hardly tunes with its tail current. The cross-coupled
*   pair's negative conductance cancels part of the load and stretches each transition; with the
*   sum of the two tails constant, the share s = itune / (itune + ineg) sets the frequency, and
*   the constant sum keeps the swing nearly constant over the codes. The tuning is continuous
*   through s = 0.5 (below it the stages switch as relaxation latches, each main pair overturning
*   a latched cross-coupled pair only as its input's full swing arrives); with ideal tail currents
*   a stage stops switching near s = 0.40 (fast corner). dco_dac spans s = 0.43 to 0.80.
*
* Topology (the fourth design: the ring at twice its current and charge, larger buffers; see the
* design-failure note on the phases' spacing under mismatch, fourth attempt)
*   Ring: four stages Xs1..Xs4, stage k drives stage k+1 directly (collector to base), stage 1
*   takes stage 4's outputs crossed, so the 8 collectors p1..p4, n1..n4 are 45 degrees apart.
*   Each stage: rppd loads to vcc, main npn13G2 pair (tail node tm), cross-coupled npn13G2 pair on
*   the same loads (tail node tc).
*   Tails (matched): both tails of a stage are the same device, an npn13G2v Nx=2 (le = 1 um) with
*   an rppd emitter degeneration (w=2u l=4u) and an lv nmos switch (W=20u), mirrored from two
*   diodes of exactly that device (XQdm for itune, XQdc for ineg; their switches always on), so
*   each tail carries its diode's current, each stage the DAC's whole output (0.663 mA at the
*   bandgap's nominal reference) and the four stages four times it. Both mirrors have one device
*   type, one degeneration and one switch, so that the share that sets the frequency is the DAC's
*   ratio of unit counts at every corner, supply and temperature: the former cross-coupled tails,
*   short hv nmos against npn main tails, moved the share by about -0.045 per volt of vcc (about
*   -200 MHz/V of pushing at 2.0 GHz) and gave the cross-coupled tails about 11 % more current
*   than coded.
*   npn13G2v, not npn13G2: a tail sits up to 1.76 V across its collector and emitter (the
*   cross-coupled tail at the top codes at the fast corner, where its degeneration carries little
*   current), over npn13G2's 1.6 V (the kit's BVCEO 1.4 to 1.6 V) but well under npn13G2v's 2.2 V
*   (the model's vce_max); a series resistor can't bring it down at the low currents where it is
*   highest. Its lower fT is of no use in a tail. le = 1 um, not its default 2.5 um: the longer
*   device's collector capacitance on tm and tc narrowed the tuning (the fast corner's lowest
*   frequency at s = 0.45 was 1.93 GHz with le = 2.5 um, 1.65 GHz with 1 um; ideal-current deck,
*   the former ring).
*   Degeneration rppd w=2u l=4u (about 0.55 kOhm) at twice the former current, so the same drop
*   as the former ring's 1 um wide one (0.17 to 0.35 V on the main tail over the codes, the
*   diodes at 0.76 to 1.19 V, so the DAC keeps 1.3 V or more of compliance: the former ring's
*   figures, not measured again on this one); it reduces the tails' Vbe mismatch about sevenfold. Each tail leg ends in an sg13_lv_nmos switch (W=20u, four fingers of 5 um, gate
*   en) under the degeneration, twice the former width for twice the current; the diodes' copies
*   (two of W=10u each, gate vdd) are always on. The switches drop about 10 to 25 mV, alike in
*   tails and diodes. Their drains stay below about 0.95 V in every state (the emitter floats up
*   to a junction below the mirror line when off), so thin-oxide devices are safe there while
*   vdd is up (with vdd absent and vcc up they are not: see the notes on the supply order).
*   Emitter followers (dco_fol): npn13G2 with an rppd pull-down (w=1.45u l=28u, about 5 kOhm,
*   about 0.30 mA from about 1.5 V), one on every ring node, driving that phase's output buffer
*   (e1..e8): three times the former current, for the first inverter's larger gate behind the
*   20 um capacitor. Stage 4's pair also drives the divider through followers of its own
*   (dco_div: the same HBT, pull-down w=0.5u l=28u, about 0.10 mA; divp/divn, CML interface:
*   high level vcc - 0.80 to 0.85 V), so the divider's switching input current reaches the ring
*   only through them. The other six ring nodes carry a matched wiring load in place of a
*   divider follower's base, and the seven nodes without the start-up device one in place of its
*   drain (drawn as wiring to vss: every node carries the same charge; the former six dummy
*   followers and seven start-up dummies cost 1.5 mW of vcc and 19 of the 150 devices). rppd,
*   not rhigh, for the pull-downs: rhigh's sheet moves by 2300 ppm/K (the kit's tc1) against
*   rppd's 170, so the followers' current, and with it their falling edges (slewed by that
*   current; they make every clk falling edge), hold over temperature.
*   Output buffers (dco_buf): cap_cmim coupling (20 um x 20 um, about 0.6 pF), rhigh feedback
*   (w=0.5u l=4u, about 11 kOhm) self-biasing a first inverter (nmos 12 um, pmos 24 um, both at
*   L = 0.26 um), then a second inverter (nmos 3 um, pmos 12 um at L = 0.13 um) on vdd driving clkN
*   (about 20 fF in the bench). Two inversions, so clkN follows its own phase: clk0 rises with
*   p1, clk1 with p2, clk2 with p3, clk3 with p4, clk4..clk7 with n1..n4. The input's high-pass
*   corner (1 + A) / (2 pi Rf (Cc + Cg)), A about 5 the first inverter's gain, is about 0.15 GHz,
*   well under the 1.6 GHz of the lowest output. The first inverter's area (its nmos threshold
*   was the largest term of the spacing's scatter) and the second inverter's pmos in four
*   separately drawn fingers of 3 um (the kit's fixed per-device dW and dL average over separate
*   devices, not within one) are the buffer's part of the phase-spacing design; the buffers'
*   MOSFETs are all drawn in fingers of 3 um, each extracted as a device of its own (LVS adds
*   them).
*   Phase spacing under mismatch (the specification's row: 5 ps in each of ten samples at tt):
*   met on the drawn block's extraction: 1.78 to 4.21 ps, all ten samples within 5 ps (samples 1
*   to 10: 4.21, 3.50, 3.40, 2.34, 3.18, 1.78, 3.07, 3.33, 2.35, 3.92 ps; s at 2.0 GHz 0.526 to
*   0.550; `signoff sim signoff/jetrelock.toml phases --corner tt`, 2026-12-21). The third
*   design's drawn block gave 3.39 to 10.58 ps, 7 over. The split along each phase's path (the
*   same ten samples rerun at their shares with the inner nodes written, `python3 -m
*   measure.phases split`; position sigma pooled, ps): ring nodes 1.82, ring differential
*   crossings 1.59, follower stage 0.47, coupling 0.33, first inverter 1.09, second inverter
*   0.45; clk 1.44 (spacing rms 1.87; the third design: clk 2.72, spacing rms 4.03). The
*   largest part left is the ring's own crossings. The same runs' mean supply power over 8 to
*   18 ns at 2.0 GHz: vdd 4.21 mW (with the bench's eight kit load buffers), vcc 14.70 mW (with
*   the ideal tuning currents' 1.66 mW), against 2.18 / 9.17 mW for the third design.
*   Enable: en (1.2 V logic, high = run) opens the eight tail switches when low: the ring stops
*   with its collectors at vcc (the buffers stay self-biased), while dco_dac keeps sourcing
*   itune and ineg into the two mirror diodes, which stay biased. So nothing in the DAC moves on
*   enable. A first cut pulled both mirror lines to vss through thin-oxide devices instead, which
*   put the DAC's sources into triode and kicked its shared gate line on every enable: a 1.5 %
*   frequency creep over tens of nanoseconds (see the design-failure note on the closed loop's
*   preset settling).
*   Start-up: while disabled, a weak sg13_hv_nmos (0.3/2 um, gate enb from an lv inverter on en)
*   pulls p1 about 8 mV below n1 through its load, so the ring leaves its balanced point as soon
*   as it is enabled, with no help from the bench (in a simulator a symmetric ring enabled from
*   rest can sit at its balanced point for ever). The other seven nodes carry a matched wiring
*   load in its place (above).
*
* Sizes and reasons
*   Speed and charge: loads rppd w=2u l=4.5u (about 0.6 kOhm) with 0.663 mA a stage, twice the
*   former ring's current at the same swing, with about 24 fF more wiring on every ring node
*   (drawn: a Metal3 plate between vss plates): twice the ring's charge at the same swing and
*   frequency, which halves the relative weight of the pairs' junction-charge mismatch (the kit
*   draws every HBT's area, and in VBIC its charges, with 10 % sigma whatever its size) and of the
*   ring's noise. Swing at divp 0.32 to 0.37 V single-ended at the top share over the corners
*   (the block alone, below: 347 / 369 / 319 mV at tt / slow / fast).
*   Ring, follower HBTs npn13G2 Nx=1 at 0.10 to 0.53 mA (a main pair's device at s = 0.80).
*   Vce over the cycle (ideal-current deck at s = 0.43 to 0.86, the former ring at half the
*   current and the same swing): main pairs, cross-coupled pairs and followers under 1.3 V; main
*   tails 1.20 to 1.63 V, cross-coupled tails 1.39 to 1.76 V (npn13G2v, see Tails); not run
*   again on this ring. The on device's base-collector junction is forward biased by the swing
*   (soft saturation), the price of direct coupling: a follower between stages would put two Vbe
*   across the off device.
*   selft=0 on every HBT (no self-heating): the kit's maintainers advise it in large circuits
*   and switched HBTs can stall a transient; each device dissipates under 1 mW.
*   Junction areas: MOSFET as/ad = W x 0.34 um, ps/pd = 2 (W + 0.34 um).
*   Wires: none in this netlist. The block is drawn (layout/dco.tcl) and the sign-off simulates
*   its extraction (Magic, capacitance only) wherever it holds the dco; this schematic is what
*   the layout is matched against (LVS). The floorplan: three slice cells (a stage with its two
*   tails, its two followers and its two buffers; stage 1's also holds the start-up device and
*   stage 4's the divider followers, every other node a matched load) placed as mirror images,
*   stages 1 and 3 above a central hub and 2 and 4 below it, every HBT with its emitter along y;
*   each ring node one full-width track in the hub, entered by two straight stubs, so that every
*   node has the same wiring; each buffer's gate node between vss walls (Metal3 to TopMetal1),
*   so that no other phase couples into it. Extracted wiring capacitance (total to ground and
*   neighbours, `signoff extract signoff/dco.toml dco`, 2026-12-21): ring nodes 35.88 to 37.99 fF
*   (p4, n4 35.88 and 35.95 with the divider followers, p1 37.71 with the start-up device, the
*   other five 37.89 to 37.99: with the devices' own 2.0 and 0.2 fF, 37.88 to 37.99 fF, 0.3 %),
*   buffer gate nodes 22.21 to 22.23 fF, buffer followers 9.95 fF, divider followers 1.46 fF,
*   tail nodes tm 4.46 and tc 4.42 fF; block 117.6 um x 239.4 um (28,150 um2).
* Device count: ring 16 npn + 8 rppd, tails 8 npn13G2v + 8 rppd + 8 lv nmos switches, mirror
*   diodes 2 npn13G2v + 2 rppd + 2 lv nmos (always-on copies of the switches, each m=2: 4
*   devices), buffer followers 8 npn + 8 rppd, divider followers 2 npn + 2 rppd, buffers 8 x
*   (1 cap_cmim + 1 rhigh + 4 MOS), enable inverter 2 MOS, start-up pull-down 1 hv nmos: 125
*   instances, 127 devices with the two m=2 switches counted as two each (limit 150).
*
* Measured, the drawn block's extraction (`signoff sim signoff/jetrelock.toml tuning --corner C`,
*   one command for each of tt, slow and fast, 2026-12-21: dco_dac biased by the bandgap block,
*   divp/divn loading the first cml_div2, codes through kit buffers, each point started from the
*   disabled state and read 5 to 9 ns after, the deck with its rshunt option; the tuning curves
*   in docs/dco_tuning.png, `python3 -m measure.tuning --plot` on these three runs):
*              fmin (b0 c0)  fmax (b7 c255)  least overlap  kdco at 2.0 GHz        pushing
*   tt         1.175 GHz     3.775 GHz       21.23 %        1.587 MHz/LSB, band 2  +12.7 MHz/V
*   slow       1.137 GHz     3.090 GHz       21.17 %        1.187 MHz/LSB, band 3  +12.2 MHz/V
*   fast       1.158 GHz     4.491 GHz       21.05 %        2.087 MHz/LSB, band 1  +5.4 MHz/V
*   (the third design: fmin 1.017 / 0.954 / 1.014 GHz, fmax 3.388 / 2.651 / 4.198 GHz, kdco
*   1.47 MHz/LSB at tt and 2.05 at fast). The slow corner's top is over 3.0 GHz. The trim's secant at tt
*   (band 2, codes 32 and 224: 1.94061 and 2.24473 GHz, the same deck at those two codes):
*   1.584 MHz/LSB. The IP at tt with this block: 24.10 mW, locked in 10 reference cycles (`signoff
*   sim signoff/jetrelock.toml loop --corner tt`, 2026-12-21; the third design's 16.46 mW).
* Measured, the block alone (benches/dco_range.sp, ideal tuning currents at the DAC's two ends,
*   s = 0.430 and 0.800 of 0.663 mA), fmin / fmax / least divp swing, the extraction of the drawn
*   block in `signoff run signoff/dco.toml` (2026-12-21, the row alone_fmax):
*   tt 1.173 / 3.774 GHz / 347 mV, slow 1.092 / 3.124 GHz / 369 mV, fast 1.228 / 4.466 GHz /
*   319 mV (the third design: 1.017 / 3.372, 0.916 / 2.679, 1.095 / 4.139 GHz).

.subckt dco_stage vcc vss inp inn op on tm tc
XRa vcc op vss rppd w=2u l=4.5u
XRb vcc on vss rppd w=2u l=4.5u
XQ1 on inp tm vss npn13G2 selft=0
XQ2 op inn tm vss npn13G2 selft=0
XQ3 on op tc vss npn13G2 selft=0
XQ4 op on tc vss npn13G2 selft=0
.ends dco_stage

.subckt dco_tail vss gm gc tm tc en
XQm tm gm em vss npn13G2v Nx=2 le=1u selft=0
XRm em sm vss rppd w=2u l=4u
XSm sm en vss vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XQc tc gc ec vss npn13G2v Nx=2 le=1u selft=0
XRc ec sc vss rppd w=2u l=4u
XSc sc en vss vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends dco_tail

.subckt dco_fol vcc vss b e
XQ vcc b e vss npn13G2 selft=0
XR e vss vss rppd w=1.45u l=28u
.ends dco_fol

.subckt dco_div vcc vss b e
XQ vcc b e vss npn13G2 selft=0
XR e vss vss rppd w=0.5u l=28u
.ends dco_div

.subckt dco_buf vdd vss in out
XC in g cap_cmim w=20u l=20u
XRf g x vss rhigh w=0.5u l=4u
XN1 x g vss vss sg13_lv_nmos w=12u l=0.26u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XP1 x g vdd vdd sg13_lv_pmos w=24u l=0.26u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XN2 out x vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP2 out x vdd vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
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
* mirror diodes: the tails' own device (Nx=2, the same degeneration, two switches' width, always
* on), so that each tail carries its diode's current
XQdm itune itune edm vss npn13G2v Nx=2 le=1u selft=0
XRdm edm sdm vss rppd w=2u l=4u
XSdm sdm vdd vss vss sg13_lv_nmos w=10u l=0.13u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XQdc ineg ineg edc vss npn13G2v Nx=2 le=1u selft=0
XRdc edc sdc vss rppd w=2u l=4u
XSdc sdc vdd vss vss sg13_lv_nmos w=10u l=0.13u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* buffer followers, one on every ring node
Xf1 vcc vss p1 e1 dco_fol
Xf2 vcc vss p2 e2 dco_fol
Xf3 vcc vss p3 e3 dco_fol
Xf4 vcc vss p4 e4 dco_fol
Xf5 vcc vss n1 e5 dco_fol
Xf6 vcc vss n2 e6 dco_fol
Xf7 vcc vss n3 e7 dco_fol
Xf8 vcc vss n4 e8 dco_fol
* divider followers on stage 4's pair (the other six nodes carry a matched wiring load instead)
Xg4 vcc vss p4 divp dco_div
Xg8 vcc vss n4 divn dco_div
* output buffers (two inversions: each takes the follower of its own phase)
Xb0 vdd vss e1 clk0 dco_buf
Xb1 vdd vss e2 clk1 dco_buf
Xb2 vdd vss e3 clk2 dco_buf
Xb3 vdd vss e4 clk3 dco_buf
Xb4 vdd vss e5 clk4 dco_buf
Xb5 vdd vss e6 clk5 dco_buf
Xb6 vdd vss e7 clk6 dco_buf
Xb7 vdd vss e8 clk7 dco_buf
* enable
XNi enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* start-up: while disabled, a weak hv pull-down holds p1 below n1, so the ring leaves its
* balanced point the moment it is enabled (the other seven nodes carry a matched wiring load)
XMku p1 enb vss vss sg13_hv_nmos w=0.3u l=2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends dco
