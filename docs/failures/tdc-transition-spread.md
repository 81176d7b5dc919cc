# tdc: each transition moves by 4.7 to 6.8 ps rms under mismatch, a third of the step

**Seen.** `signoff sim signoff/jetrelock.toml tdc --corner tt --samples 10 -j 1` (schematic,
2026-12-21, run build/sim/before_mm; `python3 -m measure.tdc --spread 10 build/sim/before_mm`):
all ten samples monotonic on both sweeps, mean step 18.23 to 22.23 ps (20.21 ps over the
samples), but single steps down to 3.84 ps (sample 1) and 4.33 ps (sample 9). Each transition's
sigma over the samples is 6.1 to 11.6 ps; less the shift common to the whole line (the mean of
the sample's seven transitions, which moves the centre and no step) 4.65 to 6.80 ps, 0.34 of the
step, where three sigma within half a step (a sixth) was the target. The steps' sigma is 6.8 to
9.7 ps.

**Cause.** Two shares of about the same size, found from the same ten draws: a hand deck of each
sample's bench deck (the same netlist and seed, so the same draws; one ref and fb edge pair at
zero offset at the sources; build/cells/before_s1 .. s10) writes every tap's and every data
buffer's crossing.
- The lines and the data buffers. Slow cells 96 to 97 ps with a sigma of 2.3 to 2.8 ps, fast
  cells 74 to 75 ps with 1.2 to 2.8 ps, data buffers 80 to 85 ps (slow tap at vdd/2 to the
  buffer's output at vr) with 1.5 to 3.9 ps. The transition each sample's lines and buffers
  predict, (data buffer output at vr) - (fast tap at vdd/2), follows the bench (correlation 0.59
  to 0.87) with an own sigma of 2.4 to 5.4 ps, largest at the ends of the lines, where the
  cells' errors add up. The kit buf_1 is slow into these loads (a 0.55 / 0.84 um first stage),
  and every kit MOSFET draws its own length (2 nm) and width (4 nm) whatever its size.
- The StrongARM latch: the bench's transition less that prediction, 3.2 to 4.7 ps own sigma.
  It is not the slope of the data edge (20 to 80 % in 29 ps, about 25 mV/ps: a few mV of latch
  offset would be a fraction of a ps), and doubling the input pair's area (below) hardly moved
  it.

**Tried and withdrawn** (hand decks: the bench deck with the fb source swept up only, -100, -88,
then -76 to +84 ps on the 4 ps grid, then +96 and +108 ps, 47 cycles, read by measure.tdc; the
signoff run's headers for samples 1 .. 10 and the corners; build/cells/vA .. vE, vEnl, vEck):
- both lines' cells and the data buffers as hand-drawn two-inverter cells (lines: 1.0 / 1.5 um
  then 2.0 / 3.0 um, nmos / pmos; data buffers 1.0 / 1.5 then 1.5 / 2.25 um; four transistors
  each, as the kit buf_1), latch input pair 2.0 -> 4.0 um, cross-coupled pairs 1.0 -> 1.5 um,
  slow rppd 6.5 -> 3.15 um and entry rppd 26 -> 18 um for the step and the centre (241
  transistors, as before). Nominal: step 20.25 / 22.94 / 17.56 ps at tt / slow / fast, centre
  -2.0 / -10.0 / -2.0 ps, monotonic on the up sweep. Over the ten samples at tt: monotonic,
  step 18.09 to 21.64 ps, narrowest step 7.83 ps, own sigma 3.53 to 4.88 ps, 0.24 of the step.
  The lines' and buffers' share fell to 1.9 to 3.6 ps (line cells 0.8 to 2.1 ps each, data
  buffers 1.1 to 2.6 ps), the latch's share to 2.3 to 3.9 ps.
- the same with the StrongARM's eleven devices drawn without mismatch (mm_ok = 0, a diagnosis
  only): own sigma 2.13 to 5.50 ps, the latch's share 1.1 to 2.3 ps (about the grid's reading
  error), so the StrongARM still gives about 3 ps a transition at 4.0 / 1.5 um.
- the same with only its clock-side devices (the tail and the four precharge devices) drawn
  without mismatch: own sigma 2.41 to 5.22 ps, the latch's share 1.8 to 2.9 ps. Taking the
  shares' mean squares, the clock-side devices give about 4 ps^2 of the StrongARM's 7 ps^2
  and the input and cross-coupled pairs the rest: about half each, to the resolution of ten
  samples (each run is its own draw: a sigma from ten samples is good to about 24 %).
- the same cells with the 2.0 um latch and a 2.85 um slow rppd, the MOSFETs' width and length
  draws set to zero (a diagnosis only, tap decks): a line cell's sigma fell from about 1.7 to
  about 1.1 ps.
Neither reached a sixth of the step, so the circuit keeps its sizes (as in its header).

**Fix.** Not made. Both shares must come down together, by about two: the StrongARM's clock-side
devices (the tail and the four precharge devices, about half its share; they are the clock pins
and load the fast taps, so the step moves with them) and its pairs, and line cells whose length draw averages
(two instances in parallel, more devices and more bench time), each retuned for the step at
three corners. The tdc bench's rows (step 10 to 25 ps, monotonic, in every sample) still pass;
the weak margin is in the single steps.

**Run.** The signoff run above (eleven runs, 1.9 to 2.9 min of ngspice analysis time each, one at
a time); the tap decks (8 s each) and the up-sweep decks (75 s each) in build/cells, tt unless
named, 2026-12-21, schematic.
