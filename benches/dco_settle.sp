dco_settle: DCO frequency settling after enable and after 64-code steps through dco_dac (schematic)
*
* What it measures
*   The DCO starts disabled: the transient's operating point is the DC state with en low (the
*   state that a long time disabled reaches). At ten the dco's en rises; at tup the fine code
*   steps from code_a up to code_b = code_a + 64, at tdown back to code_a, in band `band`. Each
*   event is followed by 60 ns with nothing else moving. The deck writes settle.dat (wrdata: time,
*   vd = v(divp) - v(divn), ven = the dco's en at its buffer output, vstep = v(t6), a t-cell
*   buffer output that switches between codes 96 and 160: other codes need another cell there),
*   and `python3 -m measure.settle settle.dat` prints, for each event, the
*   frequency's largest relative error from 20 ns after the event to the segment's end against
*   the mean frequency over the segment's last 10 ns, and the time until it stays within 0.05 %.
*   The band: the one that holds 2.0 GHz at the corner (edit `.param band`; tt band 2, slow band
*   5, fast band 1 in the tuning bench's runs), codes 96 and 160 (four thermometer cells switch).
*
* Set-up (as the tuning deck)
*   dco_dac's reference is the bandgap block's ib_dac; ib_div feeds the first cml_div2 (the DCO's
*   load) and two replicas of its reference diode (npn13G2 Nx=1 with its rppd w=1u l=7.4u, as in
*   cml_div2) standing for the second divider and the level shifter on the same line. Every
*   digital input is driven by a kit sg13g2_buf_1 on vdd, code edges 50 ps at the buffer inputs.
*   The divider is enabled for the whole run (its own en_div source), so that the only thing
*   that wakes at ten is the dco. Each clkN carries 20 fF, the divider's outputs 20 fF each.
*   No .ic: the dco's own start-up imbalance (XMku) starts the ring.
*   Time step at most 2 ps (250 points a period at 2.0 GHz), so that single periods carry well
*   under 0.05 % of time-step jitter: at 5 ps the fast corner's band 0 (the ring near the low end
*   of its share, 1.58 GHz) showed 0.02 to 0.04 % rms of single-period spread with a steady
*   mean, and 0.002 % at 2 ps (see the design-failure note on the settle deck's time step).
*
* A hand deck, not a signoff bench: before it goes the corner's model header (as signoff writes
* it: corner libraries, .temp, vdd and vcc), the kit's sg13g2_stdcell.spice and circuits bgr,
* dco_dac, dco and cml_div2, in a folder whose .spiceinit loads the kit's OSDI models.
* The stop time, 181 ns, is in the tran line: keep it 60 ns after tdown.
* Run cost (schematic, one thread): see the dco header.
*
.param band=2 code_a=96 code_b=160 ten=1n tup=61n tdown=121n tr=50p
.param tb2 = {floor(band/4)}
.param tb1 = {floor(band/2) - 2*floor(band/4)}
.param tb0 = {band - 2*floor(band/2)}
.param nta = {floor(code_a/16)} lca = {code_a - 16*floor(code_a/16)}
.param ntb = {floor(code_b/16)} lcb = {code_b - 16*floor(code_b/16)}

Vvdd vdd 0 {vdd}
Vvcc vcc 0 {vcc}
* bias: the bandgap block, ib_dac into the DAC's reference, ib_div into the divider's reference
* diode and two replicas of it standing for the second divider and the level shifter
XBG vcc 0 ib ibd bgr
XQr2 ibd ibd er2 0 npn13G2 Nx=1 selft=0
XRr2 er2 0 0 rppd w=1u l=7.4u
XQr3 ibd ibd er3 0 npn13G2 Nx=1 selft=0
XRr3 er3 0 0 rppd w=1u l=7.4u
.nodeset v(xbg.x)=0.76 v(xbg.p)=0.75 v(xbg.z)=1.54 v(xbg.q)=1.6 v(xbg.y)=1.52
.nodeset v(xbg.s1)=0.02 v(xbg.s2)=0.01 v(ibd)=0.87 v(ib)=1.74 v(itune)=1.1 v(ineg)=0.8
Ven en_i 0 pwl(0 0 {ten} 0 {ten+tr} {vdd})
Vendiv endiv_i 0 {vdd}
Vb0 b0_i 0 {tb0*vdd}
Vb1 b1_i 0 {tb1*vdd}
Vb2 b2_i 0 {tb2*vdd}
Vt0 t0_i 0 pwl(0 {((nta > 0.5) ? vdd : 0)} {tup} {((nta > 0.5) ? vdd : 0)} {tup+tr} {((ntb > 0.5) ? vdd : 0)} {tdown} {((ntb > 0.5) ? vdd : 0)} {tdown+tr} {((nta > 0.5) ? vdd : 0)})
Vt1 t1_i 0 pwl(0 {((nta > 1.5) ? vdd : 0)} {tup} {((nta > 1.5) ? vdd : 0)} {tup+tr} {((ntb > 1.5) ? vdd : 0)} {tdown} {((ntb > 1.5) ? vdd : 0)} {tdown+tr} {((nta > 1.5) ? vdd : 0)})
Vt2 t2_i 0 pwl(0 {((nta > 2.5) ? vdd : 0)} {tup} {((nta > 2.5) ? vdd : 0)} {tup+tr} {((ntb > 2.5) ? vdd : 0)} {tdown} {((ntb > 2.5) ? vdd : 0)} {tdown+tr} {((nta > 2.5) ? vdd : 0)})
Vt3 t3_i 0 pwl(0 {((nta > 3.5) ? vdd : 0)} {tup} {((nta > 3.5) ? vdd : 0)} {tup+tr} {((ntb > 3.5) ? vdd : 0)} {tdown} {((ntb > 3.5) ? vdd : 0)} {tdown+tr} {((nta > 3.5) ? vdd : 0)})
Vt4 t4_i 0 pwl(0 {((nta > 4.5) ? vdd : 0)} {tup} {((nta > 4.5) ? vdd : 0)} {tup+tr} {((ntb > 4.5) ? vdd : 0)} {tdown} {((ntb > 4.5) ? vdd : 0)} {tdown+tr} {((nta > 4.5) ? vdd : 0)})
Vt5 t5_i 0 pwl(0 {((nta > 5.5) ? vdd : 0)} {tup} {((nta > 5.5) ? vdd : 0)} {tup+tr} {((ntb > 5.5) ? vdd : 0)} {tdown} {((ntb > 5.5) ? vdd : 0)} {tdown+tr} {((nta > 5.5) ? vdd : 0)})
Vt6 t6_i 0 pwl(0 {((nta > 6.5) ? vdd : 0)} {tup} {((nta > 6.5) ? vdd : 0)} {tup+tr} {((ntb > 6.5) ? vdd : 0)} {tdown} {((ntb > 6.5) ? vdd : 0)} {tdown+tr} {((nta > 6.5) ? vdd : 0)})
Vt7 t7_i 0 pwl(0 {((nta > 7.5) ? vdd : 0)} {tup} {((nta > 7.5) ? vdd : 0)} {tup+tr} {((ntb > 7.5) ? vdd : 0)} {tdown} {((ntb > 7.5) ? vdd : 0)} {tdown+tr} {((nta > 7.5) ? vdd : 0)})
Vt8 t8_i 0 pwl(0 {((nta > 8.5) ? vdd : 0)} {tup} {((nta > 8.5) ? vdd : 0)} {tup+tr} {((ntb > 8.5) ? vdd : 0)} {tdown} {((ntb > 8.5) ? vdd : 0)} {tdown+tr} {((nta > 8.5) ? vdd : 0)})
Vt9 t9_i 0 pwl(0 {((nta > 9.5) ? vdd : 0)} {tup} {((nta > 9.5) ? vdd : 0)} {tup+tr} {((ntb > 9.5) ? vdd : 0)} {tdown} {((ntb > 9.5) ? vdd : 0)} {tdown+tr} {((nta > 9.5) ? vdd : 0)})
Vt10 t10_i 0 pwl(0 {((nta > 10.5) ? vdd : 0)} {tup} {((nta > 10.5) ? vdd : 0)} {tup+tr} {((ntb > 10.5) ? vdd : 0)} {tdown} {((ntb > 10.5) ? vdd : 0)} {tdown+tr} {((nta > 10.5) ? vdd : 0)})
Vt11 t11_i 0 pwl(0 {((nta > 11.5) ? vdd : 0)} {tup} {((nta > 11.5) ? vdd : 0)} {tup+tr} {((ntb > 11.5) ? vdd : 0)} {tdown} {((ntb > 11.5) ? vdd : 0)} {tdown+tr} {((nta > 11.5) ? vdd : 0)})
Vt12 t12_i 0 pwl(0 {((nta > 12.5) ? vdd : 0)} {tup} {((nta > 12.5) ? vdd : 0)} {tup+tr} {((ntb > 12.5) ? vdd : 0)} {tdown} {((ntb > 12.5) ? vdd : 0)} {tdown+tr} {((nta > 12.5) ? vdd : 0)})
Vt13 t13_i 0 pwl(0 {((nta > 13.5) ? vdd : 0)} {tup} {((nta > 13.5) ? vdd : 0)} {tup+tr} {((ntb > 13.5) ? vdd : 0)} {tdown} {((ntb > 13.5) ? vdd : 0)} {tdown+tr} {((nta > 13.5) ? vdd : 0)})
Vt14 t14_i 0 pwl(0 {((nta > 14.5) ? vdd : 0)} {tup} {((nta > 14.5) ? vdd : 0)} {tup+tr} {((ntb > 14.5) ? vdd : 0)} {tdown} {((ntb > 14.5) ? vdd : 0)} {tdown+tr} {((nta > 14.5) ? vdd : 0)})
Vl0 l0_i 0 pwl(0 {((floor(lca/1) - 2*floor(lca/2))*vdd)} {tup} {((floor(lca/1) - 2*floor(lca/2))*vdd)} {tup+tr} {((floor(lcb/1) - 2*floor(lcb/2))*vdd)} {tdown} {((floor(lcb/1) - 2*floor(lcb/2))*vdd)} {tdown+tr} {((floor(lca/1) - 2*floor(lca/2))*vdd)})
Vl1 l1_i 0 pwl(0 {((floor(lca/2) - 2*floor(lca/4))*vdd)} {tup} {((floor(lca/2) - 2*floor(lca/4))*vdd)} {tup+tr} {((floor(lcb/2) - 2*floor(lcb/4))*vdd)} {tdown} {((floor(lcb/2) - 2*floor(lcb/4))*vdd)} {tdown+tr} {((floor(lca/2) - 2*floor(lca/4))*vdd)})
Vl2 l2_i 0 pwl(0 {((floor(lca/4) - 2*floor(lca/8))*vdd)} {tup} {((floor(lca/4) - 2*floor(lca/8))*vdd)} {tup+tr} {((floor(lcb/4) - 2*floor(lcb/8))*vdd)} {tdown} {((floor(lcb/4) - 2*floor(lcb/8))*vdd)} {tdown+tr} {((floor(lca/4) - 2*floor(lca/8))*vdd)})
Vl3 l3_i 0 pwl(0 {((floor(lca/8) - 2*floor(lca/16))*vdd)} {tup} {((floor(lca/8) - 2*floor(lca/16))*vdd)} {tup+tr} {((floor(lcb/8) - 2*floor(lcb/16))*vdd)} {tdown} {((floor(lcb/8) - 2*floor(lcb/16))*vdd)} {tdown+tr} {((floor(lca/8) - 2*floor(lca/16))*vdd)})
Xbuf_en en en_i vdd 0 sg13g2_buf_1
Xbuf_endiv endiv endiv_i vdd 0 sg13g2_buf_1
Xbuf_b0 b0 b0_i vdd 0 sg13g2_buf_1
Xbuf_b1 b1 b1_i vdd 0 sg13g2_buf_1
Xbuf_b2 b2 b2_i vdd 0 sg13g2_buf_1
Xbuf_t0 t0 t0_i vdd 0 sg13g2_buf_1
Xbuf_t1 t1 t1_i vdd 0 sg13g2_buf_1
Xbuf_t2 t2 t2_i vdd 0 sg13g2_buf_1
Xbuf_t3 t3 t3_i vdd 0 sg13g2_buf_1
Xbuf_t4 t4 t4_i vdd 0 sg13g2_buf_1
Xbuf_t5 t5 t5_i vdd 0 sg13g2_buf_1
Xbuf_t6 t6 t6_i vdd 0 sg13g2_buf_1
Xbuf_t7 t7 t7_i vdd 0 sg13g2_buf_1
Xbuf_t8 t8 t8_i vdd 0 sg13g2_buf_1
Xbuf_t9 t9 t9_i vdd 0 sg13g2_buf_1
Xbuf_t10 t10 t10_i vdd 0 sg13g2_buf_1
Xbuf_t11 t11 t11_i vdd 0 sg13g2_buf_1
Xbuf_t12 t12 t12_i vdd 0 sg13g2_buf_1
Xbuf_t13 t13 t13_i vdd 0 sg13g2_buf_1
Xbuf_t14 t14 t14_i vdd 0 sg13g2_buf_1
Xbuf_l0 l0 l0_i vdd 0 sg13g2_buf_1
Xbuf_l1 l1 l1_i vdd 0 sg13g2_buf_1
Xbuf_l2 l2 l2_i vdd 0 sg13g2_buf_1
Xbuf_l3 l3 l3_i vdd 0 sg13g2_buf_1

Xdac vcc vdd 0 ib b0 b1 b2 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 l0 l1 l2 l3 itune ineg dco_dac
Xdco vcc vdd 0 itune ineg en clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 divp divn dco
Cl0 clk0 0 20f
Cl1 clk1 0 20f
Cl2 clk2 0 20f
Cl3 clk3 0 20f
Cl4 clk4 0 20f
Cl5 clk5 0 20f
Cl6 clk6 0 20f
Cl7 clk7 0 20f
* the DCO's next stage: the first divide-by-2, its outputs loaded by an estimate of the second
* divider's clock pair and wire (20 fF each)
XD1 vcc 0 ibd endiv divp divn d1p d1n cml_div2
Cld1p d1p 0 20f
Cld1n d1n 0 20f

.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 2p 181n 0 2p
rusage trantime
let vd = v(divp) - v(divn)
let ven = v(en)
let vstep = v(t6)
wrdata settle.dat vd ven vstep
echo settle waveform written
.endc
.end
