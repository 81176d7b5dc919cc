* bgr design deck: bias currents over temperature and start-up from a supply ramp
*
* A design deck, not a signoff bench. Run by hand in a scratch folder that holds the kit's ngspice
* .spiceinit, with PDK=ihp-sg13g2 set and $PDK_ROOT pointing at the kit:
*   ngspice -b $ROOT/benches/bgr.sp      (after copying circuits/bgr.spice beside it)
* It loads the typical corner; for the slow corner use mos_ss, mos_ss, hbt_wcs, res_wcs, cap_wcs
* and vcc=2.375, for the fast corner mos_ff, mos_ff, hbt_bcs, res_bcs, cap_bcs and vcc=2.625
* (the start-up run is at 125 C for slow, -40 C for fast, 27 C for typical: set tstart_c).
*
* Loads: ib_div feeds three reference diodes equal to those of the two cml_div2 and the cml2cmos
* (npn13G2 Nx=1 with its rppd w=1u l=7.4u emitter resistor, about 2 kohm, as in cml_div2); ib_dac is
* pulled from a node one hv-PMOS Vgs below vcc (a diode-connected sg13_hv_pmos of 1016 units
* W=0.5u L=1u, the DAC's reference diode).
* Both are metered by 0 V sources. The DC points use the supply's DC value; the start-up transient
* ramps vcc from 0 in 1 us.
* Operating point: found without hints (ngspice's gmin stepping) at tt, slow and fast, at each
* temperature (see the design-failure note on the bandgap's operating point).
* Prints: idiv and idac (A) at -40, 27 and 125 C, and from the ramp t_half (s, ib_div reaching
* half its final value), idiv_end and idac_end (A), the largest Vce of the core HBTs (V).
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vcc=2.5
.include bgr.spice
.options method=trap

Vcc vcc 0 dc {vcc} pwl(0 0 1u {vcc})
XBG vcc 0 ibdac ibd bgr
XMD dref dref vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 m=1016 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Vmdac dref ibdac 0
Vmdiv ibd ibm 0
XQa ibm ibm ea 0 npn13G2 Nx=1 selft=0
XRa ea 0 0 rppd w=1u l=7.4u
XQb ibm ibm eb 0 npn13G2 Nx=1 selft=0
XRb eb 0 0 rppd w=1u l=7.4u
XQc ibm ibm ec 0 npn13G2 Nx=1 selft=0
XRc ec 0 0 rppd w=1u l=7.4u
* no .nodeset hints: the operating point converges unaided at every corner and temperature

.control
set num_threads=1
foreach tc -40 27 125
  set temp=$tc
  op
  echo "temp $tc"
  print i(vmdiv) i(vmdac) v(xbg.q6)-v(xbg.e6) v(xbg.y3) v(xbg.z)-v(xbg.x)
end
set temp=27
tran 2n 3u
meas tran idiv_end avg i(vmdiv) from=2.5u to=3u
meas tran idac_end avg i(vmdac) from=2.5u to=3u
meas tran t_half when i(vmdiv)=75u rise=1
meas tran vce6_max max v(xbg.q6) from=2.5u to=3u
meas tran vce3_max max v(xbg.y3) from=2.5u to=3u
.endc
.end
