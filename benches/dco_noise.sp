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
*    before sens_t1, before sens_t2 and before the end: K_t = df/dI(itune), K_n = df/dI(ineg).
*    (Hand runs: itune settles within 3 ns at the slow corner, ineg within 1 ns; 4 uA is 0.8%
*    of itune, small enough to be linear and 1 to 3 ps of period change, measured to 0.02 ps.)
* 2. Phases: from the first rising zero crossing of p1 - n1 after the time set on the meas
*    lines (before sens_t1), K phases j/K of the next period. At each: the eight ring nodes are
*    held at the transient's voltages by the sources Vcl_* through 1 Ohm (Rcl_*: 1e12 Ohm, open,
*    during the transient; noisy=0, so the holding adds no noise), en is held high (ven's dc
*    value, else the operating point would take the PWL's value at time 0: en low), and
*      noise  v(np1) = 1 Ohm x the current in p1's holding source: the noise current that the
*             devices put into p1, device by device (pts_per_summary 1), 1 kHz to 1 GHz, four
*             points a decade (its own operating point is the frozen bias point).
*    Files: phase_J.txt (the clamp voltages), phase_J.raw (ASCII raw, the noise spectral
*    densities of every device).
* 3. At phase 0 also:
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
* Run cost (schematic, one thread): alone at slow (a hand run with 3 phases), the transient
*   53 s, each phase 3 s, phase 0's extra analyses 18 s; with 16 phases beside the ISF deck on a
*   loaded machine 104 s at tt and 163 s at slow. 32 phases gave the same jitter within 0.5%.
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
alter rcl_p1 = 1
alter rcl_n1 = 1
alter rcl_p2 = 1
alter rcl_n2 = 1
alter rcl_p3 = 1
alter rcl_n3 = 1
alter rcl_p4 = 1
alter rcl_n4 = 1
* (set by noise.tcl) en held at vdd
alter ven dc = 1.2
* (set by noise.tcl) the phases 0 .. K-1 and K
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
  alter vcl_p1 dc = $&vp1
  alter vcl_n1 dc = $&vn1
  alter vcl_p2 dc = $&vp2
  alter vcl_n2 dc = $&vn2
  alter vcl_p3 dc = $&vp3
  alter vcl_n3 dc = $&vn3
  alter vcl_p4 dc = $&vp4
  alter vcl_n4 dc = $&vn4
  noise v(np1) vnin dec 4 1k 1g 1
  setplot previous
  write phase_{$ks}.raw all
  if $ks = 0
    op
    let it_dc = i(vam_t)
    let in_dc = i(vam_n)
    let ip1_dc = i(vcl_p1)
    echo "itune $&it_dc" >> phase_{$ks}.txt
    echo "ineg $&in_dc" >> phase_{$ks}.txt
    echo "iclamp_p1 $&ip1_dc" >> phase_{$ks}.txt
    ac lin 1 2e9 2e9
    let cn = abs(imag(i(vcl_p1)))/(2*pi*2e9)
    echo "cnode $&cn" >> phase_{$ks}.txt
    noise v(ndt) vnin dec 4 1k 1g 1
    setplot previous
    write dac_t.raw all
    noise v(ndn) vnin dec 4 1k 1g 1
    setplot previous
    write dac_n.raw all
    noise v(nds) vnin dec 4 1k 1g 1
    setplot previous
    write dac_s.raw all
  end
  setplot tran1
end
.endc
