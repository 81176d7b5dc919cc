* dco_supply_order: the DCO with vcc up and vdd absent (a lean deck, run by hand; not a sign-off
* or states bench)
*
* What it measures
*   The supply order that the IP's power-on section warns about: vcc ramps from 0 V to its
*   corner's value while vdd stays at 0 V, so every logic level is 0 V (en low, every code low).
*   The blocks that feed the ring are the real ones, as circuits/pll.spice wires them: the bandgap
*   (bgr) and dco_dac on vcc, the DAC's codes and the DCO's en through kit inverters on vdd (the
*   logic's output stage: sg13g2_inv_1 for the codes, sg13g2_inv_16 for en), their inputs at 0 V
*   as the unpowered logic's would be: on a vdd of 0 V their outputs float near 0 V.
*   ib_div, which feeds the dividers' reference diodes in the top netlist, goes to 1 kOhm.
*   One transient: vcc from 0 V in TR (100 ns here, 10 ns by alterparam), then 1.9 us held.
*   Prints, over the whole transient, the largest voltage on any terminal of the DCO's
*   thin-oxide devices (the eight output buffers, the buffers' footer, the enable inverter; with
*   vdd and vss at 0 V every terminal difference of these devices is at most that voltage:
*   thin_max_v, and the node that gives it), the largest drain voltage of its hv switches
*   (tails, mirror copies, the followers' switches: hv_max_v, and the node) and of the start-up
*   device and its dummies (the ring nodes: ring_max_v), and the follower emitters' largest
*   voltage (fol_max_v).
* The DCO is the schematic: the drawn block's extraction adds capacitance only.
*
.param tr=100n
Vvcc vcc 0 pwl(0 0 {tr} {vcc} 2u {vcc})
Vvdd vdd 0 0
Vhi hi 0 0
Xbgr vcc 0 ib_dac ib_div bgr
Rdiv ib_div 0 1k
Xdac vcc vdd 0 ib_dac b0_a b1_a b2_a t0_a t1_a t2_a t3_a t4_a t5_a t6_a t7_a t8_a t9_a t10_a t11_a t12_a t13_a t14_a l0_a l1_a l2_a l3_a itune ineg dco_dac
Xdco vcc vdd 0 itune ineg en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divp divn dco
Xen en hi vdd 0 sg13g2_inv_16
Xi0 b0_a hi vdd 0 sg13g2_inv_1
Xi1 b1_a hi vdd 0 sg13g2_inv_1
Xi2 b2_a hi vdd 0 sg13g2_inv_1
Xi3 t0_a hi vdd 0 sg13g2_inv_1
Xi4 t1_a hi vdd 0 sg13g2_inv_1
Xi5 t2_a hi vdd 0 sg13g2_inv_1
Xi6 t3_a hi vdd 0 sg13g2_inv_1
Xi7 t4_a hi vdd 0 sg13g2_inv_1
Xi8 t5_a hi vdd 0 sg13g2_inv_1
Xi9 t6_a hi vdd 0 sg13g2_inv_1
Xi10 t7_a hi vdd 0 sg13g2_inv_1
Xi11 t8_a hi vdd 0 sg13g2_inv_1
Xi12 t9_a hi vdd 0 sg13g2_inv_1
Xi13 t10_a hi vdd 0 sg13g2_inv_1
Xi14 t11_a hi vdd 0 sg13g2_inv_1
Xi15 t12_a hi vdd 0 sg13g2_inv_1
Xi16 t13_a hi vdd 0 sg13g2_inv_1
Xi17 t14_a hi vdd 0 sg13g2_inv_1
Xi18 l0_a hi vdd 0 sg13g2_inv_1
Xi19 l1_a hi vdd 0 sg13g2_inv_1
Xi20 l2_a hi vdd 0 sg13g2_inv_1
Xi21 l3_a hi vdd 0 sg13g2_inv_1
Cl0 clk0 0 20f
Cl1 clk1 0 20f
Cl2 clk2 0 20f
Cl3 clk3 0 20f
Cl4 clk4 0 20f
Cl5 clk5 0 20f
Cl6 clk6 0 20f
Cl7 clk7 0 20f
Cldp divp 0 25f
Cldn divn 0 25f
.options method=trap reltol=1e-4
.control
set num_threads=1
foreach trv 100n 10n
  alterparam tr = $trv
  reset
  tran 0.1n 2u 0 10n uic
  echo "case: vcc ramp $trv, vdd 0 V"
  let thin_max_v = 0
  foreach nd en xdco.enb xdco.bs clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 xdco.xb0.g xdco.xb1.g xdco.xb2.g xdco.xb3.g xdco.xb4.g xdco.xb5.g xdco.xb6.g xdco.xb7.g xdco.xb0.x xdco.xb1.x xdco.xb2.x xdco.xb3.x xdco.xb4.x xdco.xb5.x xdco.xb6.x xdco.xb7.x
    let m = vecmax(abs(v($nd)))
    if m > thin_max_v
      let thin_max_v = m
      echo "  thin-oxide terminal $nd: $&m V"
    end
  end
  let hv_max_v = 0
  foreach nd xdco.xt1.sm xdco.xt1.sc xdco.xt2.sm xdco.xt2.sc xdco.xt3.sm xdco.xt3.sc xdco.xt4.sm xdco.xt4.sc xdco.sdm xdco.sdc xdco.fa xdco.fb
    let m = vecmax(abs(v($nd)))
    if m > hv_max_v
      let hv_max_v = m
      echo "  hv switch drain $nd: $&m V"
    end
  end
  let ring_max_v = 0
  foreach nd xdco.p1 xdco.p2 xdco.p3 xdco.p4 xdco.n1 xdco.n2 xdco.n3 xdco.n4
    let m = vecmax(v($nd))
    if m > ring_max_v
      let ring_max_v = m
    end
  end
  let fol_max_v = 0
  foreach nd xdco.e1 xdco.e2 xdco.e3 xdco.e4 xdco.e5 xdco.e6 xdco.e7 xdco.e8 divp divn xdco.g1 xdco.g2 xdco.g3 xdco.g5 xdco.g6 xdco.g7
    let m = vecmax(v($nd))
    if m > fol_max_v
      let fol_max_v = m
    end
  end
  let vcc_end = v(vcc)[length(v(vcc)) - 1]
  let itune_end = v(itune)[length(v(itune)) - 1]
  let ineg_end = v(ineg)[length(v(ineg)) - 1]
  let sm_end = v(xdco.xt1.sm)[length(v(vcc)) - 1]
  let fa_end = v(xdco.fa)[length(v(vcc)) - 1]
  let ivcc_end = -i(vvcc)[length(v(vcc)) - 1]
  print thin_max_v hv_max_v ring_max_v fol_max_v vcc_end itune_end ineg_end sm_end fa_end ivcc_end
  destroy all
end
.endc
.end
