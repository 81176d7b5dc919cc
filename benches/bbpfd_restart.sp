* bbpfd_restart: the BB-PFD's first decisions after a restart of the dividers (sign-off bench
* bbpfd_wake, signoff/benches/bbpfd_wake.toml)
*
* Every restart the sequencer makes (the calibration's, the learning restart, each wake:
* rtl/jetrelock_seq.sv, WAKE and WDIV) stops fb with en_div low and releases en_div at a
* reference edge, the rising one or, where the learning moved it, the falling one; the
* counter's first fb edge then comes twake later, near the next reference edge. The stale state
* that a detector without a clear keeps appears within a reference period of fb stopping (the
* design-failure note "bbpfd: after standby, a stale reference edge pairs every later comparison
* one period off"), so the stopped time here is 26 ns, not a standby's microseconds (the long
* standby is the states bench benches/bbpfd_wake.sp).
* Eight detectors, each with its own drivers, all driven alike:
*   ref   100 MHz from 1 ns, 60 ps edges, through 100 ohm into a kit sg13g2_buf_2
*   fb    three cycles 20 ps after ref (the loop locked), the last falling at 25 ns, then low;
*         then 100 MHz again with 40 % duty (the counter's /5), its first edge e after the
*         reference edge at 61 ns; through 100 ohm into a kit sg13g2_buf_2
*   en    the logic's en_div through its output inverter (a kit sg13g2_inv_1, as in
*         circuits/pll.spice), its input driven with the complement through 100 ohm: en falls
*         with fb's last falling edge (25 ns) and rises at the dividers' release, 0.2 ns (the
*         logic's clock to Q) after the reference edge at 51 ns (release at the rising edge:
*         the restarts whose first fb edge comes early) or at 56 ns (the falling edge: the late
*         ones)
*   e = -4.2, -3.3, -1.9, -0.34, -0.04 ns (m42, m33, m19, m034, m004: released at the rising
*       edge; the first fb edge comes twake + tco - 10 ns from the compared edge, -1.73 /
*       -0.10 / -4.18 ns at tt / slow / fast on the model bench's block figures of 2026-12-21,
*       -1.9 / -0.34 / -3.3 ns on those before the detector's clear, without tco),
*       +0.3, +1.7, +2.5 ns (p03, p17, p25: released at the falling edge, twake + tco - 5 ns,
*       which the sequencer takes only where it stays under 2.5 ns: +0.82 ns at fast)
* Each detector input also carries a kit sg13g2_buf_1 (the TDC's input stage on the same nets)
* and a 3 fF wire estimate; each output drives a kit sg13g2_inv_1 (the logic's input), as on the
* bbpfd bench.
* measure.states restart reads bbpfd_restart.txt and prints, for each detector, the first
* decision after the restart (first_ok_K), the wrong ones among the first 8 (wrong8_K) and the
* three before the stop (pre_ok_K), and over all wrong_first, the worst wrong8_K of the deck.
* A decision is read where the logic samples it (the reference's falling edge after the
* compared reference edge, the one nearest the fb edge) and is right where it is clean,
* one-hot and points the right way (up for fb late).
* Time step: at most 100 ps; every source corner is a breakpoint.
.options method=trap reltol=1e-4 trtol=3
vdd vdd 0 {vdd}
vrs rsrc 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)

* detector m42: the first feedback edge after the restart 4.2 ns before a reference edge, released at the rising edge
rrs_m42 rsrc rdrv_m42 100
xdr_m42 ref_m42 rdrv_m42 vdd 0 sg13g2_buf_2
vfw_m42 fsrc_m42 fmid_m42 pulse(0 {vdd} 56.8n 60p 60p 3.94n 10n)
vfp_m42 fmid_m42 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_m42 fsrc_m42 fdrv_m42 100
xdf_m42 fb_m42 fdrv_m42 vdd 0 sg13g2_buf_2
ven_m42 esrc_m42 0 pwl(0 0 25.02n 0 25.08n {vdd} 51.2n {vdd} 51.26n 0)
res_m42 esrc_m42 edrv_m42 100
xen_m42 en_m42 edrv_m42 vdd 0 sg13g2_inv_1
xtr_m42 tr_m42 ref_m42 vdd 0 sg13g2_buf_1
xtf_m42 tf_m42 fb_m42 vdd 0 sg13g2_buf_1
Cwr_m42 ref_m42 0 3f
Cwf_m42 fb_m42 0 3f
xb_m42 vdd 0 ref_m42 fb_m42 en_m42 up_m42 dn_m42 bbpfd
xlu_m42 lu_m42 up_m42 vdd 0 sg13g2_inv_1
xld_m42 ld_m42 dn_m42 vdd 0 sg13g2_inv_1

* detector m33: the first feedback edge after the restart 3.3 ns before a reference edge, released at the rising edge
rrs_m33 rsrc rdrv_m33 100
xdr_m33 ref_m33 rdrv_m33 vdd 0 sg13g2_buf_2
vfw_m33 fsrc_m33 fmid_m33 pulse(0 {vdd} 57.7n 60p 60p 3.94n 10n)
vfp_m33 fmid_m33 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_m33 fsrc_m33 fdrv_m33 100
xdf_m33 fb_m33 fdrv_m33 vdd 0 sg13g2_buf_2
ven_m33 esrc_m33 0 pwl(0 0 25.02n 0 25.08n {vdd} 51.2n {vdd} 51.26n 0)
res_m33 esrc_m33 edrv_m33 100
xen_m33 en_m33 edrv_m33 vdd 0 sg13g2_inv_1
xtr_m33 tr_m33 ref_m33 vdd 0 sg13g2_buf_1
xtf_m33 tf_m33 fb_m33 vdd 0 sg13g2_buf_1
Cwr_m33 ref_m33 0 3f
Cwf_m33 fb_m33 0 3f
xb_m33 vdd 0 ref_m33 fb_m33 en_m33 up_m33 dn_m33 bbpfd
xlu_m33 lu_m33 up_m33 vdd 0 sg13g2_inv_1
xld_m33 ld_m33 dn_m33 vdd 0 sg13g2_inv_1

* detector m19: the first feedback edge after the restart 1.9 ns before a reference edge, released at the rising edge
rrs_m19 rsrc rdrv_m19 100
xdr_m19 ref_m19 rdrv_m19 vdd 0 sg13g2_buf_2
vfw_m19 fsrc_m19 fmid_m19 pulse(0 {vdd} 59.1n 60p 60p 3.94n 10n)
vfp_m19 fmid_m19 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_m19 fsrc_m19 fdrv_m19 100
xdf_m19 fb_m19 fdrv_m19 vdd 0 sg13g2_buf_2
ven_m19 esrc_m19 0 pwl(0 0 25.02n 0 25.08n {vdd} 51.2n {vdd} 51.26n 0)
res_m19 esrc_m19 edrv_m19 100
xen_m19 en_m19 edrv_m19 vdd 0 sg13g2_inv_1
xtr_m19 tr_m19 ref_m19 vdd 0 sg13g2_buf_1
xtf_m19 tf_m19 fb_m19 vdd 0 sg13g2_buf_1
Cwr_m19 ref_m19 0 3f
Cwf_m19 fb_m19 0 3f
xb_m19 vdd 0 ref_m19 fb_m19 en_m19 up_m19 dn_m19 bbpfd
xlu_m19 lu_m19 up_m19 vdd 0 sg13g2_inv_1
xld_m19 ld_m19 dn_m19 vdd 0 sg13g2_inv_1

* detector m034: the first feedback edge after the restart 0.34 ns before a reference edge, released at the rising edge
rrs_m034 rsrc rdrv_m034 100
xdr_m034 ref_m034 rdrv_m034 vdd 0 sg13g2_buf_2
vfw_m034 fsrc_m034 fmid_m034 pulse(0 {vdd} 60.66n 60p 60p 3.94n 10n)
vfp_m034 fmid_m034 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_m034 fsrc_m034 fdrv_m034 100
xdf_m034 fb_m034 fdrv_m034 vdd 0 sg13g2_buf_2
ven_m034 esrc_m034 0 pwl(0 0 25.02n 0 25.08n {vdd} 51.2n {vdd} 51.26n 0)
res_m034 esrc_m034 edrv_m034 100
xen_m034 en_m034 edrv_m034 vdd 0 sg13g2_inv_1
xtr_m034 tr_m034 ref_m034 vdd 0 sg13g2_buf_1
xtf_m034 tf_m034 fb_m034 vdd 0 sg13g2_buf_1
Cwr_m034 ref_m034 0 3f
Cwf_m034 fb_m034 0 3f
xb_m034 vdd 0 ref_m034 fb_m034 en_m034 up_m034 dn_m034 bbpfd
xlu_m034 lu_m034 up_m034 vdd 0 sg13g2_inv_1
xld_m034 ld_m034 dn_m034 vdd 0 sg13g2_inv_1

* detector m004: the first feedback edge after the restart 0.04 ns before a reference edge, released at the rising edge
rrs_m004 rsrc rdrv_m004 100
xdr_m004 ref_m004 rdrv_m004 vdd 0 sg13g2_buf_2
vfw_m004 fsrc_m004 fmid_m004 pulse(0 {vdd} 60.96n 60p 60p 3.94n 10n)
vfp_m004 fmid_m004 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_m004 fsrc_m004 fdrv_m004 100
xdf_m004 fb_m004 fdrv_m004 vdd 0 sg13g2_buf_2
ven_m004 esrc_m004 0 pwl(0 0 25.02n 0 25.08n {vdd} 51.2n {vdd} 51.26n 0)
res_m004 esrc_m004 edrv_m004 100
xen_m004 en_m004 edrv_m004 vdd 0 sg13g2_inv_1
xtr_m004 tr_m004 ref_m004 vdd 0 sg13g2_buf_1
xtf_m004 tf_m004 fb_m004 vdd 0 sg13g2_buf_1
Cwr_m004 ref_m004 0 3f
Cwf_m004 fb_m004 0 3f
xb_m004 vdd 0 ref_m004 fb_m004 en_m004 up_m004 dn_m004 bbpfd
xlu_m004 lu_m004 up_m004 vdd 0 sg13g2_inv_1
xld_m004 ld_m004 dn_m004 vdd 0 sg13g2_inv_1

* detector p03: the first feedback edge after the restart 0.3 ns after a reference edge, released at the falling edge
rrs_p03 rsrc rdrv_p03 100
xdr_p03 ref_p03 rdrv_p03 vdd 0 sg13g2_buf_2
vfw_p03 fsrc_p03 fmid_p03 pulse(0 {vdd} 61.3n 60p 60p 3.94n 10n)
vfp_p03 fmid_p03 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_p03 fsrc_p03 fdrv_p03 100
xdf_p03 fb_p03 fdrv_p03 vdd 0 sg13g2_buf_2
ven_p03 esrc_p03 0 pwl(0 0 25.02n 0 25.08n {vdd} 56.2n {vdd} 56.26n 0)
res_p03 esrc_p03 edrv_p03 100
xen_p03 en_p03 edrv_p03 vdd 0 sg13g2_inv_1
xtr_p03 tr_p03 ref_p03 vdd 0 sg13g2_buf_1
xtf_p03 tf_p03 fb_p03 vdd 0 sg13g2_buf_1
Cwr_p03 ref_p03 0 3f
Cwf_p03 fb_p03 0 3f
xb_p03 vdd 0 ref_p03 fb_p03 en_p03 up_p03 dn_p03 bbpfd
xlu_p03 lu_p03 up_p03 vdd 0 sg13g2_inv_1
xld_p03 ld_p03 dn_p03 vdd 0 sg13g2_inv_1

* detector p17: the first feedback edge after the restart 1.7 ns after a reference edge, released at the falling edge
rrs_p17 rsrc rdrv_p17 100
xdr_p17 ref_p17 rdrv_p17 vdd 0 sg13g2_buf_2
vfw_p17 fsrc_p17 fmid_p17 pulse(0 {vdd} 62.7n 60p 60p 3.94n 10n)
vfp_p17 fmid_p17 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_p17 fsrc_p17 fdrv_p17 100
xdf_p17 fb_p17 fdrv_p17 vdd 0 sg13g2_buf_2
ven_p17 esrc_p17 0 pwl(0 0 25.02n 0 25.08n {vdd} 56.2n {vdd} 56.26n 0)
res_p17 esrc_p17 edrv_p17 100
xen_p17 en_p17 edrv_p17 vdd 0 sg13g2_inv_1
xtr_p17 tr_p17 ref_p17 vdd 0 sg13g2_buf_1
xtf_p17 tf_p17 fb_p17 vdd 0 sg13g2_buf_1
Cwr_p17 ref_p17 0 3f
Cwf_p17 fb_p17 0 3f
xb_p17 vdd 0 ref_p17 fb_p17 en_p17 up_p17 dn_p17 bbpfd
xlu_p17 lu_p17 up_p17 vdd 0 sg13g2_inv_1
xld_p17 ld_p17 dn_p17 vdd 0 sg13g2_inv_1

* detector p25: the first feedback edge after the restart 2.5 ns after a reference edge, released at the falling edge
rrs_p25 rsrc rdrv_p25 100
xdr_p25 ref_p25 rdrv_p25 vdd 0 sg13g2_buf_2
vfw_p25 fsrc_p25 fmid_p25 pulse(0 {vdd} 63.5n 60p 60p 3.94n 10n)
vfp_p25 fmid_p25 0 pwl(0 0 1.02n 0 1.08n {vdd} 5.02n {vdd} 5.08n 0 11.02n 0 11.08n {vdd} 15.02n {vdd} 15.08n 0 21.02n 0 21.08n {vdd} 25.02n {vdd} 25.08n 0)
rfs_p25 fsrc_p25 fdrv_p25 100
xdf_p25 fb_p25 fdrv_p25 vdd 0 sg13g2_buf_2
ven_p25 esrc_p25 0 pwl(0 0 25.02n 0 25.08n {vdd} 56.2n {vdd} 56.26n 0)
res_p25 esrc_p25 edrv_p25 100
xen_p25 en_p25 edrv_p25 vdd 0 sg13g2_inv_1
xtr_p25 tr_p25 ref_p25 vdd 0 sg13g2_buf_1
xtf_p25 tf_p25 fb_p25 vdd 0 sg13g2_buf_1
Cwr_p25 ref_p25 0 3f
Cwf_p25 fb_p25 0 3f
xb_p25 vdd 0 ref_p25 fb_p25 en_p25 up_p25 dn_p25 bbpfd
xlu_p25 lu_p25 up_p25 vdd 0 sg13g2_inv_1
xld_p25 ld_p25 dn_p25 vdd 0 sg13g2_inv_1

.save v(vdd) v(ref_m42) v(fb_m42) v(en_m42) v(up_m42) v(dn_m42) v(ref_m33) v(fb_m33) v(en_m33) v(up_m33) v(dn_m33) v(ref_m19) v(fb_m19) v(en_m19) v(up_m19) v(dn_m19) v(ref_m034) v(fb_m034) v(en_m034) v(up_m034) v(dn_m034) v(ref_m004) v(fb_m004) v(en_m004) v(up_m004) v(dn_m004) v(ref_p03) v(fb_p03) v(en_p03) v(up_p03) v(dn_p03) v(ref_p17) v(fb_p17) v(en_p17) v(up_p17) v(dn_p17) v(ref_p25) v(fb_p25) v(en_p25) v(up_p25) v(dn_p25)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 140n 0 100p
wrdata bbpfd_restart.txt v(vdd) v(ref_m42) v(fb_m42) v(en_m42) v(up_m42) v(dn_m42) v(ref_m33) v(fb_m33) v(en_m33) v(up_m33) v(dn_m33) v(ref_m19) v(fb_m19) v(en_m19) v(up_m19) v(dn_m19) v(ref_m034) v(fb_m034) v(en_m034) v(up_m034) v(dn_m034) v(ref_m004) v(fb_m004) v(en_m004) v(up_m004) v(dn_m004) v(ref_p03) v(fb_p03) v(en_p03) v(up_p03) v(dn_p03) v(ref_p17) v(fb_p17) v(en_p17) v(up_p17) v(dn_p17) v(ref_p25) v(fb_p25) v(en_p25) v(up_p25) v(dn_p25)
.endc
.end
