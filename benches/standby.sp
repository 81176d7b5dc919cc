* standby: every block's supply current with the IP in standby (en_dco and en_div low)
*
* A states bench (make standby: benches/states.toml, run by `signoff sim` at each corner and
* temperature), not a sign-off bench.
*
* Standby as the logic makes it (rtl/jetrelock_seq.sv, SLEEP): en_dco and en_div low (the ring's
* tails, both cml_div2 and the level shifter off, the counter held in reset, so fb stays low),
* every code held, the bandgap and the DAC running; ref (the logic's clock) runs on. The codes
* here: band 4 (b2), fine code 128 (t0 .. t7), l = 0, N = 20 (s0); the DAC's total varies by
* 0.4 % over the codes (circuits/dco_dac.spice). Every logic net reaches its block through a
* kit sg13g2_inv_1 on vdd, as in the top netlist, driven with the complement of its level.
* Two copies of the IP: the blocks wired as circuits/pll.spice wires them, with the top
* netlist's wire estimates and 20 fF on each clk, but each block on supply sources of its own
* (so that each block's current is read), and the top netlist itself (xpll) on one vcc and one
* vdd, its ref held low. measure.states standby requires the two copies' vcc and vdd currents to
* agree before ref starts (a check that the copy is wired as the top netlist is).
* The ring is the schematic: the drawn block's extraction adds capacitance only, so the DC
* currents are the same.
* Start: every supply, the logic's levels among them, ramps from 0 V in 20 ns from every node at
* 0 V (uic, the circuit's DC state at 0 V): with ngspice's operating point in its place the
* operating point stopped at -40 C (tt: timestep too small in the bandgap's XQ3, with and without
* the tuning bench's node hints; make standby, 2026-12-20), and the fast corner is at -40 C.
* ref: 100 MHz from 120 ns, 60 ps edges, through 100 ohm into a kit sg13g2_buf_2 on a supply of
* its own (not counted). One transient of 160 ns: from 100 to 120 ns (ref still low) both copies
* are compared; the means over the two whole reference cycles from 140 to 160 ns give every
* block's current with ref running, the standby as it is. The start's slowest part is the DAC's
* gate line, which the bandgap's 150 uA pulls down from vcc (a first form of this deck, with
* 100 ns, had the DAC's current still 2 % under its final value at 90 to 100 ns at slow; from
* 130 ns on it moves by less than 0.1 %).
* Currents: where one block takes a current out of another's line, it is counted with the block
* whose supply delivers it: the DAC's reference current (ib_dac) and its tuning currents into the
* ring's mirror diodes with dco_dac, ib_div into the dividers' reference diodes with bgr.
* Also saved: the level shifter's pair and tail nodes (its HBTs' Vce in standby), its
* self-biased inverter's gate and output (g, y) and those of the ring's first output buffer
* (xdco.xb0: g, x), where the inverters rest in standby.
.options method=trap reltol=1e-4

vvcc_bgr vcc_bgr 0 pwl(0 0 20n {vcc})
vvcc_dac vcc_dac 0 pwl(0 0 20n {vcc})
vvdd_dac vdd_dac 0 pwl(0 0 20n {vdd})
vvcc_dco vcc_dco 0 pwl(0 0 20n {vcc})
vvdd_dco vdd_dco 0 pwl(0 0 20n {vdd})
vvcc_div1 vcc_div1 0 pwl(0 0 20n {vcc})
vvcc_div2 vcc_div2 0 pwl(0 0 20n {vcc})
vvcc_ls vcc_ls 0 pwl(0 0 20n {vcc})
vvdd_ls vdd_ls 0 pwl(0 0 20n {vdd})
vvdd_cnt vdd_cnt 0 pwl(0 0 20n {vdd})
vvdd_tdc vdd_tdc 0 pwl(0 0 20n {vdd})
vvdd_bb vdd_bb 0 pwl(0 0 20n {vdd})
vvdd_buf vdd_buf 0 pwl(0 0 20n {vdd})
vvcc_pll vcc_pll 0 pwl(0 0 20n {vcc})
vvdd_pll vdd_pll 0 pwl(0 0 20n {vdd})
vhi hi 0 pwl(0 0 20n {vdd})
vdrv vdd_drv 0 pwl(0 0 20n {vdd})
vrs rsrc 0 pulse(0 {vdd} 120n 60p 60p 4.94n 10n)
rrs rsrc rdrv 100
xdr ref rdrv vdd_drv 0 sg13g2_buf_2

* the IP's blocks wired as circuits/pll.spice wires them, each block on supply sources of its own
Xdrv_b0 b0_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_b1 b1_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_b2 b2_a 0 vdd_buf 0 sg13g2_inv_1
Xdrv_t0 t0_a 0 vdd_buf 0 sg13g2_inv_1
Xdrv_t1 t1_a 0 vdd_buf 0 sg13g2_inv_1
Xdrv_t2 t2_a 0 vdd_buf 0 sg13g2_inv_1
Xdrv_t3 t3_a 0 vdd_buf 0 sg13g2_inv_1
Xdrv_t4 t4_a 0 vdd_buf 0 sg13g2_inv_1
Xdrv_t5 t5_a 0 vdd_buf 0 sg13g2_inv_1
Xdrv_t6 t6_a 0 vdd_buf 0 sg13g2_inv_1
Xdrv_t7 t7_a 0 vdd_buf 0 sg13g2_inv_1
Xdrv_t8 t8_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_t9 t9_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_t10 t10_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_t11 t11_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_t12 t12_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_t13 t13_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_t14 t14_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_l0 l0_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_l1 l1_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_l2 l2_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_l3 l3_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_en_dco en_dco_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_en_div en_div_a hi vdd_buf 0 sg13g2_inv_1
Xdrv_s0 s0_a 0 vdd_buf 0 sg13g2_inv_1
Xdrv_s1 s1_a hi vdd_buf 0 sg13g2_inv_1
Xbgr vcc_bgr 0 ib_dac ib_div bgr
Xdac vcc_dac vdd_dac 0 ib_dac b0_a b1_a b2_a t0_a t1_a t2_a t3_a t4_a t5_a t6_a t7_a t8_a t9_a t10_a t11_a t12_a t13_a t14_a l0_a l1_a l2_a l3_a itune ineg dco_dac
Xdco vcc_dco vdd_dco 0 itune ineg en_dco_a clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divp divn dco
Xdiv1 vcc_div1 0 ib_div en_div_a divp divn d1p d1n cml_div2
Xdiv2 vcc_div2 0 ib_div en_div_a d1p d1n d2p d2n cml_div2
Xls vcc_ls vdd_ls 0 ib_div en_div_a d2p d2n c500 cml2cmos
Xcnt vdd_cnt 0 c500 en_div_a s0_a s1_a fb div456
Xtdc vdd_tdc 0 ref fb q0 q1 q2 q3 q4 q5 q6 tdc
Xbb vdd_bb 0 ref fb en_div_a up dn bbpfd
Cwdivp divp 0 5.4f
Cwdivn divn 0 5.4f
Cwd1p d1p 0 4.5f
Cwd1n d1n 0 4.5f
Cwd2p d2p 0 4.5f
Cwd2n d2n 0 4.5f
Cwc500 c500 0 6.3f
Cwfb fb 0 15.3f
Cwref ref 0 10.8f
Cwitune itune 0 5.4f
Cwineg ineg 0 5.4f
Cwq0 q0 0 5.4f
Cwq1 q1 0 5.4f
Cwq2 q2 0 5.4f
Cwq3 q3 0 5.4f
Cwq4 q4 0 5.4f
Cwq5 q5 0 5.4f
Cwq6 q6 0 5.4f
Cwup up 0 4.5f
Cwdn dn 0 4.5f
Cwclk0 clk0 0 20f
Cwclk1 clk1 0 20f
Cwclk2 clk2 0 20f
Cwclk3 clk3 0 20f
Cwclk4 clk4 0 20f
Cwclk5 clk5 0 20f
Cwclk6 clk6 0 20f
Cwclk7 clk7 0 20f

* the same IP as the top netlist wires it, on one vcc and one vdd (its ref held low)
Xpll vdd_pll vcc_pll 0 0 pclk0 pclk1 pclk2 pclk3 pclk4 pclk5 pclk6 pclk7
+ hi hi 0 0 0 0 0 0 0 0 0 hi hi hi hi hi hi hi hi hi hi hi hi hi 0 hi
+ pq0 pq1 pq2 pq3 pq4 pq5 pq6 pup pdn pfb pll
Cwpclk0 pclk0 0 20f
Cwpclk1 pclk1 0 20f
Cwpclk2 pclk2 0 20f
Cwpclk3 pclk3 0 20f
Cwpclk4 pclk4 0 20f
Cwpclk5 pclk5 0 20f
Cwpclk6 pclk6 0 20f
Cwpclk7 pclk7 0 20f

.include $ROOT/circuits/pll.spice

.save v(vcc_bgr) v(vdd_buf) i(vvcc_bgr) i(vvcc_dac) i(vvdd_dac) i(vvcc_dco) i(vvdd_dco) i(vvcc_div1) i(vvcc_div2) i(vvcc_ls) i(vvdd_ls) i(vvdd_cnt) i(vvdd_tdc) i(vvdd_bb) i(vvdd_buf) i(vvcc_pll) i(vvdd_pll) v(ref) v(fb) v(xls.ca) v(xls.cb) v(xls.t) v(xls.et) v(xls.g) v(xls.y) v(xdco.xb0.g) v(xdco.xb0.x)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 160n 0 50p uic
wrdata standby.txt v(vcc_bgr) v(vdd_buf) i(vvcc_bgr) i(vvcc_dac) i(vvdd_dac) i(vvcc_dco) i(vvdd_dco) i(vvcc_div1) i(vvcc_div2) i(vvcc_ls) i(vvdd_ls) i(vvdd_cnt) i(vvdd_tdc) i(vvdd_bb) i(vvdd_buf) i(vvcc_pll) i(vvdd_pll) v(ref) v(fb) v(xls.ca) v(xls.cb) v(xls.t) v(xls.et) v(xls.g) v(xls.y) v(xdco.xb0.g) v(xdco.xb0.x)
.endc
.end
