* dco_dac: segmented current-steering tail-current DAC for the dco (schematic)
*
* Ports: vcc vdd vss ib b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 l0 l1 l2 l3
*        itune ineg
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
*   - no `en`: the dco disables its ring with switches in its own tail legs (see the dco header),
*     so the DAC runs in every state. Its former enable shunted itune and ineg to vss: the source
*     units fell into triode while disabled and, on enable, their drains' swing kicked the shared
*     gate line, whose recovery made the frequency creep by about 1.5 % over tens of nanoseconds
*     (see the design-failure note on the closed loop's preset settling).
*
* Topology (every device sg13_hv)
*   Reference: ib is a 150 uA current that the bandgap sinks out of this node; XMr, an hv PMOS
*   diode to vcc made of 1016 unit devices, holds it. Every current source is the unit device
*   (W=0.5u L=1u, 150 uA / 1016 = 0.148 uA) repeated m times with its gate on ib, so all ratios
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
*   Gate line: the line ib holds every unit's gate (5,508 units with the reference) and is driven
*   by the reference diode alone, so its time constant is C/gm of that diode. With the first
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
* Device count: 1 reference, 2 fixed sources, 22 cells x 5 (source, two switches, inverter):
*   113 devices.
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
*   Tuning, settling and power: see the dco header (figures of dco with dco_dac).

.subckt dco_dac_cell vcc vdd vss pg bit itune ineg mu=1 wsw=1u msw=1 winv=0.5u
XMs s pg vcc vcc sg13_hv_pmos w=0.5u l=1u m={mu} as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMa ineg bit s vcc sg13_hv_pmos w={wsw} l=0.45u m={msw} as={wsw*0.34u} ad={wsw*0.34u} ps={2*wsw+0.68u} pd={2*wsw+0.68u}
XMb itune bitb s vcc sg13_hv_pmos w={wsw} l=0.45u m={msw} as={wsw*0.34u} ad={wsw*0.34u} ps={2*wsw+0.68u} pd={2*wsw+0.68u}
XNi bitb bit vss vss sg13_hv_nmos w={winv} l=0.45u as={winv*0.34u} ad={winv*0.34u} ps={2*winv+0.68u} pd={2*winv+0.68u}
XPi bitb bit vdd vdd sg13_hv_pmos w={2*winv} l=0.45u as={winv*0.68u} ad={winv*0.68u} ps={4*winv+0.68u} pd={4*winv+0.68u}
.ends dco_dac_cell

.subckt dco_dac vcc vdd vss ib b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 l0 l1 l2 l3 itune ineg
* reference diode, 1016 units
XMr ib ib vcc vcc sg13_hv_pmos w=0.5u l=1u m=1016 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fixed parts
XMfm itune ib vcc vcc sg13_hv_pmos w=0.5u l=1u m=1932 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMfc ineg ib vcc vcc sg13_hv_pmos w=0.5u l=1u m=898 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* bands
Xb0 vcc vdd vss ib b0 itune ineg dco_dac_cell mu=201 wsw=10u msw=4 winv=2u
Xb1 vcc vdd vss ib b1 itune ineg dco_dac_cell mu=402 wsw=10u msw=8 winv=4u
Xb2 vcc vdd vss ib b2 itune ineg dco_dac_cell mu=804 wsw=10u msw=16 winv=8u
* thermometer fine cells
Xt0 vcc vdd vss ib t0 itune ineg dco_dac_cell mu=16 wsw=2u
Xt1 vcc vdd vss ib t1 itune ineg dco_dac_cell mu=16 wsw=2u
Xt2 vcc vdd vss ib t2 itune ineg dco_dac_cell mu=16 wsw=2u
Xt3 vcc vdd vss ib t3 itune ineg dco_dac_cell mu=16 wsw=2u
Xt4 vcc vdd vss ib t4 itune ineg dco_dac_cell mu=16 wsw=2u
Xt5 vcc vdd vss ib t5 itune ineg dco_dac_cell mu=16 wsw=2u
Xt6 vcc vdd vss ib t6 itune ineg dco_dac_cell mu=16 wsw=2u
Xt7 vcc vdd vss ib t7 itune ineg dco_dac_cell mu=16 wsw=2u
Xt8 vcc vdd vss ib t8 itune ineg dco_dac_cell mu=16 wsw=2u
Xt9 vcc vdd vss ib t9 itune ineg dco_dac_cell mu=16 wsw=2u
Xt10 vcc vdd vss ib t10 itune ineg dco_dac_cell mu=16 wsw=2u
Xt11 vcc vdd vss ib t11 itune ineg dco_dac_cell mu=16 wsw=2u
Xt12 vcc vdd vss ib t12 itune ineg dco_dac_cell mu=16 wsw=2u
Xt13 vcc vdd vss ib t13 itune ineg dco_dac_cell mu=16 wsw=2u
Xt14 vcc vdd vss ib t14 itune ineg dco_dac_cell mu=16 wsw=2u
* binary LSB cells
Xl0 vcc vdd vss ib l0 itune ineg dco_dac_cell mu=1 wsw=1u
Xl1 vcc vdd vss ib l1 itune ineg dco_dac_cell mu=2 wsw=1u
Xl2 vcc vdd vss ib l2 itune ineg dco_dac_cell mu=4 wsw=1u
Xl3 vcc vdd vss ib l3 itune ineg dco_dac_cell mu=8 wsw=1u
.ends dco_dac
