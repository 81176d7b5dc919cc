* cml_div2: CML master-slave divide-by-2 (IHP SG13G2, vcc domain)
*
* Ports: vcc vss ib en inp inn outp outn (as planned)
*   ib   shared bias line from bgr ib_div; this block's reference diode XQR takes a third of it
*   en   1.2 V CMOS, high = run; low opens the tail switches and stops both latch tails
*   inp/inn  CML clock pair (emitter-follower levels, high about vcc - 0.85 V)
*   outp/outn  CML output pair, emitter followers inside the block (CML interface)
*
* Topology: two series-gated npn13G2 latches (master tracks while inp is high, slave while inn
* is high). Each latch: clock pair at the bottom, a tracking pair and a cross-coupled hold pair on
* top, rppd collector loads to vcc. The upper pairs take their bases straight from the collectors
* (no inner followers: lean, and the forward base-collector bias stays at the swing, 0.33 to
* 0.43 V). Master data is the slave's output inverted (cross-wired), so the slave toggles once per
* input cycle. The slave's collectors drive two emitter followers (outp/outn).
* Bias: the diode XQR (Nx=1, 2 kohm emitter resistor, 0.1 V drop) sets about 0.87 V on ib; the
* latch tails (Nx=2, 0.2 kohm) mirror it at about 280 uA. Their bases sit on a local line nb
* behind a 2 kohm rppd and a 10x10 um cap_cmim (about 150 fF: corner about 500 MHz), which takes
* the sharp part of the tails' switching kicks off the shared ib line and the bandgap. Each tail
* resistor returns to vss through an lv nmos switch (gate en, W=10u: Ron about 40 ohm, counted in
* the tail resistor's size). The drop is small on purpose: at the input's crossing the clock
* pair's emitters sit at vcc - 1.0 V - Vbe, and every millivolt on the tail's base forward-biases
* the tail's base-collector junction; with a 0.25 V drop the tail saturated at each crossing at
* the slow corner and stalled the transient (see the design-failure notes "cml_div2: tail
* saturation at the input crossing" and "dividers bench: timestep too small while the first
* divider switches"). The price is a looser mirror: swing 0.33 to 0.43 V over the corners. The
* followers pull down through 11.5 kohm rppd (from about 1.5 V, 115 to 150 uA, nearly constant
* over the swing), not mirrored sinks: a sink emitter at 0.1 V would put its Vce at 1.7 V at the
* fast corner. Nothing is switched in the followers: with the tails off the collectors rise to
* vcc, every Vce stays below 1.6 V, and the followers draw their current in standby too.
* Sizes: tail about 280 uA and load 1.4 kohm (5.2 squares) give a 0.39 V swing at tt; the
* collector node's RC (about 1.4 kohm x 15 fF) is far below a half period at 3 GHz. The follower
* current slews 20 fF + the next clock pair at about 5 V/ns.
* selft=0 on every npn13G2: the kit's maintainers advise it in large circuits and switched HBTs
* can stall a transient; the self-heating it drops is about 3 K (0.3 mW, Rth about 11 K/mW).
* Junction areas: as=ad=W x 0.34 um, ps=pd=2(W+0.34 um).
* Wire loads (estimates): Cw 2 fF on each collector, emitter and tail node, 3 fF on each output.
* Devices: 17 npn13G2, 10 rppd, 2 sg13_lv_nmos, 1 cap_cmim (30).
* Figures (schematic, signoff bench `dividers`: chain from a differential sine at the DCO's
* least swing at the corner, 305 / 300 / 310 mV p-p per side through 210 / 280 / 140 ohm,
* biased by bgr; tt / slow / fast):
*   divides correctly at every swept input (1.0, 1.6, 2.0, 2.4, 2.8, 3.4, 4.0 GHz) at all three
*   corners. (The slow corner's stall at the last step of the 2.0 GHz run, which had voided that
*   corner, was the bench's stop time; see the design-failure note "dividers bench: last step of
*   a run shrinks to a rounding remainder".)
*   Output swing per side 386-397 / 331-333 / 423-432 mV; high level vcc - 0.80 / 0.70 / 0.86 V.
*   Power from vcc 1.98 / 1.52 / 2.48 mW each (first and second instance alike).
*   Alone, with an ideal 50 uA on ib (scratch, earlier sizing with 0.25 V emitter drops), it
*   divided at 6 GHz at tt and slow.
*
.subckt cml_div2 vcc vss ib en inp inn outp outn
* reference diode
XQR   ib ib er vss npn13G2 Nx=1 selft=0
XRR   er vss vss rppd w=1u l=7.4u
* local bias line: RC filter keeps the tails' switching kicks off the shared ib line
XRF   ib nb vss rppd w=1u l=7.5u
XCF   nb vss cap_cmim w=10u l=10u
* master latch: tail, clock pair, tracking pair (D = slave inverted), hold pair
XQTM  tm nb etm vss npn13G2 Nx=2 selft=0
XRTM  etm stm vss rppd w=2u l=1.3u
XMSM  stm en vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XQCM1 dm inp tm vss npn13G2 Nx=1 selft=0
XQCM2 hm inn tm vss npn13G2 Nx=1 selft=0
XQDM1 mp sp dm vss npn13G2 Nx=1 selft=0
XQDM2 mn sn dm vss npn13G2 Nx=1 selft=0
XQHM1 mp mn hm vss npn13G2 Nx=1 selft=0
XQHM2 mn mp hm vss npn13G2 Nx=1 selft=0
XRLM1 vcc mp vss rppd w=1u l=5.2u
XRLM2 vcc mn vss rppd w=1u l=5.2u
* slave latch (tracks while inn is high, D = master)
XQTS  ts nb ets vss npn13G2 Nx=2 selft=0
XRTS  ets sts vss rppd w=2u l=1.3u
XMSS  sts en vss vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XQCS1 ds inn ts vss npn13G2 Nx=1 selft=0
XQCS2 hs inp ts vss npn13G2 Nx=1 selft=0
XQDS1 sp mn ds vss npn13G2 Nx=1 selft=0
XQDS2 sn mp ds vss npn13G2 Nx=1 selft=0
XQHS1 sp sn hs vss npn13G2 Nx=1 selft=0
XQHS2 sn sp hs vss npn13G2 Nx=1 selft=0
XRLS1 vcc sp vss rppd w=1u l=5.2u
XRLS2 vcc sn vss rppd w=1u l=5.2u
* emitter-follower outputs, rppd pull-downs (11.5 kohm from about 1.5 V: 115 to 150 uA)
XQFP  vcc sp outp vss npn13G2 Nx=1 selft=0
XQFN  vcc sn outn vss npn13G2 Nx=1 selft=0
XRSP  outp vss vss rppd w=0.5u l=21.8u
XRSN  outn vss vss rppd w=0.5u l=21.8u
* estimated wire loads
Cw1 mp vss 2f
Cw2 mn vss 2f
Cw3 sp vss 2f
Cw4 sn vss 2f
Cw5 dm vss 2f
Cw6 hm vss 2f
Cw7 ds vss 2f
Cw8 hs vss 2f
Cw9 tm vss 2f
Cw10 ts vss 2f
Cw11 outp vss 3f
Cw12 outn vss 3f
.ends cml_div2
