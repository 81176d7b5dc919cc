* restart: the divider chain's first feedback edge after en_div rises, over off-times and release
* phases (cml_div2 -> cml_div2 -> cml2cmos -> div456 on transistors, biased by bgr)
*
* A states bench (make restart: benches/states.toml, run by `signoff sim` at tt, slow and fast),
* not a sign-off bench. It measures twake, the time from en_div's rise to the first fb rising
* edge, which the behavioural model takes as a constant, and shows whether a restart repeats:
* the learning restart (the ring locked, the dividers off two reference cycles) and a wake after
* a standby must put the first fb edge at the same time for the learned offset to hold.
*
* The chain as benches/dividers.sp builds it: the real bandgap on ib; a 2.0 GHz differential
* sine at the DCO's least swing at the corner, centred on its mid level, through the DCO's output
* impedance (355 / 340 / 360 mV p-p per side through 275 / 410 / 185 ohm at tt / slow / fast,
* told by vcc; benches/dividers.sp gives their source) into 20 fF of wire on each side; each block
* drives its real next stage plus 20 fF on every CML output, fb 30 fF and four kit inverter
* inputs. s1 s0 = 01 (/5, N = 20, the IP's ratio). en_div drives both dividers' en, the level
* shifter's en and the counter's rstb, as in circuits/pll.spice, through a kit sg13g2_buf_1 on
* vdd from a smooth 0-to-vdd step (tanh, 40 ps from 10 to 90 %; a behavioural source puts no
* breakpoints into the run). en_dco's schedule is written too, through a buffer of its own that
* drives nothing in this chain (cml_div2 has no port on it today; a form with its followers and
* latch preset on en_dco was built and withdrawn, docs/failures/cml-div2-preset-model-bench.md):
* measure.states tells a standby from a learning restart by it. The source runs
* throughout (the ring's own start after en_dco is the DCO's; 20 ns before en_div, as WAKE_N = 2
* reference cycles give it, the ring runs at its frequency).
*
* One transient from the DC standby state (en_dco, en_div low: the state a long standby reaches),
* 14 restarts, each followed by 35 ns of running (the first fb edge and two more):
*   dc      en_dco rises at 2 ns, en_div at 22 ns (the wake after a long standby);
*   l20_j   the learning restart: en_div off 20 ns, en_dco high, released at phase j/8 of a DCO
*           period after a source rising crossing (j = 0 .. 7);
*   s100_j  a standby of 100 ns: en_dco and en_div low, en_dco back 80 ns later, en_div 20 ns
*           after it, at phase j/4 of a DCO period (j = 0 .. 3);
*   s1000_0 a standby of 1 us at phase 0 (the longest off-time run; the DC start stands for
*           any longer one).
* The source's pair rises through zero at every multiple of 0.5 ns; each release is at such a
* time plus its phase (22, 77, 132.0625, ... ns: the sources below). measure.states restart finds
* every en_div edge and source crossing from the table itself.
*
* Time step: 20 ps (tran step and maximum step), the dividers bench's rule at 2.0 GHz (1/25 of
* the input period), which has run at every corner there; gmin 1e-10 S as there; the run ends
* 35 ns after the last release plus half a step (2072.01 ns: on no step boundary), as there.
* Cost: about 100,000 steps, about 4 to 5 minutes a corner on one thread (make restart,
* 2026-12-21, today's cml_div2: 739 s for the three corners one after the other), half of it the
* 1 us standby. Its figures: docs/states.md, "Restart of the divider chain".
*
.param fin=2.0e9
.param te=18p
.options gmin=1e-10

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* en_div and en_dco at the buffers' inputs (endx, edx): the release schedule above
Bendiv endx 0 V = {vdd}*(
+ 0.5*(tanh((time-22n)/{te})-tanh((time-57n)/{te}))
+ + 0.5*(tanh((time-77n)/{te})-tanh((time-112n)/{te}))
+ + 0.5*(tanh((time-132.0625n)/{te})-tanh((time-167n)/{te}))
+ + 0.5*(tanh((time-187.125n)/{te})-tanh((time-222n)/{te}))
+ + 0.5*(tanh((time-242.1875n)/{te})-tanh((time-277n)/{te}))
+ + 0.5*(tanh((time-297.25n)/{te})-tanh((time-332n)/{te}))
+ + 0.5*(tanh((time-352.3125n)/{te})-tanh((time-387n)/{te}))
+ + 0.5*(tanh((time-407.375n)/{te})-tanh((time-442n)/{te}))
+ + 0.5*(tanh((time-462.4375n)/{te})-tanh((time-497n)/{te}))
+ + 0.5*(tanh((time-597n)/{te})-tanh((time-632n)/{te}))
+ + 0.5*(tanh((time-732.125n)/{te})-tanh((time-767n)/{te}))
+ + 0.5*(tanh((time-867.25n)/{te})-tanh((time-902n)/{te}))
+ + 0.5*(tanh((time-1002.375n)/{te})-tanh((time-1037n)/{te}))
+ + 0.5*(1+tanh((time-2037n)/{te}))
+ )
Bendco edx 0 V = {vdd}*(
+ 0.5*(tanh((time-2n)/{te})-tanh((time-497n)/{te}))
+ + 0.5*(tanh((time-577n)/{te})-tanh((time-632n)/{te}))
+ + 0.5*(tanh((time-712n)/{te})-tanh((time-767n)/{te}))
+ + 0.5*(tanh((time-847n)/{te})-tanh((time-902n)/{te}))
+ + 0.5*(tanh((time-982n)/{te})-tanh((time-1037n)/{te}))
+ + 0.5*(1+tanh((time-2017n)/{te}))
+ )
XBen  en  endx vdd 0 sg13g2_buf_1
XBef  enf edx  vdd 0 sg13g2_buf_1
Vs0   s0x 0 {vdd}
Vs1   s1x 0 0
XB0   s0 s0x vdd 0 sg13g2_buf_1
XB1   s1 s1x vdd 0 sg13g2_buf_1

* bias: the real bandgap; ib_dac returns through one hv-PMOS diode to vcc
XBG  vcc 0 ibdac ib bgr
XMD  ibdac ibdac vcc vcc sg13_hv_pmos w=10u l=1u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* DCO-side input: differential sine at the DCO's lowest swing at this corner through its output
* impedance (benches/dividers.sp)
.param swing = {(vcc < 2.44) ? 0.340 : ((vcc > 2.56) ? 0.360 : 0.355)}
.param vmid = {vcc - ((vcc < 2.44) ? 0.889 : ((vcc > 2.56) ? 1.052 : 0.987))}
.param rsrc = {(vcc < 2.44) ? 410 : ((vcc > 2.56) ? 185 : 275)}
Vsp sp 0 sin({vmid} {swing/2} {fin})
Vsn sn 0 sin({vmid} {-swing/2} {fin})
Rsp sp inp {rsrc}
Rsn sn inn {rsrc}
Cwip inp 0 20f
Cwin inn 0 20f

* the chain
XD1 vcc 0 ib en inp inn o1p o1n cml_div2
Cw1p o1p 0 20f
Cw1n o1n 0 20f
XD2 vcc 0 ib en o1p o1n o2p o2n cml_div2
Cw2p o2p 0 20f
Cw2n o2n 0 20f
XLS vcc vdd 0 ib en o2p o2n c500 cml2cmos
Cwc c500 0 10f
XDC vdd 0 c500 en s0 s1 fb div456
Cwfb fb 0 30f
XL1 l1 fb vdd 0 sg13g2_inv_1
XL2 l2 fb vdd 0 sg13g2_inv_1
XL3 l3 fb vdd 0 sg13g2_inv_1
XL4 l4 fb vdd 0 sg13g2_inv_1

.save v(vdd) v(endx) v(edx) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(c500) v(fb) v(xls.g) v(xd1.mp) v(xd1.mn) v(xd1.sp) v(xd1.sn) v(xd2.mp) v(xd2.mn) v(xd2.sp) v(xd2.sn)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 20p 2072.01n 0 20p
wrdata restart.txt v(vdd) v(endx) v(edx) v(inp) v(inn) v(o1p) v(o1n) v(o2p) v(o2n) v(c500) v(fb) v(xls.g) v(xd1.mp) v(xd1.mn) v(xd1.sp) v(xd1.sn) v(xd2.mp) v(xd2.mn) v(xd2.sp) v(xd2.sn)
.endc
.end
