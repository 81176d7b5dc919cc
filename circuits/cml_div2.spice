* cml_div2: CML master-slave divide-by-2 (IHP SG13G2, vcc domain)
*
* Ports: vcc vss ib en enf inp inn outp outn (the plan's, with enf added for standby)
*   ib   shared bias line from bgr ib_div; this block's reference diode XQR takes a third of it
*   en   1.2 V CMOS, high = run; low opens the tail switches and stops both latch tails
*   enf  1.2 V CMOS, high = the output followers on; low opens their return switch (standby).
*        The IP drives it from en_dco through a driver of its own (circuits/pll.spice), so the
*        followers come on with the ring, 20 ns before en rises on a wake, and stay on through
*        the learning restart. With enf high and en low it also supplies the latch preset
*        (below). It loads its driver with the followers' switch gate (80 um x 0.45 um) and
*        draws no DC current: never on the ring's enable driver, whose edge the gate would slow
*        (design-failure note "Dividers: followers gated on en_dco and latches preset while
*        off").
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
* fast corner. Both pull-downs return to vss through one sg13_hv_nmos switch XMF (gate enf,
* 80 um in 8 fingers at L = 0.45 um): the two currents are complementary, so their shared node
* fr carries a nearly constant 0.26 mA and moves little with the signal; the switch drops 15.5 /
* 24.6 / 10.8 mV at tt / slow / fast (operating point with en and enf high, the outputs at 1.49
* to 1.59 V, 2026-12-21, a scratch deck of this block alone), about 1 to 2 % of the pull-downs'
* 1.5 V. Thick oxide: with the switch open fr floats up toward the emitters, within a junction
* of vcc, over a thin-oxide device's 1.5 V. With en and enf low (standby) the tails and the
* followers are off, the collectors rest at vcc and the block draws nothing from vcc but
* leakage and the tails' 2 uA (below); the next stage's inputs then rest near vcc with their
* own tails off. XRFO, 1 Mohm of rhigh across the switch, holds fr and the outputs at a defined
* level while it is open (about 1.8 uA through the followers: fr 1.83 V at slow, 115 C): without
* it they rested on leakage alone, 0.03 to 0.23 V under vcc, and operating points from the
* disabled state failed (the model bench's step and drift decks at slow: the design-failure note
* above, third try); with the switch on, the 40 to 60 ohm switch shorts it.
* Preset (a restart that repeats): with the tails off both collectors of each latch rest at vcc,
* so when en rises each latch resolves from whatever was left on its nodes, and the first output
* edges came one, two or three input periods apart from one restart to the next (the restart
* bench, docs/states.md, "Restart of the divider chain"). While en is low and enf high (the
* 20 ns before each release: WAKE, the learning restart's off-time) x = enf and not en: an
* inverter on en supplied from enf (XMXP, an lv pmos with source and well on enf; XMX, the lv
* nmos below it), with 250 kohm rhigh (XRX) from x to vss that holds x low when enf is low and
* both devices are off. x follows enf or en within a nanosecond, and the inverter draws nothing
* from enf while en is high. Two hv nmos switches on x (XMPM, XMPS) pull about 60 uA each from
* mp and from sn through 33 kohm rhigh (XRPM, XRPS): mp and sn rest 80 mV under mn and sp (tt),
* the state that the master tracks from the slave (mp low with sp high), so whichever latch
* holds when the tails come on keeps its preset and the tracking one follows it; the first
* toggle then comes at a fixed input edge after the release. With enf low (standby) x rests at
* 0 V and the preset draws nothing; with en high the switches are off. Thick oxide for the two
* switches: their drains reach vcc. Dummies of the preset's 33 kohm and switch (XRDM, XMDM on
* mn; XRDS, XMDS on sp; gates on vss) give the four latch nodes equal loads: with the preset's
* parts on mp and sn alone the ring that drives this divider ran its alternate periods about
* 0.2 MHz apart (the clock pair loading the ring differently in its two half cycles), with the
* dummies within 0.02 MHz as without the preset (the design-failure note above).
* Each tail switch's drain also returns to vss through 100 kohm of rhigh (XRTOM, XRTOS), so that
* with en low the tail carries about 2 uA (its emitter at 0.24 V, slow corner) instead of
* floating: a floating tail's emitter and collector nodes drifted on leakage for far longer than
* 100 ns (0.44 V 100 ns after en fell, 0.48 V in the DC state, slow corner), and the tail's
* turn-on, and so the first toggle, moved with them. With the 2 uA the nodes settle within 3 ns
* of en falling; the 2 uA are about 3 mV on the collectors, far under the preset's 80 mV, and
* the tail switch (40 ohm) shorts the resistor while running.
* Sizes: tail about 280 uA and load 1.4 kohm (5.2 squares) give a 0.39 V swing at tt; the
* collector node's RC (about 1.4 kohm x 15 fF) is far below a half period at 3 GHz. The follower
* current slews 20 fF + the next clock pair at about 5 V/ns. The preset's inverter is minimal
* (nmos 0.5/0.13 um, pmos 1/0.13 um): it drives only the two 2 um switch gates and x's wire.
* selft=0 on every npn13G2: the kit's maintainers advise it in large circuits and switched HBTs
* can stall a transient; the self-heating it drops is about 3 K (0.3 mW, Rth about 11 K/mW).
* Junction areas: as=ad=W x 0.34 um, ps=pd=2(W+0.34 um).
* Wire loads (estimates): Cw 2 fF on each collector, emitter and tail node and on x, 3 fF on each
* output.
* Devices: 17 npn13G2, 10 rppd, 8 rhigh, 3 sg13_lv_nmos, 1 sg13_lv_pmos, 5 sg13_hv_nmos,
* 1 cap_cmim (45).
* Figures (schematic, signoff bench `dividers`, `signoff sim signoff/jetrelock.toml dividers
* --corner C`, 2026-12-21, this netlist (the followers' switch and XRFO, the preset by its
* inverter, the dummies and the tails' resistors), no node hints: chain from a differential sine at the DCO's
* least swing at the corner, 355 / 340 / 360 mV p-p per side through 275 / 410 / 185 ohm, biased
* by bgr; tt / slow / fast):
*   divides correctly at every swept input (1.0, 2.0, 2.4 GHz and the corner's top, 3.4 / 2.8 /
*   4.2 GHz) at all three corners: fmax_ghz 3.4 / 2.8 / 4.2, each a lower bound; the counters'
*   recovery 9 cases, 0 failures at each corner.
*   Output swing per side 387.0-393.3 / 328.7-331.7 / 417.8-425.3 mV (391-395 / 333-336 /
*   427-430 without the followers' switch and the preset); high level vcc - 0.80 / 0.70 /
*   0.86 V.
*   Power from vcc 1.975 / 1.513 / 2.471 mW (first instance; the second 1.972 / 1.510 / 2.469),
*   against 1.981 / 1.522 / 2.476 without the switch (its drop takes about 1 % of the
*   followers' current); nothing from enf but the switch gates' charge. Chain delay at 2.0 GHz
*   535.3 / 753.4 / 388.0 ps (532.1 / 756.0 / 388.1 without).
*   Restart (the restart bench, `make restart STATES_J=1`, 2026-12-21, schematic): the first fb
*   edge after en_div within 3.4 / 7.8 / 3.2 ps over the DC standby state, 20 ns, 100 ns and
*   1 us off at each release phase, where it moved by up to 0.95 / 1.43 / 0.98 ns before the
*   preset; over the release phase it falls on one of two DCO edges (twake 7.73 .. 8.15 /
*   8.18 .. 8.59 / 5.49 .. 5.91 ns), within 10 / 31 / 10 ps of each (docs/states.md).
*   Standby (`make standby STATES_J=1`, 2026-12-21): 5.1 / 5.6 / 5.0 uA from vcc each (the
*   tails' 100 kohm and XRFO), from 303 / 265 / 352 uA with the followers on.
*   Alone, with an ideal 50 uA on ib (scratch, earlier sizing with 0.25 V emitter drops), it
*   divided at 6 GHz at tt and slow.
*
.subckt cml_div2 vcc vss ib en enf inp inn outp outn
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
XRTOM stm vss vss rhigh w=0.5u l=36u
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
XRTOS sts vss vss rhigh w=0.5u l=36u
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
XRSP  outp fr vss rppd w=0.5u l=21.8u
XRSN  outn fr vss rppd w=0.5u l=21.8u
* the followers' shared return switch (gate enf: off in standby), and 1 Mohm across it that
* defines fr and the outputs while it is open
XRFO  fr vss vss rhigh w=0.5u l=360u
XMF   fr enf vss vss sg13_hv_nmos w=80u l=0.45u ng=8 m=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u
* latch preset while en is low and enf high: x = enf and not en (an inverter on en supplied from
* enf, 250 kohm from x to vss), and two hv nmos switches that pull about 60 uA each from mp and
* sn through rhigh (mp, sn 80 mV under mn, sp)
XMXP  x en enf enf sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX   x en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRX   x vss vss rhigh w=0.5u l=90u
XRPM  mp pm vss rhigh w=0.5u l=12u
XMPM  pm x vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRPS  sn ps vss rhigh w=0.5u l=12u
XMPS  ps x vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* dummies of the preset's resistor and switch on mn and sp (gates on vss: always off), so that
* the four latch nodes carry equal loads
XRDM  mn pmx vss rhigh w=0.5u l=12u
XMDM  pmx vss vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRDS  sp psx vss rhigh w=0.5u l=12u
XMDS  psx vss vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* estimated wire loads
Cw13 x vss 2f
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
