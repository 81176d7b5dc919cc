# jetrelock: random-jitter budget (model estimate)

The specification's jitter row: integrated random jitter of at most 10 ps rms from 10 kHz to
50 MHz, at 2.0 GHz, at the slow corner, with no trim, as a model estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure
here is an **estimate** from simulated sensitivities and device noise; the jitter of a noiseless
transient is never used as random jitter. The simulations behind it are of the DCO extracted
from its drawn layout (capacitance only) wherever the configuration draws it, and of the
schematic blocks around it (dco_dac, bgr and the divider as hand-written SPICE with junction
areas and estimated wire loads); the loop around them is the linear model of the logic. The figure is tagged "model estimate".

Files: `benches/noise.tcl` (the driver), `benches/dco_isf.sp` and `benches/dco_noise.sp` (bench
parts appended to the tuning bench's set-up), `measure/noise.py` (the budget, with every formula
in its module text), `tests/test_noise.py`.

## What is simulated

Both decks take the tuning bench's set-up as it is (benches/tuning.sp without its title line
and control block, read by the driver at run time): dco through dco_dac, biased by the bandgap
block, the codes through kit buffers, every phase loaded by 20 fF and divp/divn by the first
cml_div2. Each deck starts from the disabled state with en rising at 0.1 ns, as the tuning bench
does. Time step 5 ps (100 a cycle), trap integration, one thread. The two decks run side by
side (two ngspice processes; `-parallel 1` runs them one after the other).

**1. The impulse sensitivity function (benches/dco_isf.sp).** From 12 ns on, a bench current
source puts charge kicks into ring node p1: 40 main kicks of q = 0.25 fC (a 6 ps pulse,
1 ps edges; about 3% of q_max), (1.5 + 1/40) of the ring's own periods apart (from a run of the
same deck without kicks, 12 ns, read from 8 ns on), so they fall at 40 phases 1/40 of a cycle
apart, and after every second one a check kick of 2q two periods later (20 check kicks, 60
kicks in all, one transient of about 63 ns). All zero crossings of p1 - n1 and
p3 - n3, rising and falling, are fitted at once (least squares) to

    t = a_s + m T + c m^2 + sum of the shifts dt_k of the kicks before the crossing

(a_s one offset for each of the four crossing sets, T the period, c a slow drift), leaving out
crossings less than 0.8 period after a kick or less than 20 ps before one. The phase shift of
kick k is dphi_k = -2 pi dt_k / T, its phase x_k the time from the last rising p1 - n1 crossing
over T, and

    Gamma'(x_k) = dphi_k / q_k            [rad/C];    Gamma(x) = q_max Gamma'(x)

with q_max = C_node V_pp (C_node: p1's capacitance to ground with the other ring nodes held, from
an AC run at 2 GHz where p1 and n1 cross; V_pp: p1's peak-to-peak swing before the kicks).
q_max only normalises the reported Gamma; the phase noise uses Gamma' and does not depend on it.

Linearity ("twice the charge, twice the shift"): each check kick's Gamma' is compared with the
main kicks' Gamma' interpolated linearly at its phase, where the ISF is large (at least a quarter
of its peak) and the interpolation holds (the linear value within 5% of the quadratic through
the three main kicks nearest the check kick), weighted by |Gamma'|. More than 10% fails the
run, and so do fewer than two usable check kicks. (The first form asked the two main kicks
around a check kick to lie within 25% of each other: the redesigned ring's ISF, large over about
a fifth of the cycle, left one usable check kick of ten; see the design-failure note on the ISF
check.)

**2. Device noise through the cycle (benches/dco_noise.sp).** A 15 ns transient of the same
set-up with two 0 V ammeters between dco_dac's itune/ineg and the dco's ports. At 16 phases
j/16 of one period (from a rising p1 - n1 crossing after 5 ns) the eight ring nodes are held,
through 1 Ohm (noiseless resistors, open during the transient) from sources set to the
transient's voltages at that phase, and en is held high; `.noise` of the current in p1's
holding source (through a 1 Ohm transresistance) gives the noise current that each device puts
into p1 at that bias point, 1 kHz to 1 GHz, four points a decade. At phase 0 also: the DC
currents of the ammeters, p1's capacitance (AC), and `.noise` of the itune, ineg and itune + ineg
currents. Each phase is a deck of its own (held_J, the same circuit read fresh), whose
operating point starts from the whole circuit's node voltages at that instant of the transient
(a `.nodeset` for each of its 452 nodes, written from the transient's record by `measure.noise
nodesets`; ngspice's plain Newton attempt from them, then its gmin and source stepping); a point
that fails so runs once more from zero, straight to gmin stepping, in a fresh circuit. When all
phases shared one run, each point's stepping depended on the points before it, and four of the
nineteen analyses failed at slow with the fourth DCO (the design-failure note on the fourth
DCO's held points). `.noise` runs with the Sparse solver (`.options sparse`: this ngspice refuses `.noise`
with its default KLU solver); the driver checks the log for it. Every device's contribution is
read and must be finite and not negative (a fully-on switch's thermal noise can come out
negative in .noise), and the devices must add up to the total: none was negative or undefined
in the runs below, although the dco's tail legs hold fully-on lv switches and dco_dac's steering
switches are fully-on hv devices.

The same transient measures the DCO's frequency sensitivity to its two tuning currents: +4 uA
into the dco's itune port at 6 ns, +4 uA into its ineg port at 11 ns, the frequency read over
the 2 ns before each step and before the end (itune settles within 3 ns at the slow corner,
ineg within 1 ns): K_t = df/dI(itune), K_n = df/dI(ineg). Each window's frequency is taken as
the difference from the same window of a reference run (noise_ref: the same deck with no
steps, the same start and time step), so that the ring's own settling after its enable drops
out: read from the stepped run alone, the drawn fourth DCO at slow still fell by 9.4 MHz from
the base window (4 to 6 ns) to the itune window (9 to 11 ns), which read as K_t = +1.35 in
place of +3.69 MHz/uA (the design-failure note on the fourth DCO's jitter at slow). The bench
prints that drift (noise_sens_drift_mhz).

## From device noise to phase noise

Notation: S are single-sided PSDs; L = S_phi / 2 in dBc/Hz; f0 = N fref = 2.0 GHz.

**Ring (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators", IEEE
Journal of Solid-State Circuits, 1998, with cyclostationary sources).** Device d puts a current
of PSD S_d(x, f) into p1 at phase x; its white part S_d,w(x) is its value at 100 MHz and its
flicker part S_d,fl(x, f) the excess below that. a_d = sqrt(S_d) is the device's
noise-modulating function and Gamma'(x) a_d(x) its effective ISF (Gamma_eff). Three groups, by
where a device's current goes with every ring node held:

| group | devices | nodes it enters (shifts s) | copies n |
|---|---|---|---|
| local | loads, pair transistors, followers, buffers, everything else of the dco | p1 only (0) | 8 (one set a node) |
| tail | stage 1's tail legs (main npn tail, its rppd, the hv cross-coupled tail, the lv switches) | p1 and n1 (0, 1/2) | 4 (one a stage) |
| shared | the dco's two mirror diodes and their always-on switches | all 8 nodes (m/8) | 1 |

Node n1 is p1 half a cycle later and node m of the ring is p1 delayed by m/8 of a cycle, so a
source that enters several nodes adds coherently over them:

    S_phi,w(f)  = sum_d n mean_x[(sum_s Gamma'(x+s) a_d,w(x+s))^2] / (2 pi f)^2
    S_phi,fl(f) = sum_d n (|s| mean_x[Gamma'(x) a_d,fl(x, f)])^2 / (2 pi f)^2

For one node and one white source this is Hajimiri and Lee's
L(df) = Gamma_rms^2 (i_n^2/df) / (2 q_max^2 (2 pi df)^2), with Gamma_rms of Gamma_eff; the
flicker term is their 1/f^3 term with Gamma_dc = mean Gamma_eff (its corner is where it equals
the white term). The bench also prints the textbook form for the whole ring node
(noise_ring_hl_l1m_dbc: 8 nodes, Gamma_eff,rms with the node's total white noise as the
modulating function and its largest value as i_n^2/df): it agrees with the grouped form within
0.4 dB.

**DAC (dco_dac, the bandgap block and the bench's code buffers).** Their devices are taken out
of the ring's sum and counted once, through the ammeters: S_t, S_n, S_s the PSDs of itune, ineg
and their sum from these devices,

    S_f,dac = K_t^2 S_t + K_n^2 S_n + K_t K_n (S_s - S_t - S_n)     [Hz^2/Hz],  S_phi = S_f / f^2

(the two currents move the frequency in opposite directions with unequal weights, so the DCO
gain per LSB alone does not give the Hz per ampere of each; its check is
kdco = (K_t - K_n) I_u, I_u = (itune + ineg) / 4492 units). A second check puts the same devices
through the ISF path (their contributions into p1, coherent over all eight nodes):
noise_dac_isf_check_db, the ratio of the two at 1 MHz: +1.98 dB at slow in today's run (below),
so the ISF's low-frequency (Gamma_dc) path and the measured sensitivities agree within 2 dB.

**Delta-sigma dither.** First-order, one fine LSB at fref, error uniform (1/12 LSB^2), shaped by
(1 - z^-1), the code held for each reference cycle:
S_f,dsm = 2 kdco^2 (1/12) Tref sinc^2(f Tref) 4 sin^2(pi f Tref), S_phi = S_f / f^2.

**TDC quantisation.** White in time at fref: S_x = 2 (step^2/12) / fref; at the output
(2 pi f0)^2 S_x.

**Reference (an assumption).** A 100 MHz crystal oscillator flat at -150 dBc/Hz over the band,
the floor that "The cost of low phase noise" (Crystek Corporation application article, section
"Achieving ultralow phase noise") gives for a commodity oscillator's ASIC; at the output
N^2 2 10^(-150/10). Close-in crystal noise below 10 kHz is outside the band. A reference
10 dB noisier would make rj_ref 0.34 ps at slow and rj 0.005 ps larger. Option `-ref-dbc`
changes the level.

## The loop

The logic as written ("jetrelock logic: loop filter, modulator, co-simulation and the behavioural
loop", section "Loop gains"): e[k] the phase error in TDC steps,
`code = I + (Kp + Ki) e`, `I += Ki e` (the table's Kp + Ki and Ki entries), Kp in fine LSB per
step and Ki in LSB per step per cycle. One LSB held for one reference cycle moves the feedback
edge by G = kdco Tref / (f0 step) steps. The code computed from e[k] acts D = n + d cycles later
and the DCO holds its frequency between updates:

    C(z) = Kp + Ki z / (z - 1)
    L(z) = G C(z) ((1 - d) z^-n + d z^-(n+1)) / (z - 1),      z = exp(j 2 pi f / fref)
    H = L / (1 + L)        reference and TDC noise (low pass)
    1 - H = 1 / (1 + L)    ring, DAC and modulator noise (high pass)

The same loop as `measure.loopsim.closed_loop` (its bandwidth is checked against it in the
tests). Stability is checked from the roots of (z-1)^2 z^(n+1) + G (Kp (z-1) + Ki z)((1-d) z + d).

    S_out = |H|^2 (N^2 S_phi,ref + (2 pi f0)^2 S_x,tdc) + |1 - H|^2 (S_phi,ring + S_phi,dac + S_phi,dsm)
    rj = sqrt(integral of S_out, 10 kHz .. 50 MHz) / (2 pi f0)

integrated on 200 points a decade (trapezoid); each source's rj alone is printed too (they are
independent: rj^2 is their sum of squares).

Gains ("no trim", the specification's jitter row): the logic's tracking gains as its reset
leaves them (rtl/jetrelock_ctrl.sv, KP_TRK 336 and KI_TRK 359): Kp = 336 / 1024 = 0.3281 LSB a
step, Ki = 359 / 65536 = 0.005478 LSB a step a cycle, untrimmed at every corner. G, the band and
code, and the loop delay come from the blocks that the model bench measures in the same run at
the same corner (benches/model.tcl): at slow with the third DCO design G = kdco Tref / (f0 step) = 0.9987 MHz x 10 ns
/ (2.0 GHz x 22.19 ps) = 0.2251 (kdco: band 4's local gain, codes 128 to 144), band 4 code 146,
delay D = 1 + (tco + the DAC's delay + its pole + 40 ps) / Tref = 1.112 cycles; the linear
loop's -3 dB bandwidth 1.64 MHz, peaking 1.25 dB.

## Results

### The fourth DCO in the CI script's run of 2b8ca5f, 2026-12-21

The tree's DCO is the fourth design (drawn; its extraction in every bench). The model bench in
the CI script's run on a clean clone of 2b8ca5f (the DCO extracted, the other blocks schematic,
the sensitivities read against the reference run; model **estimate**), ps rms from 10 kHz to
50 MHz at 2.0 GHz, untrimmed gains:

| source | tt | slow (the row) | fast |
|---|---|---|---|
| **all (rj_ps)** | 8.60 (8.5964) | **8.77** (8.7721) | 8.40 (8.3960) |
| ring | 6.64 | 7.27 | 5.99 |
| DAC path | 4.82 | 4.44 | 4.82 |
| modulator | 1.90 | 1.40 | 2.72 |
| TDC | 1.72 | 1.55 | 1.99 |
| reference | 0.15 | 0.12 | 0.19 |

The row is met at slow with 12 % to spare (8.77 against 10 ps); the ring's own noise is 69 % of
its power there (the third design's 76 %). The jitter fault in the same run's fault stage (the
TDC's slow-cell resistor 8.5 um for 6.5 um, at slow): 10.21 ps, caught.

### The sensitivities read against a run without steps, 2026-12-21

From this day the bench reads K_t and K_n against the reference run (above). Before, the drift
of the ring's frequency after its enable (the extraction's self-heating HBTs: the design-failure
note on the extracted ring's self-heating) fell between the base window and the itune window
and read as a lower K_t; the DCO gain check (K_t - K_n) I_u came out 8 % (third DCO) and 24 %
(fourth DCO) under the blocks stage's local gain, and the common part of the bandgap's noise,
which moves itune and ineg together, was weighted wrongly. The model bench at slow (`signoff sim
signoff/jetrelock.toml model --corner slow`, the DCO extracted, the other blocks schematic; model
**estimate**), ps rms from 10 kHz to 50 MHz at 2.0 GHz:

| source | third DCO, with the reference run | the same before (below) | fourth DCO drawn, with the reference run (by hand) | the same as the bench read it before |
|---|---|---|---|---|
| **all (rj_ps)** | **9.59** (9.5868) | 9.37 | 8.77 (8.7723) | 12.63 (12.6349) |
| ring | 8.37 | 8.40 | 7.27 | 7.27 |
| DAC path | 4.27 | 3.71 | 4.44 | 10.12 |
| modulator | 1.20 | 1.19 | 1.40 | 1.40 |
| TDC | 1.45 | 1.45 | 1.55 | 1.55 |
| reference | 0.11 | 0.11 | 0.12 | 0.12 |
| K_t / K_n, MHz per uA | +2.922 / -4.534 | +2.327 / -4.532 | +3.694 / -5.161 | +1.355 / -5.271 |
| kdco check / blocks' local gain, MHz/LSB | 1.001 / 1.006 | 0.921 / 0.999 | 1.189 / 1.163 | 0.889 / 1.163 |
| reference run's drift, base to itune window | -2.38 MHz | | -9.36 MHz | |

The third DCO: band 4 code 146, 12.4 minutes (the reference run 35 s of it); the row is met,
9.59 ps against 10, a margin of 4 %. Its DAC path rose (3.71 to 4.27 ps): its common term,
K_t I_t + K_n I_n = +0.150 GHz per unit of a common relative change (itune 386.8 uA, ineg
216.2 uA), now carries the bandgap's noise at 16 % of the DAC path's frequency noise at 1 MHz.
The fourth DCO (drawn, rebuilt from its layout script; band 3 code 88): the bench's own run
without the reference gave 12.63 ps; the reference deck (that run's noise deck with sens_di 0)
by hand and measure.noise on both gave 8.77 ps (the design-failure note on the fourth DCO's
jitter at slow, section "The common-mode term measured directly").


### The fourth DCO (the ring at twice its current and charge) before the reference run, 2026-12-21

The fourth DCO, now the tree's, was first drawn and run on a branch of its own and not kept for
the figure below, which the reference run has since shown to be the bench's reading of the ring's
drift (above) (the design-failure notes on the
phases' spacing, fourth attempt drawn, and on the fourth DCO's jitter at slow). The model bench
at slow (`signoff sim signoff/jetrelock.toml model --corner slow`, that tree with the held
points as decks of their own; the DCO extracted from its drawn layout, every
other block schematic; model **estimate**; 2026-12-21, 419 s), band 3 code 82, the DCO at
1.9889 GHz there, ps rms from 10 kHz to 50 MHz at 2.0 GHz:

| source | rj, ps |
|---|---|
| **all (rj_ps)** | **13.25** (13.2493) |
| DAC path (dco_dac, bandgap, code buffers) | 10.77 (10.7707) |
| ring (dco devices) | 7.47 (7.46753) |
| TDC quantisation | 1.48 (1.47828) |
| modulator dither | 1.25 (1.25423) |
| reference (assumed -150 dBc/Hz) | 0.12 (0.116153) |

**The jitter row is missed at slow with this DCO: 13.25 ps against the specification's 10.**
The DAC path is now the largest part (10.77 ps, against 3.71 with the third DCO), and of its
frequency noise at 1 MHz 79.5 % comes from the bandgap block's devices (dco_dac's reference
mirror 8.4 %, its cascode and buffer devices most of the rest). From the same run's files
(measure.noise budget again with the bench's inputs rounded: rj 13.251): the free-running DCO at
1 MHz -80.18 dBc/Hz, of it the ring -85.17 (white -85.25) and the DAC -81.84; K_t +1.369 and
K_n -5.308 MHz per uA (the third DCO: +2.327 and -4.532), kdco from them 0.896 MHz/LSB (the
blocks stage's 1.048); the ISF's linearity check -7.3 % over 6 check kicks (the limit 10 %);
Gamma_rms 0.401, q_max 22.9 fC (p1's 59.7 fF at 0.384 V peak-to-peak); the linear loop 1.72 MHz
and 1.21 dB with the untrimmed gains. The bench's other rows at slow: see the design-failure
note on the fourth DCO's jitter.

Against the run that stopped on the held points (the same tree's DCO, one run for all points):
every one of the twelve held points and three DAC analyses that had converged there gives the
same spectra, each device above a thousandth of the total within 1e-5 dB and the totals within
1e-6 dB; the four points that had failed (phases 1, 4, 11, 12) converged.

The same bench at tt (2026-12-21, 377 s; band and code as the blocks stage picks them there):
rj 8.80 ps (8.7983): ring 6.52 (6.5231), DAC path 5.29 (5.2862), modulator 1.96 (1.9603), TDC
1.75 (1.7462), reference 0.15 (0.15092). The run of the same DCO and circuits at tt with all
held points in one run (which converged there, 2026-12-21) gave every one of these figures to
the digits printed, and its spectra agree with this run's within 1e-4 dB for each device above
a thousandth of the total (1e-6 dB for the totals). At tt the plain Newton attempt from the
transient's node voltages converged at fifteen of the sixteen held points (phase 6 went on to
gmin stepping); at slow at none (all sixteen converged in the gmin stepping after it).

At fast (2026-12-21, 423 s, band 1 code 146): rj 8.54 ps (8.54426): ring 6.05 (6.0463), DAC
path 5.06 (5.0601), modulator 2.64 (2.6443), TDC 1.95 (1.9532), reference 0.19 (0.18693); the
plain attempt converged at fourteen of the sixteen held points (phases 6 and 14 went on to gmin
stepping). No held point at any of the three corners needed the second strategy (from zero);
that strategy's deck, run by hand for phases 1 and 4 at slow (held_J's deck without its
nodesets, straight to gmin stepping), converged too and gave the same spectra within 1.3e-6 dB.

### The third DCO (the tree's until 2026-12-21)

The model bench at slow, the row's corner (`signoff sim signoff/jetrelock.toml model --corner
slow`, the DCO extracted, the other blocks schematic; model **estimate**), ps rms from 10 kHz to
50 MHz at 2.0 GHz:

| source | the CI script's run of e980194, 2026-12-21 | this tree, 2026-12-21 |
|---|---|---|
| **rj_ps** | 9.37 | **9.37** (9.373) |
| ring (dco devices) | 8.40 | 8.40 (8.399) |
| DAC (dco_dac, bandgap, code buffers) | 3.71 | 3.71 (3.713) |
| TDC quantisation | 1.45 | 1.45 (1.445) |
| modulator dither | 1.19 | 1.19 (1.193) |
| reference (assumed -150 dBc/Hz) | 0.11 | 0.11 (0.114) |

This tree's run (the bandgap with its collector diodes and a level shifter on npn13G2v, since
withdrawn, neither in the noise path; 713 s, the bench's two ngspice runs held to one core)
reproduces the CI run's budget to the digit. Its other figures: the linear loop 1.64 MHz and
1.25 dB; the free-running DCO at 1 MHz -83.56 dBc/Hz (ring -84.34, its white part -84.37; DAC
-91.43); K_t +2.327 and K_n -4.532 MHz per uA, kdco from them 0.921 MHz/LSB (the step deck's
0.999); the ISF's linearity check -0.06 % over 8 check kicks. The row is met by this estimate at
slow, 9.37 ps against 10, a margin of 6 % that lies inside the estimate's own uncertainty (about
1 to 2 dB of phase noise, 12 to 25 % of rj). The ring's own noise is four fifths of its power
(8.40 ps). tt and fast were not run today
(the CI run: 9.31 and 9.98 ps). The model bench at fast on 15de71e (this DCO) with the held
points as decks of their own (2026-12-21, 391 s): rj 9.98 ps (9.9793; ring 8.10, DAC 4.81,
modulator 2.65, TDC 1.95, reference 0.19), as in the CI run; phases 6 and 14 needed gmin
stepping, none the second strategy.

The jitter fault (tests/faults/tdc_slow_resistor.patch applied to a copy of this tree, the same
bench at slow, 2026-12-21, 712 s): TDC step 31.27 ps, rj 10.95 ps (ring 9.82, DAC 4.36, TDC
1.75, modulator 1.18, reference 0.10), over the row's 10 ps, as in the CI run.

An RC filter on the DAC's gate line was built and withdrawn (docs/failures/dac-gate-line-filter.md):
at the same loop gain it took 0.02 ps off the DAC's 3.71 (rj 9.31 ps, the filter run's noise
files through this run's gain and delay), since the line's noise is common to itune and ineg
and their frequency sensitivities have opposite signs; its own run printed 8.94 ps only
because its step deck measured a 11 % higher local gain, a memory of the filtered line, not a
property of the loop.

The method's numerical checks (the former ring's schematic, hand runs of 2026-12-19: the ISF at
2.5 ps steps, and 16 against 32 noise phases, within 0.6 % of rj; device noise into p1 white
within 9 % from 100 MHz to 1 GHz at every phase) were not repeated on the drawn ring.

## Assumptions and what is not included

- The ring's noise: Hajimiri and Lee's linear time-variant model with the bias frozen at 16
  phases (all ring nodes held; nodes inside the stages, followers and buffers at their DC values
  for those ring voltages). Sources in different nodes are independent except the tail legs
  (both nodes of their stage) and the mirror diodes (all nodes). The flicker part assumes each
  device's transfer into p1 keeps its sign over the cycle. A device's noise that reaches p1 and
  also other nodes otherwise (a transistor's base and collector noise) is counted at each node
  on its own.
- The ISF is of node p1 alone and the other nodes' by symmetry (a device's noise into n1 is its
  mirror device's into p1 half a cycle later).
- The DAC path: the frequency sensitivities are measured with 4 uA steps (linear; their check
  against kdco is within 0.3% at tt and 4% at slow); the DAC's noise is taken at phase 0's bias.
- The TDC's quantisation is taken as white at fref (as if the noise and the modulator's dither
  decorrelate it from cycle to cycle; not checked). The bang-bang detector acts only beyond the
  TDC's range and is left out, as are the TDC's and the dividers' own device noise, the feedback
  and reference paths' jitter, the output buffers' own jitter, and supply and substrate noise.
- DCO noise above fref/2 that the sampling aliases into the loop is left out: the ring's
  free-running phase noise above 50 MHz is about 1e-4 rad^2, against 1.5e-2 rad^2 in the band
  at slow.
- The reference's phase noise is an assumption (above), not a simulated figure.
- The DCO is the drawn block's extraction (capacitance only) wherever the configuration draws
  it; the other blocks are schematics.

## Not done

- With the fourth DCO (not kept) the jitter row is missed at slow (13.25 ps); nothing in this
  budget was changed to move it (the design-failure note on the fourth DCO's jitter at slow).
- The third DCO's budget (below) was run at slow only that day; the fourth DCO's at slow, tt and
  fast (above).
- The model bench runs benches/noise.tcl in sign-off (the jitter row); the figures here are of
  runs of that bench by `signoff sim`, not of a sign-off run.
