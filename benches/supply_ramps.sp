* supply_ramps: the level shifter (cml2cmos) through supply ramps of vcc and vdd
*
* A states bench (make supply-ramps: benches/states.toml, run by `signoff sim` at each corner), not
* a sign-off bench.
*
* Ten copies of the level shifter with what surrounds it in the IP (ls_rig below), each on its own
* vcc and vdd sources, in one transient of 9 us. The order and the ramp time (10, 30, 100 or
* 1000 ns, from 0 to the corner's supply, straight):
*   c10 c30 c100 c1000   vcc first (from 0.1 us), vdd 2 us later (from 2.1 us); down in the
*                        other order: vdd from 5 us, vcc from 7 us
*   d10 d30 d100 d1000   vdd first (from 0.1 us), vcc from 2.1 us; down: vcc from 5 us, vdd 7 us
*   t10 t1000            both together, up from 0.1 us and down from 5 us
* ls_rig: the bandgap (ib_div, its ib_dac into the DAC's 1016-unit reference diode) biasing the
* second cml_div2, the cml2cmos and a third reference diode (the first cml_div2's, npn13G2 over
* its rppd); the second cml_div2 drives the level shifter, which drives the counter (div456), as
* in the IP, with the top netlist's wire estimates. en (the logic's en_div, which reset holds
* high), s0 and s1 (N = 20) come through kit buffers on vdd, so en rises with vdd. The second
* divider's inputs stand for the first divider's outputs while the ring is stopped: static CML
* levels that follow vcc (vcc - 0.80 V and vcc - 1.19 V, its high and low level at tt, 0 V below),
* through 150 ohm, about a follower's output impedance. The chain does not toggle: a supply
* ramps while the ring is stopped.
* Saved for each copy: its supplies, the level shifter's thin-oxide nodes (g, the self-biased
* inverter's gate; y, its output; its output c500; en and st, the tail switch's gate and drain)
* and its HBTs' nodes (ca, cb, t, et). measure.states ramps reads supply_ramps.txt and prints for
* each copy the largest voltage across a thin-oxide gate (the inverters' and the tail switch's,
* gate to source, drain or bulk), the largest across any two terminals of those devices, the
* highest and lowest v(g) and the largest Vce of the pair and the tail (XQA, XQB, XQT); then the
* worst of them, and the shortest of the four ramps at and above which every order keeps the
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
xbs0 s0 vdd vdd vss sg13g2_buf_1
xbs1 s1 vss vdd vss sg13g2_buf_1
xdiv vcc vss ib en d1p d1n d2p d2n cml_div2
Cwd2p d2p vss 4.5f
Cwd2n d2n vss 4.5f
xls vcc vdd vss ib en d2p d2n c500 cml2cmos
Cwc500 c500 vss 6.3f
xcnt vdd vss c500 en s0 s1 fb div456
Cwfb fb vss 15.3f
.ends ls_rig

Vc_c10 vcc_c10 0 pwl(0 0 100n 0 110n {vcc} 7000n {vcc} 7010n 0)
Vd_c10 vdd_c10 0 pwl(0 0 2100n 0 2110n {vdd} 5000n {vdd} 5010n 0)
xc10 vcc_c10 vdd_c10 0 ls_rig
Vc_c30 vcc_c30 0 pwl(0 0 100n 0 130n {vcc} 7000n {vcc} 7030n 0)
Vd_c30 vdd_c30 0 pwl(0 0 2100n 0 2130n {vdd} 5000n {vdd} 5030n 0)
xc30 vcc_c30 vdd_c30 0 ls_rig
Vc_c100 vcc_c100 0 pwl(0 0 100n 0 200n {vcc} 7000n {vcc} 7100n 0)
Vd_c100 vdd_c100 0 pwl(0 0 2100n 0 2200n {vdd} 5000n {vdd} 5100n 0)
xc100 vcc_c100 vdd_c100 0 ls_rig
Vc_c1000 vcc_c1000 0 pwl(0 0 100n 0 1100n {vcc} 7000n {vcc} 8000n 0)
Vd_c1000 vdd_c1000 0 pwl(0 0 2100n 0 3100n {vdd} 5000n {vdd} 6000n 0)
xc1000 vcc_c1000 vdd_c1000 0 ls_rig
Vc_d10 vcc_d10 0 pwl(0 0 2100n 0 2110n {vcc} 5000n {vcc} 5010n 0)
Vd_d10 vdd_d10 0 pwl(0 0 100n 0 110n {vdd} 7000n {vdd} 7010n 0)
xd10 vcc_d10 vdd_d10 0 ls_rig
Vc_d30 vcc_d30 0 pwl(0 0 2100n 0 2130n {vcc} 5000n {vcc} 5030n 0)
Vd_d30 vdd_d30 0 pwl(0 0 100n 0 130n {vdd} 7000n {vdd} 7030n 0)
xd30 vcc_d30 vdd_d30 0 ls_rig
Vc_d100 vcc_d100 0 pwl(0 0 2100n 0 2200n {vcc} 5000n {vcc} 5100n 0)
Vd_d100 vdd_d100 0 pwl(0 0 100n 0 200n {vdd} 7000n {vdd} 7100n 0)
xd100 vcc_d100 vdd_d100 0 ls_rig
Vc_d1000 vcc_d1000 0 pwl(0 0 2100n 0 3100n {vcc} 5000n {vcc} 6000n 0)
Vd_d1000 vdd_d1000 0 pwl(0 0 100n 0 1100n {vdd} 7000n {vdd} 8000n 0)
xd1000 vcc_d1000 vdd_d1000 0 ls_rig
Vc_t10 vcc_t10 0 pwl(0 0 100n 0 110n {vcc} 5000n {vcc} 5010n 0)
Vd_t10 vdd_t10 0 pwl(0 0 100n 0 110n {vdd} 5000n {vdd} 5010n 0)
xt10 vcc_t10 vdd_t10 0 ls_rig
Vc_t1000 vcc_t1000 0 pwl(0 0 100n 0 1100n {vcc} 5000n {vcc} 6000n 0)
Vd_t1000 vdd_t1000 0 pwl(0 0 100n 0 1100n {vdd} 5000n {vdd} 6000n 0)
xt1000 vcc_t1000 vdd_t1000 0 ls_rig

.save v(vcc_c10) v(vdd_c10) v(xc10.xls.g) v(xc10.xls.y) v(xc10.c500) v(xc10.en) v(xc10.xls.st) v(xc10.xls.ca) v(xc10.xls.cb) v(xc10.xls.t) v(xc10.xls.et)
.save v(vcc_c30) v(vdd_c30) v(xc30.xls.g) v(xc30.xls.y) v(xc30.c500) v(xc30.en) v(xc30.xls.st) v(xc30.xls.ca) v(xc30.xls.cb) v(xc30.xls.t) v(xc30.xls.et)
.save v(vcc_c100) v(vdd_c100) v(xc100.xls.g) v(xc100.xls.y) v(xc100.c500) v(xc100.en) v(xc100.xls.st) v(xc100.xls.ca) v(xc100.xls.cb) v(xc100.xls.t) v(xc100.xls.et)
.save v(vcc_c1000) v(vdd_c1000) v(xc1000.xls.g) v(xc1000.xls.y) v(xc1000.c500) v(xc1000.en) v(xc1000.xls.st) v(xc1000.xls.ca) v(xc1000.xls.cb) v(xc1000.xls.t) v(xc1000.xls.et)
.save v(vcc_d10) v(vdd_d10) v(xd10.xls.g) v(xd10.xls.y) v(xd10.c500) v(xd10.en) v(xd10.xls.st) v(xd10.xls.ca) v(xd10.xls.cb) v(xd10.xls.t) v(xd10.xls.et)
.save v(vcc_d30) v(vdd_d30) v(xd30.xls.g) v(xd30.xls.y) v(xd30.c500) v(xd30.en) v(xd30.xls.st) v(xd30.xls.ca) v(xd30.xls.cb) v(xd30.xls.t) v(xd30.xls.et)
.save v(vcc_d100) v(vdd_d100) v(xd100.xls.g) v(xd100.xls.y) v(xd100.c500) v(xd100.en) v(xd100.xls.st) v(xd100.xls.ca) v(xd100.xls.cb) v(xd100.xls.t) v(xd100.xls.et)
.save v(vcc_d1000) v(vdd_d1000) v(xd1000.xls.g) v(xd1000.xls.y) v(xd1000.c500) v(xd1000.en) v(xd1000.xls.st) v(xd1000.xls.ca) v(xd1000.xls.cb) v(xd1000.xls.t) v(xd1000.xls.et)
.save v(vcc_t10) v(vdd_t10) v(xt10.xls.g) v(xt10.xls.y) v(xt10.c500) v(xt10.en) v(xt10.xls.st) v(xt10.xls.ca) v(xt10.xls.cb) v(xt10.xls.t) v(xt10.xls.et)
.save v(vcc_t1000) v(vdd_t1000) v(xt1000.xls.g) v(xt1000.xls.y) v(xt1000.c500) v(xt1000.en) v(xt1000.xls.st) v(xt1000.xls.ca) v(xt1000.xls.cb) v(xt1000.xls.t) v(xt1000.xls.et)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n 9u 0 2n uic
wrdata supply_ramps.txt v(vcc_c10) v(vdd_c10) v(xc10.xls.g) v(xc10.xls.y) v(xc10.c500) v(xc10.en) v(xc10.xls.st) v(xc10.xls.ca) v(xc10.xls.cb) v(xc10.xls.t) v(xc10.xls.et) v(vcc_c30) v(vdd_c30) v(xc30.xls.g) v(xc30.xls.y) v(xc30.c500) v(xc30.en) v(xc30.xls.st) v(xc30.xls.ca) v(xc30.xls.cb) v(xc30.xls.t) v(xc30.xls.et) v(vcc_c100) v(vdd_c100) v(xc100.xls.g) v(xc100.xls.y) v(xc100.c500) v(xc100.en) v(xc100.xls.st) v(xc100.xls.ca) v(xc100.xls.cb) v(xc100.xls.t) v(xc100.xls.et) v(vcc_c1000) v(vdd_c1000) v(xc1000.xls.g) v(xc1000.xls.y) v(xc1000.c500) v(xc1000.en) v(xc1000.xls.st) v(xc1000.xls.ca) v(xc1000.xls.cb) v(xc1000.xls.t) v(xc1000.xls.et) v(vcc_d10) v(vdd_d10) v(xd10.xls.g) v(xd10.xls.y) v(xd10.c500) v(xd10.en) v(xd10.xls.st) v(xd10.xls.ca) v(xd10.xls.cb) v(xd10.xls.t) v(xd10.xls.et) v(vcc_d30) v(vdd_d30) v(xd30.xls.g) v(xd30.xls.y) v(xd30.c500) v(xd30.en) v(xd30.xls.st) v(xd30.xls.ca) v(xd30.xls.cb) v(xd30.xls.t) v(xd30.xls.et) v(vcc_d100) v(vdd_d100) v(xd100.xls.g) v(xd100.xls.y) v(xd100.c500) v(xd100.en) v(xd100.xls.st) v(xd100.xls.ca) v(xd100.xls.cb) v(xd100.xls.t) v(xd100.xls.et) v(vcc_d1000) v(vdd_d1000) v(xd1000.xls.g) v(xd1000.xls.y) v(xd1000.c500) v(xd1000.en) v(xd1000.xls.st) v(xd1000.xls.ca) v(xd1000.xls.cb) v(xd1000.xls.t) v(xd1000.xls.et) v(vcc_t10) v(vdd_t10) v(xt10.xls.g) v(xt10.xls.y) v(xt10.c500) v(xt10.en) v(xt10.xls.st) v(xt10.xls.ca) v(xt10.xls.cb) v(xt10.xls.t) v(xt10.xls.et) v(vcc_t1000) v(vdd_t1000) v(xt1000.xls.g) v(xt1000.xls.y) v(xt1000.c500) v(xt1000.en) v(xt1000.xls.st) v(xt1000.xls.ca) v(xt1000.xls.cb) v(xt1000.xls.t) v(xt1000.xls.et)
.endc
.end
