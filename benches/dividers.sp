* dividers: feedback divider chain cml_div2 -> cml_div2 -> cml2cmos -> div456, biased by bgr
*
* What it does: sweeps the DCO-side input frequency upward from 1.6 GHz to 4.0 GHz in 0.4 GHz
* steps (7 points: 1.6 2.0 2.4 2.8 3.2 3.6 4.0; the list must equal FREQS_GHZ in
* measure.dividers). At each point one transient runs the counter at s1 s0 = 00 (/4), then 01
* (/5), then 10 (/6), after an asynchronous reset: 44 input periods at /4 (the counter starts
* from reset, so its first fb rise comes early), 70 at /5 and 84 at /6 (three and a half fb
* periods each), 198 in all. Every node the check needs is written with wrdata to div_<k>.txt;
* measure.dividers counts the edges of every stage against the input's over every whole fb
* period after each change and prints fmax_ghz, the highest frequency of the unbroken run of
* passing points from 1.6 GHz, plus, at 2.0 GHz, the chain delay, the CML swing and the block
* powers.
*
* Source: a differential sine at the CML interface levels (high vcc - 0.85 V, 0.30 V peak to
* peak single-ended, the least swing the interface allows), each side through 100 ohm, the
* source impedance of an emitter follower output, into 20 fF of wire. Loads: each block drives
* its real next stage plus 20 fF of wire on every CML output; fb drives 30 fF plus four kit
* inverter inputs (an estimate of the TDC and BB-PFD inputs). Every control input (en, rstb,
* s0, s1) comes from a kit buffer cell on vdd. Each block has its own supply meter (a 0 V
* source) so its power is measured.
*
* Time step: at most 1/25 of an input period (tran step and maximum step 1/(25 fin)); the steps
* sit at that cap, so it sets the run time. A cap of 1/16 ran 40% faster but stalled at the slow
* corner as the first divider switched (see the design-failure note named below).
* Solver: ngspice's default Sparse with gmin raised from 1e-12 to 1e-10 S (0.1 nA per volt across
* each junction, under 1e-5 of any bias current here). With the defaults, or with KLU, some runs
* stopped with "timestep too small" as the first divider switched; see the design-failure note
* "dividers bench: timestep too small while the first divider switches".
*
* Figures (schematic, `signoff sim signoff/jetrelock.toml dividers`; tt / slow / fast):
*   fmax_ghz 4.0 / (4.0 by hand) / 4.0 - every point up to the top of the sweep passes, so 4.0 is
*   a lower bound; at slow the 2.0 GHz run stalled at its last step and signoff voids the corner,
*   while measure.dividers run on its tables finds every point correct.
*   delay_ps 735 / 1027 / 536; CML swing 386-397 / 332-333 / 423-430 mV.
*   Power (mW): bgr 0.78 / 0.66 / 0.92, each cml_div2 1.98 / 1.52 / 2.48, cml2cmos 0.49 / 0.37 /
*   0.61, div456 0.095 / 0.085 / 0.109.
*   Wall time: about 9 / 7.5 / 10 minutes (two runs in parallel) for 556 ns simulated, about
*   1 s per ns of the chain.
.param fin=2.0e9
.param tin={1/fin}
.param tseg4={44*tin} tseg5={70*tin} tseg6={84*tin}
.param trst=2n
.param t45={trst+tseg4} t56={trst+tseg4+tseg5} tend={trst+tseg4+tseg5+tseg6}

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* supply meters
Vmbg vcc vcc_bg 0
Vmd1 vcc vcc_d1 0
Vmd2 vcc vcc_d2 0
Vmls vcc vcc_ls 0
Vmlv vdd vdd_ls 0
Vmdc vdd vdd_dc 0

* control inputs through kit buffers (real drivers)
Ven  enx 0 {vdd}
Vrst rstx 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
Vs0  s0x 0 pwl(0 0 {t45} 0 {t45+50p} {vdd} {t56} {vdd} {t56+50p} 0)
Vs1  s1x 0 pwl(0 0 {t56} 0 {t56+50p} {vdd})
XBen en enx vdd 0 sg13g2_buf_1
XBr  rstb rstx vdd 0 sg13g2_buf_1
XB0  s0 s0x vdd 0 sg13g2_buf_1
XB1  s1 s1x vdd 0 sg13g2_buf_1

* bias: the real bandgap; ib_dac returns through a 0 V meter to a node one hv-PMOS Vgs below vcc
XBG  vcc_bg 0 ibdac ib bgr
XMD  dref dref vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vmdac dref ibdac 0

* DCO-side input: differential sine through the source impedance
Vsp sp 0 sin({vcc-1.0} 0.15 {fin})
Vsn sn 0 sin({vcc-1.0} -0.15 {fin})
Rsp sp inp 100
Rsn sn inn 100
Cwip inp 0 20f
Cwin inn 0 20f

* the chain
XD1 vcc_d1 0 ib en inp inn o1p o1n cml_div2
Cw1p o1p 0 20f
Cw1n o1n 0 20f
XD2 vcc_d2 0 ib en o1p o1n o2p o2n cml_div2
Cw2p o2p 0 20f
Cw2n o2n 0 20f
XLS vcc_ls vdd_ls 0 ib en o2p o2n c500 cml2cmos
Cwc c500 0 10f
XDC vdd_dc 0 c500 rstb s0 s1 fb div456
* fb load: 30 fF of wire plus four kit inverter inputs (estimate)
Cwfb fb 0 30f
XL1 l1 fb vdd 0 sg13g2_inv_1
XL2 l2 fb vdd 0 sg13g2_inv_1
XL3 l3 fb vdd 0 sg13g2_inv_1
XL4 l4 fb vdd 0 sg13g2_inv_1

.options method=trap gmin=1e-10
* operating-point hints for the bandgap's two loops (each also has a zero-current solution,
* from which the start-up circuit would pull it only in a transient)
.nodeset v(xbg.x)=0.76 v(xbg.p)=0.75 v(xbg.z)=1.54 v(xbg.q)=1.6 v(xbg.y)=1.52
.nodeset v(xbg.s1)=0.02 v(xbg.s2)=0.01 v(ib)=0.88
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let k = 0
foreach f 1.6e9 2.0e9 2.4e9 2.8e9 3.2e9 3.6e9 4.0e9
  alterparam fin=$f
  reset
  let tstep = 1/(25*$f)
  let tstop = 2e-9 + 198/$f
  tran $&tstep $&tstop 0 $&tstep
  wrdata div_{$&k}.txt v(vcc) v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(c500) v(fb) v(s0) v(s1) v(rstb) i(vmbg) i(vmd1) i(vmd2) i(vmls) i(vmlv) i(vmdc)
  echo "dividers run $&k fin $f done"
  let k = k + 1
end
.endc
.end
