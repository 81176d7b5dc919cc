* supply_ramps: the level shifter (cml2cmos) through supply ramps of vcc and vdd
*
* A states bench (make supply-ramps: benches/states.toml, run by `signoff sim` at each corner), not
* a sign-off bench.
*
* Ten copies of the level shifter with what surrounds it in the IP (ls_rig below), each on its own
* vcc and vdd sources, in one transient of 4.6 us. The order and the ramp time (10, 15, 20, 30 or
* 1000 ns, from 0 to the corner's supply, straight):
*   c10 c15 c20 c30 c1000   vcc first (from 0.1 us), vdd from 1.2 us; down in the other order:
*                           vdd from 2.4 us, vcc from 3.5 us
*   d10 d15 d20 d30 d1000   vdd first (from 0.1 us), vcc from 1.2 us; down: vcc from 2.4 us,
*                           vdd from 3.5 us
* ls_rig: the bandgap (ib_div, its ib_dac into the DAC's 1016-unit reference diode) biasing the
* second cml_div2, the cml2cmos and a third reference diode (the first cml_div2's, npn13G2 over
* its rppd); the second cml_div2 drives the level shifter as in the IP, with the top netlist's
* wire estimates. The level shifter's output drives three kit sg13g2_inv_2, about the counter's
* 10.5 um of clock gate (div456: its flops' clocked devices), in place of the counter: the
* chain does not toggle, and the first form of this deck, with the counter itself and ten
* copies over 9 us, ran past the bench's 30 minutes at tt (make supply-ramps, 2026-12-20).
* en (the logic's en_div, which reset holds high) comes through a kit buffer on vdd, so en rises
* with vdd. The second divider's inputs stand for the first divider's outputs while the ring is
* stopped: static CML levels that follow vcc (vcc - 0.80 V and vcc - 1.19 V, its high and low
* level at tt, 0 V below), through 150 ohm, about a follower's output impedance. A supply ramps
* while the ring is stopped.
* Saved for each copy: its supplies, the level shifter's thin-oxide nodes (g, the self-biased
* inverter's gate; y, its output; its output c500; en and st, the tail switch's gate and drain)
* and its HBTs' nodes (ca, cb, t, et). measure.states ramps reads supply_ramps.txt and prints for
* each copy the largest voltage across a thin-oxide gate (the inverters' and the tail switch's,
* gate to source, drain or bulk), the largest across any two terminals of those devices, the
* highest and lowest v(g) and the largest Vce of the pair and the tail (XQA, XQB, XQT); then the
* worst of them, and the shortest of the five ramps at and above which both orders keep the
* thin-oxide devices within 1.5 V (the kit's sg13_lv model card gives 1.5 V as the largest
* drain-source voltage; it gives no other) and the HBTs within the npn13G2 model's vce_max of 1.6 V.
* Time step: at most 2 ns; the supplies' corners are breakpoints. The run starts with every
* supply and node at 0 V (uic), the circuit's DC state there.
.options method=trap reltol=1e-4

.subckt ls_rig vcc vdd vss
xbg vcc vss ibdac ib bgr
XMD ibdac ibdac vcc vcc sg13_hv_pmos w=0.5u l=1u ng=1 m=1016 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQa ib ib ea vss npn13G2 Nx=1 selft=0
XRa ea vss vss rppd w=1u l=7.4u
Bsp sp vss V = max(v(vcc) - 0.80, 0)
Bsn sn vss V = max(v(vcc) - 1.19, 0)
Rsp sp d1p 150
Rsn sn d1n 150
Cwd1p d1p vss 4.5f
Cwd1n d1n vss 4.5f
xben en vdd vdd vss sg13g2_buf_1
xdiv vcc vss ib en d1p d1n d2p d2n cml_div2
Cwd2p d2p vss 4.5f
Cwd2n d2n vss 4.5f
xls vcc vdd vss ib en d2p d2n c500 cml2cmos
Cwc500 c500 vss 6.3f
xl1 l1 c500 vdd vss sg13g2_inv_2
xl2 l2 c500 vdd vss sg13g2_inv_2
xl3 l3 c500 vdd vss sg13g2_inv_2
.ends ls_rig

Vc_c10 vcc_c10 0 pwl(0 0 100n 0 110n {vcc} 3500n {vcc} 3510n 0)
Vd_c10 vdd_c10 0 pwl(0 0 1200n 0 1210n {vdd} 2400n {vdd} 2410n 0)
xc10 vcc_c10 vdd_c10 0 ls_rig
Vc_c15 vcc_c15 0 pwl(0 0 100n 0 115n {vcc} 3500n {vcc} 3515n 0)
Vd_c15 vdd_c15 0 pwl(0 0 1200n 0 1215n {vdd} 2400n {vdd} 2415n 0)
xc15 vcc_c15 vdd_c15 0 ls_rig
Vc_c20 vcc_c20 0 pwl(0 0 100n 0 120n {vcc} 3500n {vcc} 3520n 0)
Vd_c20 vdd_c20 0 pwl(0 0 1200n 0 1220n {vdd} 2400n {vdd} 2420n 0)
xc20 vcc_c20 vdd_c20 0 ls_rig
Vc_c30 vcc_c30 0 pwl(0 0 100n 0 130n {vcc} 3500n {vcc} 3530n 0)
Vd_c30 vdd_c30 0 pwl(0 0 1200n 0 1230n {vdd} 2400n {vdd} 2430n 0)
xc30 vcc_c30 vdd_c30 0 ls_rig
Vc_c1000 vcc_c1000 0 pwl(0 0 100n 0 1100n {vcc} 3500n {vcc} 4500n 0)
Vd_c1000 vdd_c1000 0 pwl(0 0 1200n 0 2200n {vdd} 2400n {vdd} 3400n 0)
xc1000 vcc_c1000 vdd_c1000 0 ls_rig
Vc_d10 vcc_d10 0 pwl(0 0 1200n 0 1210n {vcc} 2400n {vcc} 2410n 0)
Vd_d10 vdd_d10 0 pwl(0 0 100n 0 110n {vdd} 3500n {vdd} 3510n 0)
xd10 vcc_d10 vdd_d10 0 ls_rig
Vc_d15 vcc_d15 0 pwl(0 0 1200n 0 1215n {vcc} 2400n {vcc} 2415n 0)
Vd_d15 vdd_d15 0 pwl(0 0 100n 0 115n {vdd} 3500n {vdd} 3515n 0)
xd15 vcc_d15 vdd_d15 0 ls_rig
Vc_d20 vcc_d20 0 pwl(0 0 1200n 0 1220n {vcc} 2400n {vcc} 2420n 0)
Vd_d20 vdd_d20 0 pwl(0 0 100n 0 120n {vdd} 3500n {vdd} 3520n 0)
xd20 vcc_d20 vdd_d20 0 ls_rig
Vc_d30 vcc_d30 0 pwl(0 0 1200n 0 1230n {vcc} 2400n {vcc} 2430n 0)
Vd_d30 vdd_d30 0 pwl(0 0 100n 0 130n {vdd} 3500n {vdd} 3530n 0)
xd30 vcc_d30 vdd_d30 0 ls_rig
Vc_d1000 vcc_d1000 0 pwl(0 0 1200n 0 2200n {vcc} 2400n {vcc} 3400n 0)
Vd_d1000 vdd_d1000 0 pwl(0 0 100n 0 1100n {vdd} 3500n {vdd} 4500n 0)
xd1000 vcc_d1000 vdd_d1000 0 ls_rig

.save v(vcc_c10) v(vdd_c10) v(xc10.xls.g) v(xc10.xls.y) v(xc10.c500) v(xc10.en) v(xc10.xls.st) v(xc10.xls.ca) v(xc10.xls.cb) v(xc10.xls.t) v(xc10.xls.et)
.save v(vcc_c15) v(vdd_c15) v(xc15.xls.g) v(xc15.xls.y) v(xc15.c500) v(xc15.en) v(xc15.xls.st) v(xc15.xls.ca) v(xc15.xls.cb) v(xc15.xls.t) v(xc15.xls.et)
.save v(vcc_c20) v(vdd_c20) v(xc20.xls.g) v(xc20.xls.y) v(xc20.c500) v(xc20.en) v(xc20.xls.st) v(xc20.xls.ca) v(xc20.xls.cb) v(xc20.xls.t) v(xc20.xls.et)
.save v(vcc_c30) v(vdd_c30) v(xc30.xls.g) v(xc30.xls.y) v(xc30.c500) v(xc30.en) v(xc30.xls.st) v(xc30.xls.ca) v(xc30.xls.cb) v(xc30.xls.t) v(xc30.xls.et)
.save v(vcc_c1000) v(vdd_c1000) v(xc1000.xls.g) v(xc1000.xls.y) v(xc1000.c500) v(xc1000.en) v(xc1000.xls.st) v(xc1000.xls.ca) v(xc1000.xls.cb) v(xc1000.xls.t) v(xc1000.xls.et)
.save v(vcc_d10) v(vdd_d10) v(xd10.xls.g) v(xd10.xls.y) v(xd10.c500) v(xd10.en) v(xd10.xls.st) v(xd10.xls.ca) v(xd10.xls.cb) v(xd10.xls.t) v(xd10.xls.et)
.save v(vcc_d15) v(vdd_d15) v(xd15.xls.g) v(xd15.xls.y) v(xd15.c500) v(xd15.en) v(xd15.xls.st) v(xd15.xls.ca) v(xd15.xls.cb) v(xd15.xls.t) v(xd15.xls.et)
.save v(vcc_d20) v(vdd_d20) v(xd20.xls.g) v(xd20.xls.y) v(xd20.c500) v(xd20.en) v(xd20.xls.st) v(xd20.xls.ca) v(xd20.xls.cb) v(xd20.xls.t) v(xd20.xls.et)
.save v(vcc_d30) v(vdd_d30) v(xd30.xls.g) v(xd30.xls.y) v(xd30.c500) v(xd30.en) v(xd30.xls.st) v(xd30.xls.ca) v(xd30.xls.cb) v(xd30.xls.t) v(xd30.xls.et)
.save v(vcc_d1000) v(vdd_d1000) v(xd1000.xls.g) v(xd1000.xls.y) v(xd1000.c500) v(xd1000.en) v(xd1000.xls.st) v(xd1000.xls.ca) v(xd1000.xls.cb) v(xd1000.xls.t) v(xd1000.xls.et)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n 4.6u 0 2n uic
wrdata supply_ramps.txt v(vcc_c10) v(vdd_c10) v(xc10.xls.g) v(xc10.xls.y) v(xc10.c500) v(xc10.en) v(xc10.xls.st) v(xc10.xls.ca) v(xc10.xls.cb) v(xc10.xls.t) v(xc10.xls.et) v(vcc_c15) v(vdd_c15) v(xc15.xls.g) v(xc15.xls.y) v(xc15.c500) v(xc15.en) v(xc15.xls.st) v(xc15.xls.ca) v(xc15.xls.cb) v(xc15.xls.t) v(xc15.xls.et) v(vcc_c20) v(vdd_c20) v(xc20.xls.g) v(xc20.xls.y) v(xc20.c500) v(xc20.en) v(xc20.xls.st) v(xc20.xls.ca) v(xc20.xls.cb) v(xc20.xls.t) v(xc20.xls.et) v(vcc_c30) v(vdd_c30) v(xc30.xls.g) v(xc30.xls.y) v(xc30.c500) v(xc30.en) v(xc30.xls.st) v(xc30.xls.ca) v(xc30.xls.cb) v(xc30.xls.t) v(xc30.xls.et) v(vcc_c1000) v(vdd_c1000) v(xc1000.xls.g) v(xc1000.xls.y) v(xc1000.c500) v(xc1000.en) v(xc1000.xls.st) v(xc1000.xls.ca) v(xc1000.xls.cb) v(xc1000.xls.t) v(xc1000.xls.et) v(vcc_d10) v(vdd_d10) v(xd10.xls.g) v(xd10.xls.y) v(xd10.c500) v(xd10.en) v(xd10.xls.st) v(xd10.xls.ca) v(xd10.xls.cb) v(xd10.xls.t) v(xd10.xls.et) v(vcc_d15) v(vdd_d15) v(xd15.xls.g) v(xd15.xls.y) v(xd15.c500) v(xd15.en) v(xd15.xls.st) v(xd15.xls.ca) v(xd15.xls.cb) v(xd15.xls.t) v(xd15.xls.et) v(vcc_d20) v(vdd_d20) v(xd20.xls.g) v(xd20.xls.y) v(xd20.c500) v(xd20.en) v(xd20.xls.st) v(xd20.xls.ca) v(xd20.xls.cb) v(xd20.xls.t) v(xd20.xls.et) v(vcc_d30) v(vdd_d30) v(xd30.xls.g) v(xd30.xls.y) v(xd30.c500) v(xd30.en) v(xd30.xls.st) v(xd30.xls.ca) v(xd30.xls.cb) v(xd30.xls.t) v(xd30.xls.et) v(vcc_d1000) v(vdd_d1000) v(xd1000.xls.g) v(xd1000.xls.y) v(xd1000.c500) v(xd1000.en) v(xd1000.xls.st) v(xd1000.xls.ca) v(xd1000.xls.cb) v(xd1000.xls.t) v(xd1000.xls.et)
.endc
.end
