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
* Topology
*   Ring: four stages Xs1..Xs4, stage k drives stage k+1 directly (collector to base), stage 1
*   takes stage 4's outputs crossed, so the 8 collectors p1..p4, n1..n4 are 45 degrees apart.
*   Each stage: rppd loads to vcc, main npn13G2 pair (tail node tm), cross-coupled npn13G2 pair on
*   the same loads (tail node tc).
*   Tails (matched): both tails of a stage are the same device, an npn13G2v (le = 1 um) with an
*   rppd emitter degeneration and an lv nmos switch, mirrored from two diodes of the same kind
*   (XQdm for itune, XQdc for ineg), each two tail units wide (Nx=2, the degeneration's width
*   doubled, two switches' width, always on), so each tail carries half its diode's current and
*   the four stages together twice the DAC's output. Both mirrors have one device type, one
*   degeneration and one switch, so that the share that sets the frequency is the DAC's ratio of
*   unit counts at every corner, supply and temperature: the former cross-coupled tails, short hv
*   nmos against npn main tails, moved the share by about -0.045 per volt of vcc (about -200 MHz/V
*   of pushing at 2.0 GHz) and gave the cross-coupled tails about 11 % more current than coded.
*   npn13G2v, not npn13G2: a tail sits up to 1.76 V across its collector and emitter (the
*   cross-coupled tail at the top codes at the fast corner, where its degeneration carries little
*   current), over npn13G2's 1.6 V (the kit's BVCEO 1.4 to 1.6 V) but well under npn13G2v's 2.2 V
*   (the model's vce_max); a series resistor can't bring it down at the low currents where it is
*   highest. Its lower fT is of no use in a tail. le = 1 um, not its default 2.5 um: the longer
*   device's collector capacitance on tm and tc narrowed the tuning (the fast corner's lowest
*   frequency at s = 0.45 was 1.93 GHz with le = 2.5 um, 1.65 GHz with 1 um; ideal-current deck).
*   Degeneration rppd w=1u l=4u (about 1.1 kOhm): 0.17 to 0.35 V on the main tail over the codes,
*   which reduces the tails' Vbe mismatch about sevenfold, and keeps the diodes at 0.76 to 1.19 V
*   so that the DAC keeps 1.3 V or more of compliance.
*   Each tail leg ends in an sg13_lv_nmos switch (W=10u, gate en): under the degeneration. The
*   diodes' copies are always on (gate vdd). The switches drop about 10 to 25 mV, alike in tails
*   and diodes. Their drains stay below about 0.95 V in every state (the emitter floats up to a
*   junction below the mirror line when off), so thin-oxide devices are safe there.
*   Emitter followers (dco_fol): npn13G2 with an rppd pull-down (w=0.5u l=28u, about 14.5 kOhm,
*   about 0.10 mA from about 1.5 V). Two on every ring node: one drives that phase's output
*   buffer (e1..e8), the other the divider: stage 4's pair is divp/divn (CML interface: high
*   level vcc - 0.80 to 0.85 V), the other six (g1..g3, g5..g7) are identical dummies. So every
*   ring node carries the same two follower bases and every buffer the same follower, and the
*   divider's switching input current reaches the ring only through its own followers. rppd,
*   not rhigh, for the pull-downs: rhigh's sheet moves by 2300 ppm/K (the kit's tc1) against
*   rppd's 170, so the followers' current, and with it their falling edges (slewed by that
*   current; they make every clk falling edge), hold over temperature. A follower's rising
*   edge, which makes its clk's rising edge, adds 0.1 ps of position sigma under mismatch (the
*   phase-spacing split below).
*   Output buffers (dco_buf): cap_cmim coupling (6 um x 6 um, about 55 fF), rhigh feedback
*   (w=0.5u l=30u, about 82 kOhm) self-biasing a first inverter (2/4 um), then a second inverter
*   (3/6 um) on vdd driving clkN (about 20 fF in the bench). Two inversions, so clkN follows its
*   own phase: clk0 rises with p1, clk1 with p2, clk2 with p3, clk3 with p4, clk4..clk7 with
*   n1..n4. The input's high-pass corner (1 + A) / (2 pi Rf (Cc + Cg)), A about 5 the first
*   inverter's gain, is about 0.2 GHz, well under the 1.6 GHz of the lowest output: the former
*   corner (18 kOhm, 25 fF, near 1 to 2 GHz) let the first inverter see a 0.15 to 0.2 V swing.
*   Now its gate swings 0.30 to 0.34 V and its output 0.8 to 1.1 V, and clkN goes rail to rail
*   at 2.0 GHz at every corner (ideal-current deck, s at 2.0 GHz, 20 fF on clkN).
*   Phase spacing under mismatch (the specification's row: 5 ps in each of ten samples at tt;
*   unmet, see the design-failure note on the phases' spacing under mismatch, third attempt):
*   the phases bench with every node along each phase's path written, its ten samples at tt
*   (2026-12-20), per-phase position sigma on this schematic / on the drawn block's extraction:
*   ring pairs' differential crossings 3.30 / 1.70 ps, single-ended ring nodes 3.42 / 2.22,
*   the buffer's first stage (follower to x) adds 1.64 / 1.16, the second inverter's threshold
*   against x's self-bias point 2.20 / 2.33; clk 2.91 / 2.72 ps, the row 4.69 to 10.14 /
*   3.39 to 10.59 ps. The row needs about 1.1 ps at clk: the ring alone is over it. The best
*   buffer tried, both inverters wider at minimum length (commented out after dco_buf, not
*   drawn), gives 2.62 to 7.23 ps on this schematic.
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
*   rest can sit at its balanced point for ever). Seven dummies of the same device, gates at vss,
*   load the other ring nodes equally.
*
* Sizes and reasons
*   Speed: the former ring (rppd l=9u, about 2.4 kOhm, 0.17 mA a stage) topped out at 2.46 GHz at
*   the slow corner, and it was RC-limited (about 23 fF a node): too little room for a drawn
*   ring's wiring. Loads now rppd w=1u l=4.5u (about 1.2 kOhm) with 0.33 mA a stage (twice the
*   DAC's 0.663 mA over four stages): the same swing, half the RC, twice the ring's power. Swing
*   at divp 0.34 to 0.41 V single-ended over the codes and corners (least at band 7 code 255:
*   349 / 337 / 357 mV at tt / slow / fast; tuning bench records, peak to peak after 6 ns).
*   Ring, follower HBTs npn13G2 Nx=1 at 0.10 to 0.33 mA, far below the high-injection knee.
*   Vce over the cycle (ideal-current deck at s = 0.43 to 0.86): main pairs, cross-coupled pairs
*   and followers under 1.3 V; main tails 1.20 to 1.63 V, cross-coupled tails 1.39 to 1.76 V
*   (npn13G2v, see Tails). The on device's base-collector junction is forward biased by the swing
*   (soft saturation), the price of direct coupling: a follower between stages would put two Vbe
*   across the off device.
*   selft=0 on every HBT (no self-heating): the kit's maintainers advise it in large circuits
*   and switched HBTs can stall a transient; each device dissipates well under 0.6 mW.
*   Junction areas: MOSFET as/ad = W x 0.34 um, ps/pd = 2 (W + 0.34 um).
*   Wires: none in this netlist. The block is drawn (layout/dco.tcl) and the sign-off simulates
*   its extraction (Magic, capacitance only) wherever it holds the dco; this schematic is what
*   the layout is matched against (LVS). The floorplan: one slice cell (a stage with its two
*   tails, its four followers, its start-up device or dummy and its two buffers) placed four
*   times as mirror images, stages 1 and 3 above a central hub and 2 and 4 below it, every HBT
*   with its emitter along y; each ring node one full-width track in the hub, entered by two
*   straight stubs, so that every node has the same wiring; each buffer's gate node between vss
*   walls (Metal3 to TopMetal1), so that no other phase couples into it. Extracted wiring
*   capacitance (total to ground and neighbours, `signoff extract signoff/dco.toml dco`,
*   2026-12-19): ring nodes 12.35 to 12.40 fF (0.4 % spread), buffer gate nodes 7.72 to 7.75 fF,
*   buffer followers 6.24 to 6.25 fF, divider and dummy followers 1.35 fF, tail nodes tm 3.68
*   and tc 3.66 fF; block 72.6 um x 213.7 um (15,510 um2). The schematic's design figures below
*   were made with an estimate of 6 fF a ring node and 1 fF a buffer follower (a 2 x 2 floorplan
*   sketch): the drawn hub costs about 6.4 fF more a node.
* Device count: ring 16 npn + 8 rppd, tails 8 npn13G2v + 8 rppd + 8 lv nmos switches, mirror
*   diodes 2 npn13G2v + 2 rppd + 2 lv nmos (always-on copies of the switches, each m=2: 4
*   devices), followers 16 npn + 16 rppd, buffers 8 x (1 cap_cmim + 1 rhigh + 4 MOS), enable
*   inverter 2 MOS, start-up pull-down and its 7 dummies 8 hv nmos: 144 instances, 146 devices
*   with the two m=2 switches counted as two each (limit 150).
*
* Measured, schematic with the 6 fF and 1 fF wire estimates (`signoff sim
*   signoff/jetrelock.toml tuning --corner C` before the block was drawn, one command for each
*   of tt, slow and fast: dco_dac biased by the bandgap block, divp/divn loading the first
*   cml_div2, codes through kit buffers, each point started from the disabled state and read 5 to
*   9 ns after):
*              fmin (b0 c0)  fmax (b7 c255)  least overlap  2.0 GHz at      kdco at 2.0 GHz
*   tt         1.252 GHz     4.255 GHz       21.4 %         band 1 c 146    2.01 MHz/LSB
*   slow       1.154 GHz     3.269 GHz       21.4 %         band 2 c 200    1.31 MHz/LSB
*   fast       1.271 GHz     5.371 GHz       21.2 %         band 0 c 224    2.94 MHz/LSB
*   Frequency rises with band and code at every corner. The former ring: fmin 1.223 / 1.002 /
*   1.395 GHz, fmax 3.216 / 2.464 / 4.074 GHz, kdco 1.20 / 0.69 / 2.03 MHz/LSB. kdco is over the
*   first-cut budget of 1.5 MHz at tt and fast (see dco_dac's header: 8 bands and 8 fine bits
*   can't hold both the range and the budget).
*   The dco alone with ideal currents of the DAC's band 1 code 146 split at tt (itune 0.3365 mA,
*   ineg 0.3266 mA, 25 fF in place of the divider) runs at 2.009 GHz (benches/dco_alone.sp).
*   Power at 2.0 GHz, tt: dco 10.47 mW with its tuning currents from vcc (benches/dco_alone.sp;
*   vcc 9.17 mW of which 1.66 mW the tuning currents, vdd 1.30 mW), against 7.99 mW for the former
*   ring: the redesign costs 2.5 mW in all. By arithmetic, not measured block by block: the
*   ring's doubled tail current about 1.7 mW and the eight dummy and divider followers 8 x 0.10 mA
*   from vcc, about 2.0 mW; the remaining -1.2 mW is what the former ring drew elsewhere and
*   this one does not (not split by device).
* Measured, the block alone (benches/dco_range.sp, ideal tuning currents at the DAC's two ends,
*   s = 0.430 and 0.800 of 0.663 mA), fmin / fmax / least divp swing: the schematic with the
*   estimates by hand; the extraction of the drawn block in `signoff run signoff/dco.toml`
*   (2026-12-19, the row alone_fmax):
*              schematic with the estimates      extracted (drawn block)          extracted / schematic
*   tt         1.250 / 4.232 GHz / 342 mV      1.017 / 3.372 GHz / 349 mV      0.814 / 0.797
*   slow       1.106 / 3.299 GHz / 368 mV      0.916 / 2.679 GHz / 376 mV      0.828 / 0.812
*   fast       1.367 / 5.286 GHz / 314 mV      1.095 / 4.139 GHz / 320 mV      0.801 / 0.783

.subckt dco_stage vcc vss inp inn op on tm tc
XRa vcc op vss rppd w=1u l=4.5u
XRb vcc on vss rppd w=1u l=4.5u
XQ1 on inp tm vss npn13G2 selft=0
XQ2 op inn tm vss npn13G2 selft=0
XQ3 on op tc vss npn13G2 selft=0
XQ4 op on tc vss npn13G2 selft=0
.ends dco_stage

.subckt dco_tail vss gm gc tm tc en
XQm tm gm em vss npn13G2v Nx=1 le=1u selft=0
XRm em sm vss rppd w=1u l=4u
XSm sm en vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XQc tc gc ec vss npn13G2v Nx=1 le=1u selft=0
XRc ec sc vss rppd w=1u l=4u
XSc sc en vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends dco_tail

.subckt dco_fol vcc vss b e
XQ vcc b e vss npn13G2 selft=0
XR e vss vss rppd w=0.5u l=28u
.ends dco_fol

.subckt dco_buf vdd vss in out
XC in g cap_cmim w=6u l=6u
XRf g x vss rhigh w=0.5u l=30u
XN1 x g vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1 x g vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2 out x vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP2 out x vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
.ends dco_buf

* An alternative buffer (not drawn, not in the LVS'd schematic): the phase-spacing study's best
* candidate (the third attempt of the design-failure note on the phases' spacing under mismatch).
* Both inverters wider at minimum length, in fingers of 2 um (nmos) and 2 um (pmos) for the
* first, 3 um for the second, so that each finger is drawn, and extracted, as its own device:
* four times the first inverter's area halves its threshold mismatch (the kit's sigma of Vt falls
* with the root of the area; a longer channel, tried before, slows x and went the wrong way),
* and its four times the drive steepens x, which, with twice the second inverter's area, cuts
* the second inverter's part from 2.20 to 1.32 ps. The row's ten samples at tt on the schematic
* (`signoff sim signoff/jetrelock.toml phases --corner tt --samples 10 --schematic` with this
* buffer in place, 2026-12-20, 13 minutes): 2.62 to 7.23 ps, 7 over 5 ps (the drawn schematic
* 4.69 to 10.14, 9 over); clk position sigma 2.60 ps against 2.91. On the extraction
* with its buffer transistors widened in place (the drawn wiring kept, an estimate): 3.04 to
* 7.94 ps against 3.39 to 10.59. Costs 1.5 mW of vdd (3.64 against 2.14 mW for the block's vdd
* at 2.0 GHz, tt), loads the followers (the same share runs 0.7 % slower) and moves the tuning
* at tt on the schematic from 1.7035 / 5.3743 GHz and 21.82 % least overlap to 1.7058 /
* 5.1513 GHz and 21.07 %. Still over the row's 5 ps in 7 of 10 samples: the ring's own scatter
* has to come down as well.
*.subckt dco_buf vdd vss in out
*XC in g cap_cmim w=6u l=6u
*XRf g x vss rhigh w=0.5u l=30u
*XN1 x g vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
*XP1 x g vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
*XN2 out x vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u
*XP2 out x vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u
*.ends dco_buf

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
* mirror diodes: two tail units each (Nx=2, half the degeneration, two switches' width, always
* on), so that each tail carries half its diode's current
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
* divider followers: stage 4's pair drives divp/divn, identical dummies on the other six nodes
Xg1 vcc vss p1 g1 dco_fol
Xg2 vcc vss p2 g2 dco_fol
Xg3 vcc vss p3 g3 dco_fol
Xg4 vcc vss p4 divp dco_fol
Xg5 vcc vss n1 g5 dco_fol
Xg6 vcc vss n2 g6 dco_fol
Xg7 vcc vss n3 g7 dco_fol
Xg8 vcc vss n4 divn dco_fol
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
.ends dco
