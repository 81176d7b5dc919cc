* pll: the top netlist of jetrelock, wiring every analog block of the block plan.
*
* Never a signoff cell: the closed-loop deck .includes it after the cells. Its ports are the
* supplies, the reference, the eight phases, and the logic's nets: the codes and enables that the
* logic drives, and the detector and feedback outputs that the logic reads. Each code and enable
* reaches its analog input through the logic's output stage, a kit sg13g2_inv_1 at transistor
* level, so every analog input sees a real driver; the port of each (b0_n .. s1_n) is that
* inverter's input, the complement of the code: a bench or the co-simulated logic drives it
* with the inverted level (model/cosim.tcl -drive inverter). One inverter in place of the
* kit buffer sg13g2_buf_1 that stood here before: the same output stage (the buffer's second
* stage is this inverter's size: NMOS 0.74/0.13 um, PMOS 1.12/0.13 um), two MOSFETs a line
* fewer, 52 in all, for a deck whose time is device evaluation (docs/failures/loop-bench-runtime.md).
*
* Signal path (docs/architecture.md):
*   bgr --ib_dac--> dco_dac --itune, ineg--> dco --divp/divn--> cml_div2 --> cml_div2 --> cml2cmos
*       --ib_div--> (both cml_div2, cml2cmos)                          --> div456 --> fb
*   ref, fb --> tdc (q0..q6) and bbpfd (up, dn) --> logic
* The counter's asynchronous reset is the logic's en_div: the counter restarts when the dividers
* are enabled.
*
* Wire loads between the blocks (estimates, not design elements; they go once the IP is drawn
* and extracted): one Cw<net> to vss on each net that joins two blocks, from the floorplan
* sketch below and 0.18 fF per um of routed Metal2 or Metal3. The kit's LibreLane platform
* configuration (libs.tech/librelane/config.tcl, its per-layer RC table noted as the RC fit from
* OpenROAD) gives 0.169 fF/um for Metal2 and 0.183 fF/um for Metal3 (1.69121e-4 and
* 1.82832e-4 pF/um), a routed line with its neighbours and crossings; the Magic extraction
* rules (libs.tech/magic/ihp-sg13g2-extract.tech, nominal section: Metal2 18.18 aF/um2 area and
* 34.80 aF/um fringe to substrate) give about 0.073 fF/um for a lone 0.2 um Metal2 line, so
* the routed figure, the larger, is the one taken. Sizes are guesses from the device counts
* (x to the right, y down, um); the logic (about 49,000 um2 of cells) lies below the analog
* row; the detector outputs run to the IP's inner edge above it, where the ref pin enters:
*
*      0         90        190      260   300   340   380
*    0 +---------+---------+--------+-----+-----+-----+
*      |  bgr    | dco_dac |  dco   |div1 |div2 | ls  |
*      |         |  itune, |  divp, |d1p, |d2p, |     |
*   40 |         |  ineg ->|  divn->|d1n->|d2n->+--+--+
*      |         |         |        +-----+-----+  | c500
*   60 +---------+---------+--+-----+--+------+ +--+---+
*                |    tdc     |<-fb-+bb|<-fb--+-|div456|
*                |            |     |  |        +------+
*  100 ----------+--+--+--+---+--+--+--+----------------  the IP's inner edge
*                  q0 .. q6     ref up dn                 (the logic below)
*
*   net (each)       length  Cw
*   divp, divn       30 um   5.4 fF
*   d1p, d1n         25 um   4.5 fF
*   d2p, d2n         25 um   4.5 fF
*   c500             35 um   6.3 fF
*   fb               85 um   15.3 fF  (to the BB-PFD and the TDC; the counter's own 2 fF is
*                                      its output's internal wire)
*   ref              60 um   10.8 fF  (from the IP's pin to the TDC and the BB-PFD)
*   itune, ineg      30 um   5.4 fF
*   q0 .. q6         30 um   5.4 fF
*   up, dn           25 um   4.5 fF
* The dividers bench loads the chain's nets more (20 fF on each CML output, 10 fF on c500,
* 30 fF and four inverter inputs on fb).
.subckt pll vdd vcc vss ref clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7
+ b0_n b1_n b2_n t0_n t1_n t2_n t3_n t4_n t5_n t6_n t7_n t8_n t9_n t10_n t11_n t12_n t13_n t14_n l0_n l1_n l2_n l3_n en_dco_n en_div_n s0_n s1_n
+ q0 q1 q2 q3 q4 q5 q6 up dn fb
* the logic's output inverters between the logic and the analog inputs
Xdrv_b0 b0_a b0_n vdd vss sg13g2_inv_1
Xdrv_b1 b1_a b1_n vdd vss sg13g2_inv_1
Xdrv_b2 b2_a b2_n vdd vss sg13g2_inv_1
Xdrv_t0 t0_a t0_n vdd vss sg13g2_inv_1
Xdrv_t1 t1_a t1_n vdd vss sg13g2_inv_1
Xdrv_t2 t2_a t2_n vdd vss sg13g2_inv_1
Xdrv_t3 t3_a t3_n vdd vss sg13g2_inv_1
Xdrv_t4 t4_a t4_n vdd vss sg13g2_inv_1
Xdrv_t5 t5_a t5_n vdd vss sg13g2_inv_1
Xdrv_t6 t6_a t6_n vdd vss sg13g2_inv_1
Xdrv_t7 t7_a t7_n vdd vss sg13g2_inv_1
Xdrv_t8 t8_a t8_n vdd vss sg13g2_inv_1
Xdrv_t9 t9_a t9_n vdd vss sg13g2_inv_1
Xdrv_t10 t10_a t10_n vdd vss sg13g2_inv_1
Xdrv_t11 t11_a t11_n vdd vss sg13g2_inv_1
Xdrv_t12 t12_a t12_n vdd vss sg13g2_inv_1
Xdrv_t13 t13_a t13_n vdd vss sg13g2_inv_1
Xdrv_t14 t14_a t14_n vdd vss sg13g2_inv_1
Xdrv_l0 l0_a l0_n vdd vss sg13g2_inv_1
Xdrv_l1 l1_a l1_n vdd vss sg13g2_inv_1
Xdrv_l2 l2_a l2_n vdd vss sg13g2_inv_1
Xdrv_l3 l3_a l3_n vdd vss sg13g2_inv_1
Xdrv_en_dco en_dco_a en_dco_n vdd vss sg13g2_inv_1
Xdrv_en_div en_div_a en_div_n vdd vss sg13g2_inv_1
Xdrv_s0 s0_a s0_n vdd vss sg13g2_inv_1
Xdrv_s1 s1_a s1_n vdd vss sg13g2_inv_1
* bias
Xbgr vcc vss ib_dac ib_div bgr
* DCO and its tail-current DAC
Xdac vcc vdd vss ib_dac b0_a b1_a b2_a t0_a t1_a t2_a t3_a t4_a t5_a t6_a t7_a t8_a t9_a t10_a t11_a t12_a t13_a t14_a l0_a l1_a l2_a l3_a itune ineg dco_dac
Xdco vcc vdd vss itune ineg en_dco_a clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divp divn dco
* feedback divider: CML /2, /2, level shift, /4 /5 /6 counter
Xdiv1 vcc vss ib_div en_div_a divp divn d1p d1n cml_div2
Xdiv2 vcc vss ib_div en_div_a d1p d1n d2p d2n cml_div2
Xls vcc vdd vss ib_div en_div_a d2p d2n c500 cml2cmos
Xcnt vdd vss c500 en_div_a s0_a s1_a fb div456
* phase detector: Vernier TDC beside the bang-bang PFD, on the same ref and fb
Xtdc vdd vss ref fb q0 q1 q2 q3 q4 q5 q6 tdc
Xbb vdd vss ref fb en_div_a up dn bbpfd
* wire load estimates between the blocks (see the header)
Cwdivp divp vss 5.4f
Cwdivn divn vss 5.4f
Cwd1p d1p vss 4.5f
Cwd1n d1n vss 4.5f
Cwd2p d2p vss 4.5f
Cwd2n d2n vss 4.5f
Cwc500 c500 vss 6.3f
Cwfb fb vss 15.3f
Cwref ref vss 10.8f
Cwitune itune vss 5.4f
Cwineg ineg vss 5.4f
Cwq0 q0 vss 5.4f
Cwq1 q1 vss 5.4f
Cwq2 q2 vss 5.4f
Cwq3 q3 vss 5.4f
Cwq4 q4 vss 5.4f
Cwq5 q5 vss 5.4f
Cwq6 q6 vss 5.4f
Cwup up vss 4.5f
Cwdn dn vss 4.5f
.ends pll
