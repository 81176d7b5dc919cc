* dividers: feedback divider chain cml_div2 -> cml_div2 -> cml2cmos -> div456, biased by bgr
*
* What it does: sweeps the DCO-side input frequency upward from 1.0 GHz to 4.0 GHz in 7 points
* (1.0 1.6 2.0 2.4 2.8 3.4 4.0; the list must equal FREQS_GHZ in measure.dividers): 1.0 GHz is
* at or below the DCO's lowest frequency at every corner (band 0 code 0: 1.223 / 1.002 / 1.395
* GHz at tt / slow / fast), 1.6, 2.0 and 2.4 GHz are the three output frequencies, and 4.0 GHz
* is the top of the sweep (the DCO's highest is 3.216 / 2.464 / 4.074 GHz). At each point one
* transient runs the counter at s1 s0 = 00 (/4), then 01 (/5), then 10 (/6), after an
* asynchronous reset: 44 input periods at /4 (the counter starts from reset, so its first fb
* rise comes early), 70 at /5 and 84 at /6 (three and a half fb periods each), 198 in all.
* Every node the check needs is written with wrdata to div_<k>.txt; measure.dividers counts the
* edges of every stage against the input's over every whole fb period after each change and
* prints fmax_ghz, the highest frequency of the unbroken run of passing points from 1.0 GHz,
* plus, at 2.0 GHz, the chain delay, the CML swing and the block powers, and over all runs the
* input's single-ended swing (input_swing_min_mv, _max_mv).
*
* Recovery from a wrong state: two more div456 instances (XR1, XR2), never reset, start each run
* from a state that the bench sets with .ic on their state nodes (a, nb, c: the counter's A, not B
* and C) and run at a ratio of the run's own; together the 14 (ratio, state) cases cover every
* state outside the /4, /5 and /6 cycles (/4: 000 010 101 111, /5: 010 101 111, /6: 010 101),
* the /6 pair twice more. They are clocked at a quarter of the input frequency (the counter's
* clock rate at that point) by a sine from 0 to vdd through 100 ohm into a kit buffer, whose
* output has the real edges (the sine's first rising crossing is one input period after the
* start). A pulse source put about 200 breakpoints into each run, and at the slow corner one of
* them ended a run on a rounding remainder of a step (design-failure note "dividers bench:
* timestep too small at 1.0 GHz"); a sine has none. The plan (RECOVERY in measure.dividers,
* the same order) gives for run k and each instance s1, s0 and the state A B C;
* measure.dividers reads the state before the first clock edge (it must be the planned one) and
* requires every whole fb period after the first RECOVER_CLOCKS clocks to hold N clocks with fb
* high for the cycle's count.
*
* Source: a differential sine at the DCO's lowest output swing at the corner, through the DCO's
* output impedance, into 20 fF of wire. The DCO's divp/divn, measured cycle by cycle from 7 to
* 14 ns in hand runs of the tuning bench's deck at each corner (schematic; its control block
* replaced by band 0 code 0 and band 7 code 255, each with and without the 5.4 fF wire estimate
* of the top netlist on divp and divn, which moved the swing by under 0.5 mV), swing least at
* band 7 code 255 at every corner:
*            band 0 code 0   band 7 code 255   its high / low level     output impedance
*   tt       431 mV          308.4 mV          vcc - 0.840 / - 1.150    195 to 210 ohm
*   slow     407 mV          300.3 mV          vcc - 0.757 / - 1.059    263 to 282 ohm
*   fast     453 mV          313.5 mV          vcc - 0.898 / - 1.216    132 to 142 ohm
* (the output impedance: |v(divp)| for a 1 A AC current into divp at the disabled operating
* point, band 0 code 0, over 1 to 4 GHz: mostly the emitter follower's 1/gm at its 0.15 mA).
* These are single-ended figures; the lowest swing is a little above the CML interface's least
* 0.30 V at tt and fast and on it at slow.
* The source's open-circuit swing is that least swing rounded down to 5 mV (305 / 300 / 310 mV
* peak to peak single-ended), centred on that point's mid level (vcc - 0.995 / 0.908 / 1.057 V),
* through the impedance at 4 GHz rounded (210 / 280 / 140 ohm), so the input never swings more
* than the DCO at its weakest. The corner is told by its vcc (2.5, 2.375 and 2.625 V in the
* specification's corners).
* Loads: each block drives its real next stage plus 20 fF of wire on every CML output; fb drives
* 30 fF plus four kit inverter inputs (an estimate of the TDC and BB-PFD inputs), as does each
* recovery instance's output. Every control input (en, rstb, s0, s1) comes from a kit buffer
* cell on vdd. Each block of the chain has its own supply meter (a 0 V source) so its power is
* measured.
*
* Time step: at most 1/25 of an input period and at most 20 ps (tran step and maximum step
* min(1/(25 fin), 20 ps)); the steps sit at that cap, so it sets the run time. A cap of 1/16 ran
* 40% faster but stalled at the slow corner as the first divider switched (see the
* design-failure note named below); so did 1/25 of the 1.0 GHz point, 40 ps (design-failure
* note "dividers bench: timestep too small at 1.0 GHz"): the 20 ps of the 2.0 GHz point, which
* has run at every corner, is the longest step any point takes. Each run ends half a step after
* its last whole input period: with every step at the cap the accumulated time fell 8e-21 s
* short of a stop time on the step grid, and ngspice's last step, that remainder, could not
* converge (design-failure note "dividers bench: last step of a run shrinks to a rounding
* remainder"). For the same reason no source of the bench has a breakpoint (the reset and
* select steps are smooth behavioural steps, the recovery clock a sine).
* Solver: ngspice's default Sparse with gmin raised from 1e-12 to 1e-10 S (0.1 nA per volt across
* each junction, under 1e-5 of any bias current here). With the defaults, or with KLU, some runs
* stopped with "timestep too small" as the first divider switched; see the design-failure note
* "dividers bench: timestep too small while the first divider switches".
* Operating point: no .nodeset hints (see the design-failure note on the bandgap's operating point).
*
* Figures (schematic, `signoff sim signoff/jetrelock.toml dividers --corner C`; tt / slow / fast):
*   fmax_ghz 4.0 / 4.0 / 4.0 - all seven points, 1.0 to 4.0 GHz, pass at every corner, so 4.0
*   is a lower bound; all seven runs finish at all three corners.
*   delay_ps 533.5 / 755.9 / 384.3; CML swing 386-397 / 331-333 / 423-432 mV, high level
*   vcc - 0.80 / 0.70 / 0.86 V; input swing 299-304 / 292-299 / 306-309 mV (the DCO's least:
*   308.4 / 300.3 / 313.5 mV).
*   Power (mW): bgr 0.781 / 0.663 / 0.919, cml_div2 1.981 and 1.979 / 1.522 and 1.519 / 2.476 and
*   2.474, cml2cmos 0.498 / 0.375 / 0.618, div456 0.026 / 0.024 / 0.030.
*   recovery_cases 14, recovery_failures 0 at each corner.
*   Wall time: 12.9 / 12.6 / 15.7 minutes for 696 ns simulated, each beside other simulations
*   on a machine loaded with 8 to 9 of them on 8 cores.
*   Before, from 1.6 GHz (0.4 GHz steps) at 0.30 V through 100 ohm at every corner: the same
*   fmax_ghz and delay_ps 529 / 756 / 386; an earlier run of that sweep took 16.2 / 12.1 / 14.8
*   minutes for 556 ns.
.param fin=2.0e9
.param tin={1/fin}
.param tseg4={44*tin} tseg5={70*tin} tseg6={84*tin}
.param trst=2n
.param t45={trst+tseg4} t56={trst+tseg4+tseg5} tend={trst+tseg4+tseg5+tseg6}
* recovery instances: select code and starting state, set for each run by alterparam
.param r1s1=1 r1s0=0 r1a=0 r1b=1 r1c=0
.param r2s1=1 r2s0=0 r2a=1 r2b=0 r2c=1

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
* reset release and select steps: smooth 0-to-vdd steps (tanh, 40 ps from 10 to 90 %) centred
* 25 ps after trst, t45 and t56, where a PWL had its 50 ps ramps; behavioural sources put no
* breakpoints into the run (design-failure note "dividers bench: timestep too small at 1.0 GHz")
.param tedg=18p trc={trst+25p} tsc1={t45+25p} tsc2={t56+25p}
Brst rstx 0 V = {vdd}*0.5*(1+tanh((time-{trc})/{tedg}))
Bs0  s0x 0 V = {vdd}*0.5*(tanh((time-{tsc1})/{tedg})-tanh((time-{tsc2})/{tedg}))
Bs1  s1x 0 V = {vdd}*0.5*(1+tanh((time-{tsc2})/{tedg}))
XBen en enx vdd 0 sg13g2_buf_1
XBr  rstb rstx vdd 0 sg13g2_buf_1
XB0  s0 s0x vdd 0 sg13g2_buf_1
XB1  s1 s1x vdd 0 sg13g2_buf_1

* bias: the real bandgap; ib_dac returns through a 0 V meter to a node one hv-PMOS Vgs below vcc
XBG  vcc_bg 0 ibdac ib bgr
XMD  dref dref vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Vmdac dref ibdac 0

* DCO-side input: differential sine at the DCO's lowest swing at this corner (swing, peak to
* peak single-ended; vmid, its mid level) through the DCO's output impedance rsrc (see above)
.param swing = {(vcc < 2.44) ? 0.300 : ((vcc > 2.56) ? 0.310 : 0.305)}
.param vmid = {vcc - ((vcc < 2.44) ? 0.908 : ((vcc > 2.56) ? 1.057 : 0.995))}
.param rsrc = {(vcc < 2.44) ? 280 : ((vcc > 2.56) ? 140 : 210)}
Vsp sp 0 sin({vmid} {swing/2} {fin})
Vsn sn 0 sin({vmid} {-swing/2} {fin})
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}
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

* recovery instances: clock at fin/4 (a sine from 0 V, first rising crossing at one input
* period) through 100 ohm into a kit buffer
Vck ckp 0 sin({vdd/2} {vdd/2} {fin/4} 0 0 -90)
Rck ckp ckr 100
XBck ckx ckr vdd 0 sg13g2_buf_2
Cwck ckx 0 10f
Vrh rhx 0 {vdd}
Vr1s0 r1s0x 0 {r1s0*vdd}
Vr1s1 r1s1x 0 {r1s1*vdd}
Vr2s0 r2s0x 0 {r2s0*vdd}
Vr2s1 r2s1x 0 {r2s1*vdd}
XBrh rrstb rhx vdd 0 sg13g2_buf_1
XBr10 r1s0 r1s0x vdd 0 sg13g2_buf_1
XBr11 r1s1 r1s1x vdd 0 sg13g2_buf_1
XBr20 r2s0 r2s0x vdd 0 sg13g2_buf_1
XBr21 r2s1 r2s1x vdd 0 sg13g2_buf_1
XR1 vdd 0 ckx rrstb r1s0 r1s1 fbr1 div456
XR2 vdd 0 ckx rrstb r2s0 r2s1 fbr2 div456
Cwr1 fbr1 0 30f
XL5 l5 fbr1 vdd 0 sg13g2_inv_1
XL6 l6 fbr1 vdd 0 sg13g2_inv_1
XL7 l7 fbr1 vdd 0 sg13g2_inv_1
XL8 l8 fbr1 vdd 0 sg13g2_inv_1
Cwr2 fbr2 0 30f
XL9 l9 fbr2 vdd 0 sg13g2_inv_1
XL10 l10 fbr2 vdd 0 sg13g2_inv_1
XL11 l11 fbr2 vdd 0 sg13g2_inv_1
XL12 l12 fbr2 vdd 0 sg13g2_inv_1
* starting states (A, not B, C on the counter's state nodes)
.ic v(xr1.a)={r1a*vdd} v(xr1.nb)={(1-r1b)*vdd} v(xr1.c)={r1c*vdd}
.ic v(xr2.a)={r2a*vdd} v(xr2.nb)={(1-r2b)*vdd} v(xr2.c)={r2c*vdd}

.options method=trap gmin=1e-10
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* recovery plan, run k = 0..6 (RECOVERY in measure.dividers): s1 s0 and state A B C of XR1, XR2
let p1s1 = vector(7)
let p1s0 = vector(7)
let p1a = vector(7)
let p1b = vector(7)
let p1c = vector(7)
let p2s1 = vector(7)
let p2s0 = vector(7)
let p2a = vector(7)
let p2b = vector(7)
let p2c = vector(7)
compose p1s1 values 1 0 0 0 0 1 1
compose p1s0 values 0 1 1 0 0 0 0
compose p1a values 0 0 1 0 1 1 0
compose p1b values 1 1 1 1 1 0 1
compose p1c values 0 0 1 0 1 1 0
compose p2s1 values 1 0 0 0 1 0 1
compose p2s0 values 0 1 0 0 0 1 0
compose p2a values 1 1 0 1 0 1 1
compose p2b values 0 0 0 0 1 1 0
compose p2c values 1 1 0 1 0 1 1
let k = 0
foreach f 1.0e9 1.6e9 2.0e9 2.4e9 2.8e9 3.4e9 4.0e9
  alterparam fin=$f
  let v = p1s1[k]
  alterparam r1s1=$&v
  let v = p1s0[k]
  alterparam r1s0=$&v
  let v = p1a[k]
  alterparam r1a=$&v
  let v = p1b[k]
  alterparam r1b=$&v
  let v = p1c[k]
  alterparam r1c=$&v
  let v = p2s1[k]
  alterparam r2s1=$&v
  let v = p2s0[k]
  alterparam r2s0=$&v
  let v = p2a[k]
  alterparam r2a=$&v
  let v = p2b[k]
  alterparam r2b=$&v
  let v = p2c[k]
  alterparam r2c=$&v
  reset
  let tstep = 1/(25*$f)
  if tstep > 20e-12
    let tstep = 20e-12
  end
  let tstop = 2e-9 + 198/$f + 0.5*tstep
  tran $&tstep $&tstop 0 $&tstep
  wrdata div_{$&k}.txt v(vcc) v(vdd) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(c500) v(fb) v(s0) v(s1) v(rstb) i(vmbg) i(vmd1) i(vmd2) i(vmls) i(vmlv) i(vmdc) v(ckx) v(fbr1) v(fbr2) v(r1s0) v(r1s1) v(r2s0) v(r2s1) v(xr1.a) v(xr1.nb) v(xr1.c) v(xr2.a) v(xr2.nb) v(xr2.c)
  echo "dividers run $&k fin $f done"
  let k = k + 1
end
.endc
.end
