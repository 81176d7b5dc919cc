* dco_dac: segmented current-steering tail-current DAC for the dco (schematic)
*
* Ports: vcc vdd vss ib en b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 l0 l1 l2 l3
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
*
* Topology (every device sg13_hv)
*   Reference: ib is a 50 uA current that the bandgap sinks out of this node; XMr, an hv PMOS
*   diode to vcc made of 261 unit devices, holds it. Every current source is the unit device
*   (W=1u L=2u, 50 uA / 261 = 0.1916 uA) repeated m times with its gate on ib, so all ratios are
*   device counts: fixed main part 1850 units (always to itune), fixed cross-coupled part 72 units
*   (always to ineg, keeps the ineg mirror alive at the top codes), bands b0 b1 b2 = 201, 402,
*   804 units, thermometer cells t0..t14 = 16 units each, LSB cells l0..l3 = 1, 2, 4, 8 units.
*   Total 3584 units = 0.687 mA, split between itune and ineg: itune share from 1850/3584 = 0.516
*   (band 0, code 0) to 3512/3584 = 0.980 (band 7, code 255). Band step 201 units against a fine
*   range of 255 units: 21% overlap of adjacent bands where the tuning is linear.
*   Cell: source XMs, steering pair XMa (gate bit, drain ineg) and XMb (gate bitb, drain itune),
*   inverter XNi/XPi on vdd making bitb. The conducting switch has its gate at 0 V and its source
*   near the dco's mirror diode (about 1.0 V), the other one a gate at vdd and a negative Vsg: fully
*   off at every corner, and the common node hardly moves when the cell switches.
*   Enable: en high = run. XNe1 (gate en) pulls x low against an rhigh pull-up, so x is at vcc
*   when en is low; then XNs1 and XNs2 (hv NMOS, gate x) shunt itune and ineg to vss and the ring
*   gets no tail current. The source gate line stays biased by the reference while disabled: a
*   first cut that pulled that line to vcc instead had to recharge about 50 pF of mirror gates
*   with the bandgap's 50 uA on every enable, about a microsecond before the ring could start
*   (docs/failures/dco-dac-enable.md). The price is the DAC's 0.69 mA flowing into the shunts
*   while disabled, to be revisited with the standby controller. The pull-up conducts (about
*   4 uA) only while en is high.
*
* Sizes and reasons
*   Unit current: the LSB should move 2.0 GHz by about 1.5 MHz or less; the ring moves about
*   5 GHz per unit of itune share near 2.0 GHz at tt, so the LSB is 1/3584 of the total. The
*   total (0.687 mA, four times one ring stage's tail) is set by settling: the dco mirrors divide
*   it by 4, and a larger cell current charges the switch nodes faster.
*   Unit device W=1u L=2u: long for matching and output resistance; it runs near threshold
*   (Vsg about 0.8 V at tt), which leaves the sources over 1 V of headroom.
*   Switch PMOS L=0.45u; W 1u (l cells), 2u (t cells), 10u m=4/8/16 (bands). Inverters hv NMOS
*   W = winv, hv PMOS 2 winv, L=0.45u: winv 0.5u, 2u/4u/8u for the bands' wide switches.
*   Junction areas: as/ad = W x 0.34 um, ps/pd = 2 (W + 0.34 um), per device of an m array.
*   No wire-load estimate inside: the DAC's nodes are bias lines, not signal nets; the DAC's
*   settling with the dco's mirror is measured (benches/dco_settle.sp).
*
* Device count: 1 reference, 2 fixed sources, 22 cells x 5 (source, two switches, inverter),
*   enable 1 MOS + 1 rhigh, output shunts 2 MOS: 117 devices.
*
* Measured (schematic): see the dco header (figures of dco with dco_dac).

.subckt dco_dac_cell vcc vdd vss pg bit itune ineg mu=1 wsw=1u msw=1 winv=0.5u
XMs s pg vcc vcc sg13_hv_pmos w=1u l=2u m={mu} as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMa ineg bit s vcc sg13_hv_pmos w={wsw} l=0.45u m={msw} as={wsw*0.34u} ad={wsw*0.34u} ps={2*wsw+0.68u} pd={2*wsw+0.68u}
XMb itune bitb s vcc sg13_hv_pmos w={wsw} l=0.45u m={msw} as={wsw*0.34u} ad={wsw*0.34u} ps={2*wsw+0.68u} pd={2*wsw+0.68u}
XNi bitb bit vss vss sg13_hv_nmos w={winv} l=0.45u as={winv*0.34u} ad={winv*0.34u} ps={2*winv+0.68u} pd={2*winv+0.68u}
XPi bitb bit vdd vdd sg13_hv_pmos w={2*winv} l=0.45u as={winv*0.68u} ad={winv*0.68u} ps={4*winv+0.68u} pd={4*winv+0.68u}
.ends dco_dac_cell

.subckt dco_dac vcc vdd vss ib en b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 l0 l1 l2 l3 itune ineg
* reference diode, 261 units
XMr ib ib vcc vcc sg13_hv_pmos w=1u l=2u m=261 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* fixed parts
XMfm itune ib vcc vcc sg13_hv_pmos w=1u l=2u m=1850 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMfc ineg ib vcc vcc sg13_hv_pmos w=1u l=2u m=72 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
* enable
XNe1 x en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRe1 vcc x vss rhigh w=0.5u l=200u
XNs1 itune x vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNs2 ineg x vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends dco_dac
