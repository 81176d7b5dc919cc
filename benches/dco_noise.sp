* dco_noise: device noise into a ring node at K phases of the cycle, dco_dac's output-current
* noise, and the DCO's frequency sensitivity to its two tuning currents
*
* A bench part, not a deck of its own: benches/noise.tcl appends it to the tuning bench's set-up
* (benches/tuning.sp without its title line and its control block), with one change there: the
* dco's tuning ports are itune_c and ineg_c, joined to dco_dac's itune and ineg by the 0 V
* ammeters Vam_t and Vam_n below (zero impedance: the circuit is unchanged). The lines marked
* (set by noise.tcl) are set for the run.
*
* 1. Transient (5 ps steps), the tuning set-up's start: en rises at 0.1 ns.
*    Sensitivity: bench current sources add sens_di into the dco's itune port at sens_t1 and
*    into its ineg port at sens_t2. measure/noise.py reads the ring's frequency over the 2 ns
*    before sens_t1, before sens_t2 and before the end, each as the difference from the same
*    windows of this deck run with sens_di = 0 (noise_ref, benches/noise.tcl: whatever the ring
*    still drifts after its enable drops out): K_t = df/dI(itune), K_n = df/dI(ineg).
*    (Hand runs: itune settles within 3 ns at the slow corner, ineg within 1 ns; 4 uA is 0.8%
*    of itune, small enough to be linear and 1 to 3 ps of period change, measured to 0.02 ps.)
* 2. Phases: from the first rising zero crossing of p1 - n1 after the time set on the meas
*    lines (before sens_t1), K phases j/K of the next period. This deck's control block only
*    writes each phase's time and the ring's eight voltages there (phase_J.txt) and the whole
*    transient, every node (state.raw, ngspice binary raw, about 60 MB with the extracted DCO).
*    Each phase is then a held point of its own: benches/noise.tcl writes deck held_J, this
*    circuit with another control block, in which the eight ring nodes are held at the
*    transient's voltages by the sources Vcl_* through 1 Ohm (Rcl_*: 1e12 Ohm, open, during the
*    transient; noisy=0, so the holding adds no noise), en is held high (ven's dc value, else
*    the operating point would take the PWL's value at time 0: en low), and
*      noise  v(np1) = 1 Ohm x the current in p1's holding source: the noise current that the
*             devices put into p1, device by device (pts_per_summary 1), 1 kHz to 1 GHz, four
*             points a decade (its own operating point is the frozen bias point).
*    Files: phase_J.txt (the clamp voltages), phase_J.raw (ASCII raw, the noise spectral
*    densities of every device).
*    A held point's operating point starts from every node's transient voltage at its instant
*    (.nodeset lines written by measure.noise nodesets from state.raw; the holding sources'
*    nodes at the ring's voltages); ngspice's plain Newton attempt, then gmin and source
*    stepping. Each point is a fresh circuit, so none depends on another's solution: in one
*    run, each point after the last, four of nineteen noise analyses failed at slow with the
*    fourth DCO, and the same points converged in fresh circuits (the design-failure note on
*    the fourth DCO's held points).
* 3. At phase 0 also (in held_0):
*      op     itune and ineg (the ammeters' currents: the DAC's unit current for a check);
*      ac     1 V at 2 GHz on p1's holding source: p1's capacitance to ground with the other
*             ring nodes held, for q_max = C V_pp (only the normalised ISF figures use it);
*      noise  of the ammeters' currents: itune (dac_t.raw), ineg (dac_n.raw) and their sum
*             (dac_s.raw, for the correlation of the two).
* .noise needs the Sparse solver (this ngspice refuses .noise with its default KLU solver):
* .options sparse; the log says "Using SPARSE 1.3".
* The holding sources, ammeters and current steps are bench fixtures of this measurement, not
* part of the IP.
*
* Run cost (the extracted DCO, one thread, the model bench's runs of 2026-12-21): this deck 55 to
*   57 s at slow and fast; each held point 6 to 8.5 s at slow, 1.1 to 5 s at fast (a reload and
*   the noise analysis), held_0 with its op, ac and DAC noise 55 s at slow and 17 s at fast;
*   the whole budget beside the ISF deck 255 s at slow, 192 s at tt, 179 s at fast. (The
*   former ring's schematic: 32 phases gave the same jitter as 16 within 0.5%.)
*
Vam_t itune itune_c 0
Vam_n ineg ineg_c 0
.param sens_t1=6n sens_t2=11n sens_di=4u
Ist 0 itune_c pwl(0 0 {sens_t1} 0 {sens_t1+50p} {sens_di})
Isn 0 ineg_c pwl(0 0 {sens_t2} 0 {sens_t2+50p} {sens_di})
Vcl_p1 cl_p1 0 dc 0 ac 1
Rcl_p1 cl_p1 xdco.p1 1e12 noisy=0
Vcl_n1 cl_n1 0 dc 0
Rcl_n1 cl_n1 xdco.n1 1e12 noisy=0
Vcl_p2 cl_p2 0 dc 0
Rcl_p2 cl_p2 xdco.p2 1e12 noisy=0
Vcl_n2 cl_n2 0 dc 0
Rcl_n2 cl_n2 xdco.n2 1e12 noisy=0
Vcl_p3 cl_p3 0 dc 0
Rcl_p3 cl_p3 xdco.p3 1e12 noisy=0
Vcl_n3 cl_n3 0 dc 0
Rcl_n3 cl_n3 xdco.n3 1e12 noisy=0
Vcl_p4 cl_p4 0 dc 0
Rcl_p4 cl_p4 xdco.p4 1e12 noisy=0
Vcl_n4 cl_n4 0 dc 0
Rcl_n4 cl_n4 xdco.n4 1e12 noisy=0
* noise outputs: 1 Ohm transresistances (noiseless), and the noise analysis' input source
Hp1 np1 0 Vcl_p1 1
Hdt ndt 0 Vam_t 1
Hdn ndn 0 Vam_n 1
Hds nds 0 poly(2) Vam_t Vam_n 0 1 1
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k noisy=0
.options sparse
* rshunt: 1 TOhm from every node to ground, so that the held operating points converge at every
* phase: the drawn block's extraction carries floating resistor-body nets and self-heating HBTs,
* and at the fast corner one of the sixteen held points failed every stepping method without it
* (design-failure note on the noise deck's held points). Its own noise, 4kT / 1 TOhm = 1.7e-32
* A2/Hz a node, is about nine decades under the devices' at p1.
.options rshunt=1e12
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set filetype=ascii
* (set by noise.tcl) band, fine code and the run's length and step
alterparam band = 0
alterparam code = 0
reset
tran 5p 15n 0 5p
wrdata tran.dat v(xdco.p1) v(xdco.n1)
* (set by noise.tcl) the phase reference: the first rising crossing after this time
meas tran tz0 when v(xdco.p1)=v(xdco.n1) rise=1 td=5n
meas tran tz1 when v(xdco.p1)=v(xdco.n1) rise=2 td=5n
* (set by noise.tcl) the phases 0 .. K-1: the clamp voltages of each held point
foreach ks 0 1 2 3
  let tk = tz0 + $ks*(tz1 - tz0)/4
  meas tran vp1 find v(xdco.p1) at=$&tk
  meas tran vn1 find v(xdco.n1) at=$&tk
  meas tran vp2 find v(xdco.p2) at=$&tk
  meas tran vn2 find v(xdco.n2) at=$&tk
  meas tran vp3 find v(xdco.p3) at=$&tk
  meas tran vn3 find v(xdco.n3) at=$&tk
  meas tran vp4 find v(xdco.p4) at=$&tk
  meas tran vn4 find v(xdco.n4) at=$&tk
  echo "tk $&tk" > phase_{$ks}.txt
  echo "vp1 $&vp1" >> phase_{$ks}.txt
  echo "vn1 $&vn1" >> phase_{$ks}.txt
  echo "vp2 $&vp2" >> phase_{$ks}.txt
  echo "vn2 $&vn2" >> phase_{$ks}.txt
  echo "vp3 $&vp3" >> phase_{$ks}.txt
  echo "vn3 $&vn3" >> phase_{$ks}.txt
  echo "vp4 $&vp4" >> phase_{$ks}.txt
  echo "vn4 $&vn4" >> phase_{$ks}.txt
end
* the whole transient (every node), from which each held point's start is taken
set filetype=binary
write state.raw
.endc
