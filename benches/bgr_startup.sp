* bgr_startup: the bandgap's start-up from slow and fast vcc ramps and after brown-outs
*
* A states bench (make bgr-startup: benches/states.toml, run by `signoff sim` at each corner and
* temperature), not a sign-off bench.
*
* Seven bandgaps, each with its own vcc source and its own loads, in one transient of 130 us:
*   r    vcc ramps from 0 to {vcc} in 100 us (a slow supply)
*   f    vcc ramps from 0 to {vcc} in 100 ns (a fast supply)
*   b05, b10, b15, b20  brown-outs: vcc rises from 0 in 100 ns (as for f), falls in 100 ns at
*        20 us to 0.5, 1.0, 1.5 or 2.0 V, stays there 10 us, and comes back in 100 ns (at 30.1 us
*        vcc is at {vcc} again)
*   s05  a short brown-out: the same start and fall to 0.5 V, back after 0.3 us (at 20.5 us vcc
*        is at {vcc} again)
* The run starts with every supply but vdd at 0 V and every node of the bandgaps at 0 V (uic):
* that is their DC state there. (With an operating point in its place, the instances at 0 V
* stopped ngspice's operating point at -40 C at the slow and fast corners: timestep too small
* at the initial point; and with the brown-out instances started by a 1 us ramp, the transient
* stalled at tt, -40 C, 0.74 us into that ramp: make bgr-startup on 2026-12-20.) The running
* state that the ramps' final currents are compared with is the brown-out instances' before
* their dip (15 to 20 us); the slow ramp's history (100 us) is independent of theirs.
* Loads (bgr_load below), as the bandgap has them in the IP:
*   ib_div  three reference diodes, one each of the two cml_div2 and the cml2cmos (npn13G2 Nx=1
*           over its rppd w=1u l=7.4u emitter resistor)
*   ib_dac  the DAC's reference diode (1016 sg13_hv_pmos units W=0.5u L=1u) and, on the same gate
*           line, the DAC's 4492 source units as two devices at band 4 code 128 (2864 units to
*           itune, 1628 to ineg), each through a steering pair whose off switch has its gate at
*           vdd, as in the DAC's cells: their gates load the line as in the DAC (its start-up
*           charges them); itune and ineg go into rppd loads (about 2.4 and 4.2 kohm) that hold
*           them near the 0.8 to 1.2 V of the dco's mirror diodes (bench loads, not blocks of
*           the IP). vdd is the corner's and stays up.
* Meters: 0 V sources vmdac_K (the current that the bandgap sinks out of the DAC's line) and
* vmdiv_K (the current that it sources into the diodes), both positive when running.
* Resistor replicas: an rppd like R2 (w=1u l=14.5u) with 54 mV across it and one like R1
* (w=0.5u l=42u) with 0.8 V across it, at the same corner and temperature, give R2 and R1, so that
* measure.states turns v(e6) and v(x) of instance b10 before its dip into the PTAT current
* VT ln 8 / R2 and the CTAT current Vbe / R1 as simulated.
* Saved: each instance's vcc, its two meters and the collector and emitter nodes of XQ3 (y3),
* XQ4 (z, x) and XQ6 (q6, e6); the replicas' currents.
* measure.states bgr reads bgr_startup.txt and prints, for each instance, the time to settle
* (both currents within 1 % of their value over the last 5 us, for good) counted from the moment
* vcc is back at {vcc}, whether it started (its final currents within 1 % of the running state
* before the brown-outs), its final currents and its overshoot; and the worst of them, the PTAT
* and CTAT currents and the largest Vce of XQ3, XQ4 and XQ6 over the whole run.
* Time step: at most 20 ns (the settling times' resolution); the supplies' corners are
* breakpoints. Integration by gear: with trap the transient stalled at the fast corner, -40 C,
* 20.07 us, as b05 collapsed (timestep too small in its XQ4); at the eight points where both ran
* gear's figures agree with trap's (settling times within 1 ns, Vce within 14 mV, currents to
* the printed digits: the states notes, "Bandgap start-up").
.options method=gear reltol=1e-4

.subckt bgr_load vcc vdd vss ibdac ibdiv
XMD ibdac ibdac vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 m=1016 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUt st ibdac vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 m=2864 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUn sn ibdac vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 m=1628 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSt1 itune vss st vcc sg13_hv_pmos w=10u l=0.45u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMSt2 ineg vdd st vcc sg13_hv_pmos w=10u l=0.45u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMSn1 ineg vss sn vcc sg13_hv_pmos w=10u l=0.45u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMSn2 itune vdd sn vcc sg13_hv_pmos w=10u l=0.45u ng=1 m=16 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRt itune vss vss rppd w=2u l=18.5u
XRn ineg vss vss rppd w=1u l=16u
XQa ibdiv ibdiv ea vss npn13G2 Nx=1 selft=0
XRa ea vss vss rppd w=1u l=7.4u
XQb ibdiv ibdiv eb vss npn13G2 Nx=1 selft=0
XRb eb vss vss rppd w=1u l=7.4u
XQc ibdiv ibdiv ec vss npn13G2 Nx=1 selft=0
XRc ec vss vss rppd w=1u l=7.4u
.ends bgr_load

vdd vdd 0 {vdd}
Vr vcc_r 0 pwl(0 0 100u {vcc})
Vf vcc_f 0 pwl(0 0 100n {vcc})
Vb05 vcc_b05 0 pwl(0 0 100n {vcc} 20u {vcc} 20.1u 0.5 30u 0.5 30.1u {vcc})
Vb10 vcc_b10 0 pwl(0 0 100n {vcc} 20u {vcc} 20.1u 1.0 30u 1.0 30.1u {vcc})
Vb15 vcc_b15 0 pwl(0 0 100n {vcc} 20u {vcc} 20.1u 1.5 30u 1.5 30.1u {vcc})
Vb20 vcc_b20 0 pwl(0 0 100n {vcc} 20u {vcc} 20.1u 2.0 30u 2.0 30.1u {vcc})
Vs05 vcc_s05 0 pwl(0 0 100n {vcc} 20u {vcc} 20.1u 0.5 20.4u 0.5 20.5u {vcc})

xr vcc_r 0 idac_r idiv_r bgr
vmdac_r ldac_r idac_r 0
vmdiv_r idiv_r ldiv_r 0
xlr vcc_r vdd 0 ldac_r ldiv_r bgr_load

xf vcc_f 0 idac_f idiv_f bgr
vmdac_f ldac_f idac_f 0
vmdiv_f idiv_f ldiv_f 0
xlf vcc_f vdd 0 ldac_f ldiv_f bgr_load

xb05 vcc_b05 0 idac_b05 idiv_b05 bgr
vmdac_b05 ldac_b05 idac_b05 0
vmdiv_b05 idiv_b05 ldiv_b05 0
xlb05 vcc_b05 vdd 0 ldac_b05 ldiv_b05 bgr_load

xb10 vcc_b10 0 idac_b10 idiv_b10 bgr
vmdac_b10 ldac_b10 idac_b10 0
vmdiv_b10 idiv_b10 ldiv_b10 0
xlb10 vcc_b10 vdd 0 ldac_b10 ldiv_b10 bgr_load

xb15 vcc_b15 0 idac_b15 idiv_b15 bgr
vmdac_b15 ldac_b15 idac_b15 0
vmdiv_b15 idiv_b15 ldiv_b15 0
xlb15 vcc_b15 vdd 0 ldac_b15 ldiv_b15 bgr_load

xb20 vcc_b20 0 idac_b20 idiv_b20 bgr
vmdac_b20 ldac_b20 idac_b20 0
vmdiv_b20 idiv_b20 ldiv_b20 0
xlb20 vcc_b20 vdd 0 ldac_b20 ldiv_b20 bgr_load

xs05 vcc_s05 0 idac_s05 idiv_s05 bgr
vmdac_s05 ldac_s05 idac_s05 0
vmdiv_s05 idiv_s05 ldiv_s05 0
xls05 vcc_s05 vdd 0 ldac_s05 ldiv_s05 bgr_load

* resistor replicas (R2 and R1 of the bandgap) at this corner and temperature
vrr2 nrr2 0 0.054
xrr2 nrr2 0 0 rppd w=1u l=14.5u
vrr1 nrr1 0 0.8
xrr1 nrr1 0 0 rppd w=0.5u l=42u

.save v(vcc_r) i(vmdac_r) i(vmdiv_r) v(xr.y3) v(xr.z) v(xr.x) v(xr.q6) v(xr.e6)
.save v(vcc_f) i(vmdac_f) i(vmdiv_f) v(xf.y3) v(xf.z) v(xf.x) v(xf.q6) v(xf.e6)
.save v(vcc_b05) i(vmdac_b05) i(vmdiv_b05) v(xb05.y3) v(xb05.z) v(xb05.x) v(xb05.q6) v(xb05.e6)
.save v(vcc_b10) i(vmdac_b10) i(vmdiv_b10) v(xb10.y3) v(xb10.z) v(xb10.x) v(xb10.q6) v(xb10.e6)
.save v(vcc_b15) i(vmdac_b15) i(vmdiv_b15) v(xb15.y3) v(xb15.z) v(xb15.x) v(xb15.q6) v(xb15.e6)
.save v(vcc_b20) i(vmdac_b20) i(vmdiv_b20) v(xb20.y3) v(xb20.z) v(xb20.x) v(xb20.q6) v(xb20.e6)
.save v(vcc_s05) i(vmdac_s05) i(vmdiv_s05) v(xs05.y3) v(xs05.z) v(xs05.x) v(xs05.q6) v(xs05.e6)
.save i(vrr2) i(vrr1)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10n 130u 0 20n uic
wrdata bgr_startup.txt v(vcc_r) i(vmdac_r) i(vmdiv_r) v(xr.y3) v(xr.z) v(xr.x) v(xr.q6) v(xr.e6) v(vcc_f) i(vmdac_f) i(vmdiv_f) v(xf.y3) v(xf.z) v(xf.x) v(xf.q6) v(xf.e6) v(vcc_b05) i(vmdac_b05) i(vmdiv_b05) v(xb05.y3) v(xb05.z) v(xb05.x) v(xb05.q6) v(xb05.e6) v(vcc_b10) i(vmdac_b10) i(vmdiv_b10) v(xb10.y3) v(xb10.z) v(xb10.x) v(xb10.q6) v(xb10.e6) v(vcc_b15) i(vmdac_b15) i(vmdiv_b15) v(xb15.y3) v(xb15.z) v(xb15.x) v(xb15.q6) v(xb15.e6) v(vcc_b20) i(vmdac_b20) i(vmdiv_b20) v(xb20.y3) v(xb20.z) v(xb20.x) v(xb20.q6) v(xb20.e6) v(vcc_s05) i(vmdac_s05) i(vmdiv_s05) v(xs05.y3) v(xs05.z) v(xs05.x) v(xs05.q6) v(xs05.e6) i(vrr2) i(vrr1)
.endc
.end
