* bgr: bandgap-referenced bias currents (IHP SG13G2, vcc domain)
*
* Ports: vcc vss ib_dac ib_div (as planned)
*   ib_dac  sinks about 150 uA (pulls it out of the DAC's reference node, one hv-PMOS Vgs below vcc)
*   ib_div  sources about 150 uA into the dividers' shared reference diodes (a third each)
*
* Topology: a current-mode bandgap without an amplifier. Two self-biased loops on hv-PMOS
* mirrors make a CTAT current Vbe/R1 and a PTAT current VT ln(8)/R2; the output mirrors add one
* of each, three times for ib_div (PMOS sources) and once into an hv-NMOS mirror that sinks three
* times that for ib_dac. The sum is flat over temperature when the two slopes cancel; R1 and R2
* are both rppd, so the current scales as 1/R and a swing I x R_load made with rppd loads stays
* put.
*   CTAT loop: XQ3 has its Vbe across R1 (22 kohm); the follower XQ4 drives R1 from XQ3's
*   collector node y; XMP1/XMP2 return XQ4's current to XQ3. XRY (7 kohm) in XQ3's collector keeps
*   its Vce under 1.6 V at -40 C (y is two Vbe there, 1.67 V) without saturating it at 125 C.
*   PTAT loop: XQ5 (Nx=1, diode) and XQ6 (Nx=8, 3.8 kohm R2) held at equal currents by XMP3/XMP4.
*   XRQ (30 kohm) in XQ6's collector keeps its Vce under 1.6 V at the fast corner.
*   Start-up: for each loop an rhigh pull-up (400 kohm) holds the gate of a small hv-NMOS (XMS1,
*   XMS2) high while the loop is dead; that device pulls current out of the PMOS diode node and
*   starts the loop, whose running voltage (y or p) then turns on the sense device (XMK1, XMK2)
*   and turns the start-up off (sense nodes at 10 to 50 mV when running). cap_cmim on the sense
*   nodes, on y (compensation of the Vbe/R loop) and on ib_div (filter for the shared line).
* Sizes: currents of the core about 35 uA (CTAT, Vbe / R1) and 15 uA (PTAT, VT ln 8 / R2 = 14.2 uA
*   with R2's 3.80 kohm at 27 C), chosen so the slopes cancel (Vbe falls about 1.2 mV/K; 22 kohm /
*   3.8 kohm); simulated at tt, 27 C 35.45 uA and 14.70 uA (v(x) / R1 and v(e6) / R2; PTAT 10.4
*   to 21.6 uA over the corners and -40 to 125 C; benches/bgr_startup.sp, make bgr-startup,
*   2026-12-20); hv-PMOS W=20u L=1u (Vsg about 1 V at 20 to
*   50 uA, long enough for the mirrors' Vds differences); hv-NMOS sink mirror W=4u L=2u, its
*   output XMN2 three in parallel (m=3): 150 uA, three times the first cut's 50 uA, so that the
*   DAC's reference diode drives its gate line three times faster (see the dco_dac header).
* selft=0 on every npn13G2: the kit's maintainers advise it in large circuits (this block sits in
*   the closed-loop deck); the core devices dissipate under 60 uW each.
* Junction areas: as=ad=W x 0.34 um, ps=pd=2(W+0.34 um). Wire loads (estimates): Cw 2 fF on each
*   internal core node.
* DC operating point: found without hints at tt, slow and fast and at -40, 27 and 125 C: in the
*   zero-current state each start-up device conducts, so that state is no DC solution. No
*   .nodeset is needed (node names x, p, z, q, y, s1, s2 unchanged; decks that still give the
*   first pass's hints get the same point).
* Devices: 4 npn13G2, 8 sg13_hv_pmos, 6 sg13_hv_nmos, 4 rppd, 2 rhigh, 4 cap_cmim (28).
* Figures (schematic, benches/bgr.sp by hand at each corner, three reference-diode loads as in
*   cml_div2, the DAC's 783-unit reference diode on ib_dac):
*   ib_div (uA) at -40/27/125 C: tt 152.5/151.4/147.7 (spread -2.4 to +0.7 % of 27 C), slow
*   139.0/138.1/134.9, fast 169.1/167.8/163.6 (res corners move it with 1/R: the CML swing, I x R,
*   stays put). ib_dac (uA): tt 153.1/151.9/148.1, slow 139.0/138.1/134.8, fast
*   170.5/169.0/164.5. With the DAC's present 1016-unit reference diode (the same deck, hand runs
*   of 2026-12-19): ib_dac tt 153.2/152.0/148.1, slow 139.1/138.1/134.9, fast 170.6/169.0/164.6,
*   ib_div unchanged.
*   Start-up from a 1 us vcc ramp: ib_div reaches half its final value at 0.48 us (tt, 27 C),
*   0.53 us (slow, 125 C), 0.44 us (fast, -40 C), i.e. during the ramp; final currents as above.
*   Largest Vce: 1.47 V (XQ6, fast, -40 C), 1.39 V (XQ3, fast); all others lower.
*   Power at tt: 0.78 mW from vcc including the 150 uA it sources into ib_div (dividers bench,
*   before ib_dac was tripled; ib_dac's current is drawn from vcc through the DAC's reference
*   diode and counted with dco_dac).
.subckt bgr vcc vss ib_dac ib_div
* --- CTAT loop: Vbe(XQ3)/R1 ---
XR1   x vss vss rppd w=0.5u l=42u
XQ3   y3 x vss vss npn13G2 Nx=1 selft=0
XRY   y y3 vss rppd w=0.5u l=13.5u
XQ4   z y x vss npn13G2 Nx=1 selft=0
XMP1  z z vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMP2  y z vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* --- PTAT loop: VT ln(8)/R2 ---
XQ5   p p vss vss npn13G2 Nx=1 selft=0
XQ6   q6 p e6 vss npn13G2 Nx=8 selft=0
XR2   e6 vss vss rppd w=1u l=14.5u
XRQ   q q6 vss rppd w=0.5u l=57u
XMP3  q q vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMP4  p q vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* --- start-up ---
XRS1  vcc s1 vss rhigh w=0.5u l=147u
XMK1  s1 y vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS1  z s1 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRS2  vcc s2 vss rhigh w=0.5u l=147u
XMK2  s2 p vss vss sg13_hv_nmos w=20u l=0.45u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XCS1  s1 vss cap_cmim w=5u l=5u
XCS2  s2 vss cap_cmim w=5u l=5u
XMS2  q s2 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* --- outputs ---
XMP5  ib_div z vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMP6  ib_div q vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMP7  k z vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMP8  k q vcc vcc sg13_hv_pmos w=20u l=1u ng=1 m=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMN1  k k vss vss sg13_hv_nmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2  ib_dac k vss vss sg13_hv_nmos w=4u l=2u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* loop compensation (dominant pole on the CTAT loop's high-impedance node) and bias-line filter
XCY   y vss cap_cmim w=10u l=10u
XCD   ib_div vss cap_cmim w=20u l=20u
* estimated wire loads
Cw1 x vss 2f
Cw2 y3 vss 2f
Cw3 z vss 2f
Cw4 p vss 2f
Cw5 q vss 2f
Cw6 q6 vss 2f
Cw7 e6 vss 2f
Cw8 k vss 2f
.ends bgr
