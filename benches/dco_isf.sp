* dco_isf: the ring's impulse sensitivity function, from charge kicks in one transient
*
* A bench part, not a deck of its own: benches/noise.tcl appends it to the tuning bench's set-up
* (benches/tuning.sp without its title line and its control block: dco through dco_dac, biased by
* the bandgap block, codes through kit buffers, the DCO loaded by 20 fF a phase and the first
* divider), after the corner's header and the blocks' subcircuits, and sets the lines marked
* (set by noise.tcl) for the run: band and fine code, the kick schedule, the time step.
*
* What it does
*   en rises at 0.1 ns (the tuning set-up's start from the disabled state); the ring's period is
*   settled to 0.01 ps by about 5.5 ns (tt, hand run of this set-up, schematic; the extracted
*   block self-heats and settles later, so noise.tcl starts the kicks at 12 ns). From then on, the bench
*   current source Iisf puts charge kicks into ring node p1 (xdco.p1). Each kick is a current
*   pulse with 1 ps edges, flat for 5 ps (charge = current x 6 ps), short against the ring's
*   transitions (about 60 ps). noise.tcl writes the schedule (kicks.txt and the PWL below):
*   n main kicks of charge q, (1.5 + 1/n) of the ring's own periods apart (measured by
*   noise.tcl in a run of this deck without kicks), so they fall at the n phases j/n of the
*   cycle; after every second main kick a check kick of 2q two periods later, at the same phase
*   (the linearity check). The amplitude settles within one
*   cycle after a kick (hand run: the swing is back to 0.1 mV one period after a 0.14 fC
*   kick), so 1.5 periods leave at least 0.7 period of settled crossings between kicks.
*   The deck writes the ring pairs p1/n1 and p3/n3 (isf.dat); measure/noise.py fits all their
*   zero crossings at once (period, drift, one lasting shift a kick) and turns the shifts into
*   Gamma'(x) = dphi / q at each kick's phase.
*   The kick source is bench stimulus for this measurement, not part of the IP.
*
* Run cost (schematic, one thread, 5 ps steps): about 2.6 s of ngspice a nanosecond alone at
*   tt; 144 to 147 s for 40 main and 10 check kicks (46.5 ns) at slow and tt, run beside the
*   noise deck on a loaded machine. At 2.5 ps steps the ISF gave the same jitter within 0.1%
*   (slow, hand run).
*
* (set by noise.tcl) the kick schedule
Iisf 0 xdco.p1 pwl(0 0 1n 0)
.save v(xdco.p1) v(xdco.n1) v(xdco.p3) v(xdco.n3)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* (set by noise.tcl) band, fine code and the run's length and step
alterparam band = 0
alterparam code = 0
reset
tran 5p 42.5n 0 5p
wrdata isf.dat v(xdco.p1) v(xdco.n1) v(xdco.p3) v(xdco.n3)
.endc
