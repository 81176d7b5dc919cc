* dco_dac: segmented current-steering tail-current DAC for the dco (schematic)
*
* Ports: vcc vdd vss ib b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 l0 l1 l2 l3
*        itune ineg en
*   Changes to the planned port list:
*   - `ineg` after `itune`: every cell steers its current either to itune (the ring's main pairs)
*     or to ineg (the ring's cross-coupled pairs); the sum is constant and only the split tunes
*     the ring (see the dco header). A set bit sends the cell's current to itune: higher band and
*     higher fine code mean a higher frequency.
*   - `vdd` after `vcc`: each cell makes the complement of its 1.2 V bit with an sg13_hv inverter
*     on vdd, so that both switches of the steering pair swing 0 to vdd. With one gate on a fixed
*     reference instead, every turn-on had to lift the cell's common node by about 0.5 V with the
*     cell's own current and a code step took 2.2 to 2.4 ns to settle (see the design-failure note
*     on the DAC's settling).
*   - `en` after `ineg` (1.2 V CMOS, high = ring on: the logic's en_dco): it drives only the
*     gate-line filter's bypass (below); the DAC's currents flow in every state. The dco disables
*     its ring with switches in its own tail legs (see the dco header). The DAC's first enable
*     shunted itune and ineg to vss: the source units fell into triode while disabled and, on
*     enable, their drains' swing kicked the shared gate line, whose recovery made the frequency
*     creep by about 1.5 % over tens of nanoseconds (see the design-failure note on the closed
*     loop's preset settling); this one moves no source out of saturation.
*
* Topology (every device sg13_hv)
*   Reference: ib is a 150 uA current that the bandgap sinks out of this node; XMr, an hv PMOS
*   diode to vcc made of 1016 unit devices, holds it. Every current source is the unit device
*   (W=0.5u L=1u, 150 uA / 1016 = 0.148 uA) repeated m times with its gate on the gate line pg
*   (ib through the filter below), so all ratios
*   are device counts: fixed main part 1932 units (always to itune), fixed cross-coupled part 898
*   units (always to ineg), bands b0 b1 b2 = 201, 402, 804 units, thermometer cells t0..t14 = 16
*   units each, LSB cells l0..l3 = 1, 2, 4, 8 units. Total 4492 units = 0.663 mA, split between
*   itune and ineg: itune share from 1932/4492 = 0.430 (band 0, code 0) to 3594/4492 = 0.800
*   (band 7, code 255). Band step 201 units against a fine range of 255 units: 21% overlap of
*   adjacent bands where the tuning is linear.
*   The share's ends follow the ring (see the dco header): at 0.43 the fast corner runs at about
*   1.3 GHz, 0.03 above the share where its stages latch (about 0.40 with ideal tail currents);
*   at 0.80 the slow corner runs at about 3.3 GHz. The fixed cross-coupled part (20 % of the
*   total) keeps the ineg mirror at 0.13 mA or more at every code.
*   Cell: source XMs, steering pair XMa (gate bit, drain ineg) and XMb (gate bitb, drain itune),
*   inverter XNi/XPi on vdd making bitb. The conducting switch has its gate at 0 V and its source
*   near the dco's mirror diode (about 1.0 V), the other one a gate at vdd and a negative Vsg: fully
*   off at every corner, and the common node hardly moves when the cell switches.
*   No enable: itune and ineg always flow into the dco's two mirror diodes, which stay biased
*   while the ring is disabled, so every source stays in saturation in every state (enabled,
*   disabled, any code): every source's Vsd is 1.3 V or more over the codes and corners, far
*   above the saturation voltage of a unit near threshold; the diodes sit at 0.76 to 1.19 V (DC
*   runs with the bandgap and the dco, bands 0 and 7, schematic; before the ring's redesign for
*   its extraction they sat at 0.58 to 1.42 V) and
*   move by 2.2 mV at
*   most between disabled and running (DC runs with the bandgap and the dco, schematic). The
*   DAC's 0.66 mA flows into the diodes while disabled, to be revisited with the standby
*   controller.
*
* Sizes and reasons
*   Unit current: the LSB is 1/4492 of the total, the share span (0.37) over 8 bands with 21 %
*   overlap and 255 fine codes. The ring moves 6 to 13 GHz per unit of itune share near 2.0 GHz
*   (slow to fast), so the LSB moves 2.0 GHz by 1.3 MHz at slow, 2.0 at tt and about 2.9 at fast:
*   over the first-cut budget of 1.5 MHz at tt and fast. The budget and the range can't both be
*   met with 8 bands and 8 fine bits: a fixed share moves the ring's frequency by a factor of
*   1.54 from slow to fast, so covering 1.5 GHz at fast and 3.0 GHz at slow spans 1.5 to 3.3 GHz
*   at slow and 1.3 to 5.3 GHz at fast, over 1662 codes; a fourth band bit would halve it. The
*   total (0.663 mA) is set by settling: the dco's mirrors double it into the four stages.
*   Gate line: the line (ib and, through the filter's bypass, pg) holds every unit's gate (5,508
*   units with the reference) and is driven by the reference diode alone, so its time constant
*   while bypassed is C/gm of that diode. With the first
*   units (W=1u L=2u, 261 in the reference, 50 uA) it was 48 ns at tt (AC run below), too slow
*   for the relock budget. The unit is now W=0.5u L=1u, the same W/L and so the same overdrive
*   (Vsg about 0.76 V at tt, 1 V of headroom left), a quarter of the gate area; and the bandgap
*   sinks 150 uA into a reference diode three times as large, three times the gm at the same
*   current density. Time constant now 4.3 to 7.0 ns over the codes and corners (figures below).
*   What it costs:
*     matching: sigma(dVt) scales with 1/sqrt(WL); a quarter of the area doubles it, from about
*     3.2 mV to 6.4 mV a unit (the kit's hv PMOS mismatch coefficient, 4.5 mV um). At the unit's
*     gm/I (about 11 /V) a unit's current spreads by about 7 % (was 3.5 %): 1.75 % for a 16-unit
*     thermometer cell (0.28 LSB), about 0.39 LSB for the largest binary-to-thermometer
*     transition (one t cell against the 15 LSB units; was 0.19 LSB), about one unit (0.5 %) for
*     the smallest band cell, far inside the 54 units of band overlap. Mismatch is not simulated.
*     output resistance: L=1u halves it; the total varies by 0.4 % over the codes (0.7027 mA at
*     band 0 code 0, 0.7001 mA at band 7 code 255, tt), harmless to the ratios.
*     power: 0.1 mA more reference current from vcc, 0.25 mW (the bandgap's ib_dac mirror is
*     three devices instead of one).
*   Switch PMOS L=0.45u; W 1u (l cells), 2u (t cells), 10u m=4/8/16 (bands). Inverters hv NMOS
*   W = winv, hv PMOS 2 winv, L=0.45u: winv 0.5u, 2u/4u/8u for the bands' wide switches.
*   Junction areas: as/ad = W x 0.34 um, ps/pd = 2 (W + 0.34 um), per device of an m array.
*   No wire-load estimate inside: the DAC's nodes are bias lines, not signal nets; the DAC's
*   settling with the dco's mirror is measured (benches/dco_settle.sp).
*
*   Gate-line filter: the reference diode's node ib no longer holds the units' gates directly:
*   XRf (rppd w=0.5u l=2000u, about 1.0 Mohm) runs from ib to the units' gate line pg, and XCf
*   (cap_cmim 50 x 50 um, 3.75 pF) holds pg to vcc beside the units' own gates (about 7 pF): a
*   low-pass of about 10 us (pg's relaxation in a lean deck at fast, about 16 kHz), far under
*   the loop's bandwidth (1.5 to 3.5 MHz), on the noise that the bandgap's output mirrors and
*   the reference diode put on the line, which was 75 % of the DAC path's noise at 1 MHz (see
*   the noise notes). No DC current flows in XRf, so pg sits at ib's voltage and every current
*   and every source's saturation is as before. The noise of XRf itself reaches the units below
*   the corner, where the loop takes it out: R against C was chosen by the DAC's noise weighted
*   through the untrimmed slow loop (lean .noise decks, 2026-12-21: 3.10 ps without the filter,
*   2.12 ps with 0.5 Mohm and 7.5 pF, 2.11 ps with this 1.0 Mohm and 3.75 pF, 2.05 ps for an
*   ideal filter, whose rest is the units' own noise; the model bench's budget is in the noise
*   notes). cap_cmim, not a MOS capacitor: the units' gates sit 0.7 to 0.8 V below vcc, near
*   an hv PMOS's threshold, where a PMOS capacitor to vcc is in weak inversion (a fraction of
*   its oxide capacitance, and bias dependent), and an NMOS capacitor to vss would put every
*   vcc ripple above the corner onto the units' Vsg (11 /V of current); the MIM is linear, sits
*   in the upper metals over the unit array, and its lower plate is on vcc. C is kept small
*   against the units' own 7 pF so that the bypassed line still settles in the bias wait:
*   more C slows the reference diode's settling, which sets it.
*   Bypass: while en is low (ring off: reset, BIAS, standby, failure) XMsw (hv PMOS W=40u
*   L=0.45u) shorts XRf, so that the line settles through the diode as without the filter. Its
*   gate sw swings 0 to vcc: XMn (hv NMOS, gate en) pulls x low when en is high, XRx (rhigh
*   400 kohm) pulls it to vcc when en is low; two hv inverters on vcc make sw = not x and swb =
*   not sw. When en rises, sw rises first (XMsw off) and then swb falls, turning on XMdm (hv
*   PMOS W=22.4u, drain and source on pg), which takes from pg the charge that XMsw's channel
*   and overlap leave on it: without XMdm the step on pg is about +1 mV (1 % of every current,
*   decaying over 10 us). Its width, 0.56 of XMsw's, was set by the lean deck at tt, slow and
*   fast (the step on pg after the switching within -0.06 to +0.03 mV over the three corners,
*   0.07 % of the currents at most, 2026-12-21). The x node draws 6 uA from vcc through XRx while
*   en is high (15 uW), none while low.
*   Figures of the bypassed line and the switching: the DAC's notes below and the dco header.

* Device count: 1 reference, 2 fixed sources, 22 cells x 5 (source, two switches, inverter),
*   the filter 10 (XRf, XCf, XMsw, XMdm, XMn, XRx, two inverters of 2): 123 devices (113 before
*   the filter).
*
* Measured (schematic)
*   Gate-line time constant: 1 uA of AC current into ib beside the bandgap's 150 uA, with the dco
*   enabled at its DC point; tau = 1/(2 pi f3dB) of the ib node's impedance (scratch AC deck
*   with the bandgap, dco_dac and dco):
*              band 0 code 0   band 3 code 128   band 7 code 255
*   tt         5.2 ns          5.3 ns            5.5 ns
*   slow       6.8 ns          6.9 ns            7.0 ns
*   fast       4.3 ns          4.3 ns            4.6 ns
*   (with the present 1016-unit reference and 4492 units; with the former 783-unit reference and
*   3584 units: 4.7 / 5.0 / 5.7 ns at tt, 6.1 / 6.4 / 7.1 at slow, 3.9 / 4.2 / 4.8 at fast)
*   (the same deck with the first units, W=1u L=2u and 50 uA: 48 ns at tt, band 2 code 128).
*   (these AC figures are of the line before the gate-line filter, ib and the units' gates one
*   node: the bypassed line of today.)
*   Gate-line filter (schematic, lean transient decks by hand, 2026-12-21: the bandgap block with
*   its three ib_div diodes, this DAC at band 4 code 128 into fixed 1.0 V / 0.9 V, vcc and vdd
*   ramped from 0 V in 100 ns, en low until 400 ns; tt / slow / fast at 27 / 125 / -40 C):
*     the DAC's total current within 0.05 % of its value before en rises 83 / 124 / 70 ns after
*     vcc is final (47 / 121 / 28 ns without the filter; within 0.1 %: 75 / 110 / 62 ns against
*     41 / 48 / 13 ns);
*     en rising (the switching): the total current 20 ns later +0.059 / -0.047 / -0.055 % off
*     its value before, 1 us later +0.013 / -0.038 / -0.035 % (pg - ib -0.012 / +0.049 /
*     +0.027 mV, relaxing through XRf over about 10 us); 190 ns after en rises itune and ineg
*     lie within +0.027 / -0.046 / -0.044 % of the unfiltered DAC's in the same deck;
*     a 64-code step (four thermometer cells) moves pg by 3 uV or less (0.003 % of the currents);
*     DC: itune and ineg within 0.01 % of the unfiltered DAC's (slow, 125 C: pg 9 uV above ib
*     with a 0.5 Mohm filter resistor, from leakage into pg).
*   Tuning bench at tt with the filter (`signoff sim signoff/jetrelock.toml tuning --corner tt`,
*   the dco extracted, 2026-12-21): fmin 1.0168 GHz, fmax 3.3832 GHz, least band overlap
*   21.41 %, kdco 1.512 MHz/LSB (the CI script's run of e980194, before the filter: 1.017,
*   3.388 GHz, 21.52 %). The model bench at slow: the noise notes.
*   Tuning, settling and power: see the dco header (figures of dco with dco_dac).

.subckt dco_dac_cell vcc vdd vss pg bit itune ineg mu=1 wsw=1u msw=1 winv=0.5u
XMs s pg vcc vcc sg13_hv_pmos w=0.5u l=1u m={mu} as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa ineg bit s vcc sg13_hv_pmos w={wsw} l=0.45u m={msw} as={wsw*0.34u} ad={wsw*0.34u} ps={2*wsw+0.68u} pd={2*wsw+0.68u}
XMb itune bitb s vcc sg13_hv_pmos w={wsw} l=0.45u m={msw} as={wsw*0.34u} ad={wsw*0.34u} ps={2*wsw+0.68u} pd={2*wsw+0.68u}
XNi bitb bit vss vss sg13_hv_nmos w={winv} l=0.45u as={winv*0.34u} ad={winv*0.34u} ps={2*winv+0.68u} pd={2*winv+0.68u}
XPi bitb bit vdd vdd sg13_hv_pmos w={2*winv} l=0.45u as={winv*0.68u} ad={winv*0.68u} ps={4*winv+0.68u} pd={4*winv+0.68u}
.ends dco_dac_cell

.subckt dco_dac vcc vdd vss ib b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 l0 l1 l2 l3 itune ineg en
* reference diode, 1016 units
XMr ib ib vcc vcc sg13_hv_pmos w=0.5u l=1u m=1016 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gate-line filter: ib to the units' gate line pg, held to vcc; bypassed while en is low
* (XRf's terminals are written pg, ib: with ib, pg the tuning deck's KLU operating point at tt,
* band 2 code 0 failed; the same resistor the other way round converges, see the design-failure
* note on the tuning deck's operating point with the filter)
XRf pg ib vss rppd w=0.5u l=2000u
XCf pg vcc cap_cmim w=50u l=50u
XMn x en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRx vcc x vss rhigh w=0.5u l=147u
XP1 sw x vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 sw x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 swb sw vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 swb sw vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsw ib sw pg vcc sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMdm pg swb pg vcc sg13_hv_pmos w=22.4u l=0.45u as=7.616p ad=7.616p ps=45.48u pd=45.48u
* fixed parts
XMfm itune pg vcc vcc sg13_hv_pmos w=0.5u l=1u m=1932 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfc ineg pg vcc vcc sg13_hv_pmos w=0.5u l=1u m=898 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bands
Xb0 vcc vdd vss pg b0 itune ineg dco_dac_cell mu=201 wsw=10u msw=4 winv=2u
Xb1 vcc vdd vss pg b1 itune ineg dco_dac_cell mu=402 wsw=10u msw=8 winv=4u
Xb2 vcc vdd vss pg b2 itune ineg dco_dac_cell mu=804 wsw=10u msw=16 winv=8u
* thermometer fine cells
Xt0 vcc vdd vss pg t0 itune ineg dco_dac_cell mu=16 wsw=2u
Xt1 vcc vdd vss pg t1 itune ineg dco_dac_cell mu=16 wsw=2u
Xt2 vcc vdd vss pg t2 itune ineg dco_dac_cell mu=16 wsw=2u
Xt3 vcc vdd vss pg t3 itune ineg dco_dac_cell mu=16 wsw=2u
Xt4 vcc vdd vss pg t4 itune ineg dco_dac_cell mu=16 wsw=2u
Xt5 vcc vdd vss pg t5 itune ineg dco_dac_cell mu=16 wsw=2u
Xt6 vcc vdd vss pg t6 itune ineg dco_dac_cell mu=16 wsw=2u
Xt7 vcc vdd vss pg t7 itune ineg dco_dac_cell mu=16 wsw=2u
Xt8 vcc vdd vss pg t8 itune ineg dco_dac_cell mu=16 wsw=2u
Xt9 vcc vdd vss pg t9 itune ineg dco_dac_cell mu=16 wsw=2u
Xt10 vcc vdd vss pg t10 itune ineg dco_dac_cell mu=16 wsw=2u
Xt11 vcc vdd vss pg t11 itune ineg dco_dac_cell mu=16 wsw=2u
Xt12 vcc vdd vss pg t12 itune ineg dco_dac_cell mu=16 wsw=2u
Xt13 vcc vdd vss pg t13 itune ineg dco_dac_cell mu=16 wsw=2u
Xt14 vcc vdd vss pg t14 itune ineg dco_dac_cell mu=16 wsw=2u
* binary LSB cells
Xl0 vcc vdd vss pg l0 itune ineg dco_dac_cell mu=1 wsw=1u
Xl1 vcc vdd vss pg l1 itune ineg dco_dac_cell mu=2 wsw=1u
Xl2 vcc vdd vss pg l2 itune ineg dco_dac_cell mu=4 wsw=1u
Xl3 vcc vdd vss pg l3 itune ineg dco_dac_cell mu=8 wsw=1u
.ends dco_dac
