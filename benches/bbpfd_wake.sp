* bbpfd_wake: the BB-PFD's decisions after standby, the feedback stopped for 2 us
*
* A states bench (make bbpfd-wake: benches/states.toml, run by `signoff sim` at each corner and
* temperature), not a sign-off bench.
*
* In standby the counter is held in reset (en_div low), so fb stays low while ref runs on; on wake
* the counter restarts and its first fb edge comes a fixed time from a reference edge (the logic
* design notes, "Start-up, calibration and standby": 3.33 / 1.90 / 0.34 ns before it at fast /
* tt / slow with the release at the rising edge; up to 2.5 ns after it where the release moved
* to the falling edge). Five detectors, each with its own drivers, all driven alike:
*   ref     100 MHz, 60 ps edges, through 100 ohm into a kit sg13g2_buf_2 (the real driver)
*   fb      three cycles 20 ps after ref (the loop locked), then low from 25 ns (standby, 2 us),
*           then 100 MHz again with 40 % duty (the counter's /5), its first edge e after the
*           reference edge at 2011 ns: e = -3.3, -1.9, -0.34 ns (m33, m19, m034) and +0.3,
*           +1.7 ns (p03, p17); through 100 ohm into a kit sg13g2_buf_2
*   en      the logic's en_div through its output inverter (a kit sg13g2_inv_1, as in
*           circuits/pll.spice), its input driven with the complement through 100 ohm: en falls
*           with fb's last falling edge (25 ns) and rises at the dividers' release, 0.2 ns (the
*           logic's clock to Q) after the reference edge at 2001 ns (the rising edge: m33, m19,
*           m034) or 2006 ns (the falling edge: p03, p17)
* Each detector input also carries a kit sg13g2_buf_1 (the TDC's input stage on the same nets) and
* a 3 fF wire estimate; each output drives a kit sg13g2_inv_1 (the logic's input), as on the
* bbpfd bench.
* Saved: vdd, and for each detector ref, fb, up, dn, its flops' edge nodes bu, bd, its reset rst
* and en.
* measure.states wake reads bbpfd_wake.txt and prints, for each detector, whether the decision
* that the logic samples for the first fb edge after the wake (up and dn at the reference's
* falling edge after the compared reference edge, the one nearest the fb edge) is clean and
* points the right way (up for fb late), how many of the first 8 are not, the resets and
* output changes during the standby, and the lowest level of each flop's armed edge node before
* its clock edge (bd in the whole standby included), with vdd.
* Time step: at most 200 ps; every source corner is a breakpoint.
.options method=trap reltol=1e-4 trtol=3
vdd vdd 0 {vdd}
vrs rsrc 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)

* detector m33: the first feedback edge after the wake 3.3 ns before a reference edge
rrs_m33 rsrc rdrv_m33 100
xdr_m33 ref_m33 rdrv_m33 vdd 0 sg13g2_buf_2
vfw_m33 fsrc_m33 fmid_m33 pulse(0 {vdd} 2007.7n 60p 60p 3.94n 10n)
vfp_m33 fmid_m33 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_m33 fsrc_m33 fdrv_m33 100
xdf_m33 fb_m33 fdrv_m33 vdd 0 sg13g2_buf_2
xtr_m33 tr_m33 ref_m33 vdd 0 sg13g2_buf_1
xtf_m33 tf_m33 fb_m33 vdd 0 sg13g2_buf_1
Cwr_m33 ref_m33 0 3f
Cwf_m33 fb_m33 0 3f
ven_m33 esrc_m33 0 pwl(0 0 25.02n 0 25.08n {vdd} 2001.2n {vdd} 2001.26n 0)
res_m33 esrc_m33 edrv_m33 100
xen_m33 en_m33 edrv_m33 vdd 0 sg13g2_inv_1
xb_m33 vdd 0 ref_m33 fb_m33 en_m33 up_m33 dn_m33 bbpfd
xlu_m33 lu_m33 up_m33 vdd 0 sg13g2_inv_1
xld_m33 ld_m33 dn_m33 vdd 0 sg13g2_inv_1

* detector m19: the first feedback edge after the wake 1.9 ns before a reference edge
rrs_m19 rsrc rdrv_m19 100
xdr_m19 ref_m19 rdrv_m19 vdd 0 sg13g2_buf_2
vfw_m19 fsrc_m19 fmid_m19 pulse(0 {vdd} 2009.1n 60p 60p 3.94n 10n)
vfp_m19 fmid_m19 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_m19 fsrc_m19 fdrv_m19 100
xdf_m19 fb_m19 fdrv_m19 vdd 0 sg13g2_buf_2
xtr_m19 tr_m19 ref_m19 vdd 0 sg13g2_buf_1
xtf_m19 tf_m19 fb_m19 vdd 0 sg13g2_buf_1
Cwr_m19 ref_m19 0 3f
Cwf_m19 fb_m19 0 3f
ven_m19 esrc_m19 0 pwl(0 0 25.02n 0 25.08n {vdd} 2001.2n {vdd} 2001.26n 0)
res_m19 esrc_m19 edrv_m19 100
xen_m19 en_m19 edrv_m19 vdd 0 sg13g2_inv_1
xb_m19 vdd 0 ref_m19 fb_m19 en_m19 up_m19 dn_m19 bbpfd
xlu_m19 lu_m19 up_m19 vdd 0 sg13g2_inv_1
xld_m19 ld_m19 dn_m19 vdd 0 sg13g2_inv_1

* detector m034: the first feedback edge after the wake 0.34 ns before a reference edge
rrs_m034 rsrc rdrv_m034 100
xdr_m034 ref_m034 rdrv_m034 vdd 0 sg13g2_buf_2
vfw_m034 fsrc_m034 fmid_m034 pulse(0 {vdd} 2010.66n 60p 60p 3.94n 10n)
vfp_m034 fmid_m034 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_m034 fsrc_m034 fdrv_m034 100
xdf_m034 fb_m034 fdrv_m034 vdd 0 sg13g2_buf_2
xtr_m034 tr_m034 ref_m034 vdd 0 sg13g2_buf_1
xtf_m034 tf_m034 fb_m034 vdd 0 sg13g2_buf_1
Cwr_m034 ref_m034 0 3f
Cwf_m034 fb_m034 0 3f
ven_m034 esrc_m034 0 pwl(0 0 25.02n 0 25.08n {vdd} 2001.2n {vdd} 2001.26n 0)
res_m034 esrc_m034 edrv_m034 100
xen_m034 en_m034 edrv_m034 vdd 0 sg13g2_inv_1
xb_m034 vdd 0 ref_m034 fb_m034 en_m034 up_m034 dn_m034 bbpfd
xlu_m034 lu_m034 up_m034 vdd 0 sg13g2_inv_1
xld_m034 ld_m034 dn_m034 vdd 0 sg13g2_inv_1

* detector p03: the first feedback edge after the wake 0.3 ns after a reference edge
rrs_p03 rsrc rdrv_p03 100
xdr_p03 ref_p03 rdrv_p03 vdd 0 sg13g2_buf_2
vfw_p03 fsrc_p03 fmid_p03 pulse(0 {vdd} 2011.3n 60p 60p 3.94n 10n)
vfp_p03 fmid_p03 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_p03 fsrc_p03 fdrv_p03 100
xdf_p03 fb_p03 fdrv_p03 vdd 0 sg13g2_buf_2
xtr_p03 tr_p03 ref_p03 vdd 0 sg13g2_buf_1
xtf_p03 tf_p03 fb_p03 vdd 0 sg13g2_buf_1
Cwr_p03 ref_p03 0 3f
Cwf_p03 fb_p03 0 3f
ven_p03 esrc_p03 0 pwl(0 0 25.02n 0 25.08n {vdd} 2006.2n {vdd} 2006.26n 0)
res_p03 esrc_p03 edrv_p03 100
xen_p03 en_p03 edrv_p03 vdd 0 sg13g2_inv_1
xb_p03 vdd 0 ref_p03 fb_p03 en_p03 up_p03 dn_p03 bbpfd
xlu_p03 lu_p03 up_p03 vdd 0 sg13g2_inv_1
xld_p03 ld_p03 dn_p03 vdd 0 sg13g2_inv_1

* detector p17: the first feedback edge after the wake 1.7 ns after a reference edge
rrs_p17 rsrc rdrv_p17 100
xdr_p17 ref_p17 rdrv_p17 vdd 0 sg13g2_buf_2
vfw_p17 fsrc_p17 fmid_p17 pulse(0 {vdd} 2012.7n 60p 60p 3.94n 10n)
vfp_p17 fmid_p17 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_p17 fsrc_p17 fdrv_p17 100
xdf_p17 fb_p17 fdrv_p17 vdd 0 sg13g2_buf_2
xtr_p17 tr_p17 ref_p17 vdd 0 sg13g2_buf_1
xtf_p17 tf_p17 fb_p17 vdd 0 sg13g2_buf_1
Cwr_p17 ref_p17 0 3f
Cwf_p17 fb_p17 0 3f
ven_p17 esrc_p17 0 pwl(0 0 25.02n 0 25.08n {vdd} 2006.2n {vdd} 2006.26n 0)
res_p17 esrc_p17 edrv_p17 100
xen_p17 en_p17 edrv_p17 vdd 0 sg13g2_inv_1
xb_p17 vdd 0 ref_p17 fb_p17 en_p17 up_p17 dn_p17 bbpfd
xlu_p17 lu_p17 up_p17 vdd 0 sg13g2_inv_1
xld_p17 ld_p17 dn_p17 vdd 0 sg13g2_inv_1

.save v(vdd) v(ref_m33) v(fb_m33) v(up_m33) v(dn_m33) v(xb_m33.bu) v(xb_m33.bd) v(xb_m33.rst) v(en_m33) v(ref_m19) v(fb_m19) v(up_m19) v(dn_m19) v(xb_m19.bu) v(xb_m19.bd) v(xb_m19.rst) v(en_m19) v(ref_m034) v(fb_m034) v(up_m034) v(dn_m034) v(xb_m034.bu) v(xb_m034.bd) v(xb_m034.rst) v(en_m034) v(ref_p03) v(fb_p03) v(up_p03) v(dn_p03) v(xb_p03.bu) v(xb_p03.bd) v(xb_p03.rst) v(en_p03) v(ref_p17) v(fb_p17) v(up_p17) v(dn_p17) v(xb_p17.bu) v(xb_p17.bd) v(xb_p17.rst) v(en_p17)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 2100n 0 200p
wrdata bbpfd_wake.txt v(vdd) v(ref_m33) v(fb_m33) v(up_m33) v(dn_m33) v(xb_m33.bu) v(xb_m33.bd) v(xb_m33.rst) v(en_m33) v(ref_m19) v(fb_m19) v(up_m19) v(dn_m19) v(xb_m19.bu) v(xb_m19.bd) v(xb_m19.rst) v(en_m19) v(ref_m034) v(fb_m034) v(up_m034) v(dn_m034) v(xb_m034.bu) v(xb_m034.bd) v(xb_m034.rst) v(en_m034) v(ref_p03) v(fb_p03) v(up_p03) v(dn_p03) v(xb_p03.bu) v(xb_p03.bd) v(xb_p03.rst) v(en_p03) v(ref_p17) v(fb_p17) v(up_p17) v(dn_p17) v(xb_p17.bu) v(xb_p17.bd) v(xb_p17.rst) v(en_p17)
.endc
.end
