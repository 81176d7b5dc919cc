* bbpfd bench: the BB-PFD's sign under a frequency error and its decision near zero offset
*
* Three bbpfd instances, each with its own reference and feedback, all driven the same way: a
* pulse (60 ps edges) through a 100 ohm source impedance into a kit sg13g2_buf_2, the real
* driver. The references are 100 MHz; the feedbacks:
*   _s  fb period 10.2 ns (2% slow): the decision must be up in most cycles
*   _f  fb period 9.8 ns (2% fast): the decision must be dn in most cycles
*   _z  fb period 10.0004 ns, first edge 4 ps early: t(fb) - t(ref) moves by 0.4 ps a cycle
*       from -4 ps to about +8 ps, a fine look at the decision near zero (no dead zone)
* The feedback pulses have a 40% duty cycle, as the counter's /5 gives. Each detector input also
* carries a kit sg13g2_buf_1, the TDC's input stage that hangs on the same nets in the design,
* and a 3 fF wire estimate; each output drives a kit sg13g2_inv_1 (the logic's input).
* measure.tdc --bbpfd reads bbpfd.txt and prints slow_right_pct, fast_right_pct (per cent of
* sampled cycles with the right sign), fine_zero_ps (offset of the dn -> up turn), fine_clean,
* fine_valid_ns (latest settling after the later edge) and fine_held (see its module text).
* Cost: about 2 min of ngspice on one core at each of tt, slow and fast (three 52-transistor
* detectors, 32 cycles); with the earlier 124-transistor detector it took 5.5 min at tt.
.options method=trap reltol=1e-4 trtol=3
vdd vdd 0 {vdd}
vrs_s rsrc_s 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
vrs_f rsrc_f 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
vrs_z rsrc_z 0 pulse(0 {vdd} 1n 60p 60p 4.94n 10n)
vfs_s fsrc_s 0 pulse(0 {vdd} 1n 60p 60p 4.02n 10.2n)
vfs_f fsrc_f 0 pulse(0 {vdd} 1n 60p 60p 3.86n 9.8n)
vfs_z fsrc_z 0 pulse(0 {vdd} 0.996n 60p 60p 3.94n 10.0004n)
rrs_s rsrc_s rdrv_s 100
rrs_f rsrc_f rdrv_f 100
rrs_z rsrc_z rdrv_z 100
rfs_s fsrc_s fdrv_s 100
rfs_f fsrc_f fdrv_f 100
rfs_z fsrc_z fdrv_z 100
xdr_s ref_s rdrv_s vdd 0 sg13g2_buf_2
xdr_f ref_f rdrv_f vdd 0 sg13g2_buf_2
xdr_z ref_z rdrv_z vdd 0 sg13g2_buf_2
xdf_s fb_s fdrv_s vdd 0 sg13g2_buf_2
xdf_f fb_f fdrv_f vdd 0 sg13g2_buf_2
xdf_z fb_z fdrv_z vdd 0 sg13g2_buf_2
xtr_s tr_s ref_s vdd 0 sg13g2_buf_1
xtr_f tr_f ref_f vdd 0 sg13g2_buf_1
xtr_z tr_z ref_z vdd 0 sg13g2_buf_1
xtf_s tf_s fb_s vdd 0 sg13g2_buf_1
xtf_f tf_f fb_f vdd 0 sg13g2_buf_1
xtf_z tf_z fb_z vdd 0 sg13g2_buf_1
Cwr_s ref_s 0 3f
Cwr_f ref_f 0 3f
Cwr_z ref_z 0 3f
Cwf_s fb_s 0 3f
Cwf_f fb_f 0 3f
Cwf_z fb_z 0 3f
xbs vdd 0 ref_s fb_s vdd up_s dn_s bbpfd
xbf vdd 0 ref_f fb_f vdd up_f dn_f bbpfd
xbz vdd 0 ref_z fb_z vdd up_z dn_z bbpfd
xl1 l1 up_s vdd 0 sg13g2_inv_1
xl2 l2 dn_s vdd 0 sg13g2_inv_1
xl3 l3 up_f vdd 0 sg13g2_inv_1
xl4 l4 dn_f vdd 0 sg13g2_inv_1
xl5 l5 up_z vdd 0 sg13g2_inv_1
xl6 l6 dn_z vdd 0 sg13g2_inv_1
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 320n 0 100p
wrdata bbpfd.txt v(vdd) v(ref_s) v(ref_f) v(ref_z) v(fb_s) v(fb_f) v(fb_z) v(up_s) v(dn_s) v(up_f) v(dn_f) v(up_z) v(dn_z) v(xbz.rst)
.endc
.end
