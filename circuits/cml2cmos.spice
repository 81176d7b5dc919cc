* cml2cmos: CML to 1.2 V CMOS level shift (IHP SG13G2, vcc in, vdd out)
*
* Ports: vcc vdd vss ib en inp inn out (as planned)
*   ib   shared bias line from bgr ib_div; this block's reference diode XQR (same as each
*        cml_div2's) takes a third of it
*   en   1.2 V CMOS, high = run; low opens the preamp's tail switch (out then rests at whatever
*        level the self-biased first inverter settles to: wake the counter with a reset)
*   inp/inn  500 MHz CML pair from the second cml_div2 (emitter-follower levels)
*   out  1.2 V rail-to-rail clock on vdd for the counter (rises with inp - inn)
*
* Topology: an npn13G2 differential preamp on vcc (switched tail of about 210 uA mirrored from ib,
* with 0.1 V emitter drops as in cml_div2, to keep the tail out of saturation at the crossing,
* through a local RC-filtered base line, 2 kohm rppd and 10x10 um cap_cmim, as in cml_div2,
* rppd loads of 3 kohm under a shared 2 kohm common-mode resistor), AC-coupled from the inn
* side's collector (it rises with inp - inn) through cap_cmim (10x10 um, about 150 fF) into a kit
* inverter sg13g2_inv_1 biased at its own threshold by a 50 kohm rhigh feedback resistor, then
* one kit inverter sg13g2_inv_2 on vdd that drives the counter's clock (about 10 um of gate).
* The inp side's collector carries a 1.8x1.8 um cap_cmim (about 5 fF) that stands for the load
* the coupled inverter puts on the inn side, so the pair is loaded about evenly.
* Fewer cells than the first pass (inv_1 dummy, inv_1, inv_2 after the biased inverter): taking
* the signal from the other collector gives the right polarity with one inverter after the biased
* one, and the dummy inverter (with its rhigh) was a load only, which a capacitor gives; it also
* drew the crowbar current of an inverter held at its threshold.
* Why AC coupling: the CML inputs sit 1.3 to 1.7 V above vss, so a DC-coupled npn stage has its
* emitters near 0.8 V and can't put its collectors in the 0 to 1.2 V range without saturating,
* and a thin-oxide device can't take the vcc-referred levels. The capacitor carries only the
* edges; every thin-oxide device sees at most vdd.
* Sizes: preamp swing 0.6 V per side (0.2 mA x 3 kohm), large enough to swing the biased
* inverter hard; the common-mode resistor drops 0.4 V so the off transistor's Vce stays under
* 1.6 V at the fast corner (vcc 2.625 V, emitters at about 0.73 V). Feedback resistor: when the
* dividers start (at power-up and on every wake), the coupled node must move from the level it
* held against a static input to the switching waveform's mean, through the feedback resistor
* and the coupling capacitor; while it moves, the inverter's crossing, and so the whole chain's
* delay, drifts. With 200 kohm (a first cut) the chain delay drifted by 69 ps from 39 to 150 ns
* after start-up, about 20 ns a time constant: a phase ramp that the loop took for a frequency
* error (see the design-failure note on the level shifter's bias settling). 50 kohm
* (rhigh 0.5 x 18 um) settles it within 1 ps by 30 ns (loop deck at tt, logic in reset), with
* the input's high-pass corner (about 50 kohm / (1 + inverter gain) with 150 fF) near 150 MHz,
* under the 400 to 600 MHz that it passes.
* selft=0 on every npn13G2 (the kit's advice for large circuits; under 0.2 mW per device).
* Junction areas: as=ad=W x 0.34 um, ps=pd=2(W+0.34 um); kit cells as in the kit's netlist.
* Wire loads (estimates): Cw 2 to 3 fF on each internal node and on out.
* Devices: 4 npn13G2, 6 rppd, 1 sg13_lv_nmos, 3 cap_cmim, 1 rhigh, 2 kit cells (4 MOSFETs): 5
* MOSFETs (first pass: 9, in 4 kit cells and the tail switch).
* Figures (schematic, signoff bench `dividers`, 250 MHz to 1 GHz inputs from the second
* cml_div2, out driving the TSPC counter's clock; tt / slow / fast): every input edge gives one out
* rising edge at every swept point (DCO side 1.0 to 4.0 GHz) at all three corners; power 0.498 /
* 0.375 / 0.618 mW (vcc and vdd); chain delay, DCO-side edge to fb at 2.0 GHz, 533.5 / 755.9 /
* 384.3 ps with the source at the DCO's least swing; 529 / 756 / 386 ps from 0.30 V through
* 100 ohm, and with the 200 kohm feedback resistor 602 / 842 / 438 ps (out rose in 104 / 151 /
* 76 ps, 20 to 80 %).
* en low and wake-up settling are not simulated yet.
.subckt cml2cmos vcc vdd vss ib en inp inn out
* reference diode (identical to each cml_div2's)
XQR   ib ib er vss npn13G2 Nx=1 selft=0
XRR   er vss vss rppd w=1u l=7.4u
* local bias line: RC filter keeps the tails' switching kicks off the shared ib line
XRF   ib nb vss rppd w=1u l=7.5u
XCF   nb vss cap_cmim w=10u l=10u
* preamp: npn pair, switched tail (about 200 uA), shared common-mode resistor
XQT   t nb et vss npn13G2 Nx=2 selft=0
XRT   et st vss rppd w=2u l=1.9u
XMS   st en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XQA   ca inp t vss npn13G2 Nx=1 selft=0
XQB   cb inn t vss npn13G2 Nx=1 selft=0
XRCM  vcc cm vss rppd w=1u l=7.4u
XRLA  cm ca vss rppd w=1u l=11.3u
XRLB  cm cb vss rppd w=1u l=11.3u
* AC coupling from the inn side's collector (it rises with inp - inn) into one self-biased kit
* inverter on vdd, then one kit inverter (inv_2) that drives the counter; the inp side's collector
* carries a small cap_cmim that stands for the coupled inverter's load, so the pair is loaded evenly
XCB   cb g cap_cmim w=10u l=10u
XRFB  g y vss rhigh w=0.5u l=18u
XIA   y g vdd vss sg13g2_inv_1
XI2   out y vdd vss sg13g2_inv_2
XCA   ca vss cap_cmim w=1.8u l=1.8u
* estimated wire loads
Cw1 ca vss 3f
Cw2 cb vss 3f
Cw3 t vss 2f
Cw4 y vss 2f
Cw5 g vss 1f
Cw6 out vss 3f
.ends cml2cmos
