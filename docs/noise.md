# jetrelock: random-jitter budget (model estimate)

The specification's jitter row: integrated random jitter of at most 10 ps rms from 10 kHz to
50 MHz, at 2.0 GHz, at the slow corner, with no trim, as a model estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so the figure
here is an **estimate** from simulated sensitivities and device noise; the jitter of a noiseless
transient is never used as random jitter. Every simulation behind it is of the schematic blocks
(dco, dco_dac, bgr as hand-written SPICE with junction areas and estimated wire loads); the loop
around them is the linear model of the logic. The figure is tagged "model estimate".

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
currents. `.noise` runs with the Sparse solver (`.options sparse`: this ngspice refuses `.noise`
with its default KLU solver); the driver checks the log for it. Every device's contribution is
read and must be finite and not negative (a fully-on switch's thermal noise can come out
negative in .noise), and the devices must add up to the total: none was negative or undefined
in the runs below, although the dco's tail legs hold fully-on lv switches and dco_dac's steering
switches are fully-on hv devices.

The same transient measures the DCO's frequency sensitivity to its two tuning currents: +4 uA
into the dco's itune port at 6 ns, +4 uA into its ineg port at 11 ns, the frequency read over
the 2 ns before each step and before the end (itune settles within 3 ns at the slow corner,
ineg within 1 ns): K_t = df/dI(itune), K_n = df/dI(ineg).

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
kdco = (K_t - K_n) I_u, I_u = (itune + ineg) / 3584 units). A second check puts the same devices
through the ISF path (their contributions into p1, coherent over all eight nodes):
noise_dac_isf_check_db, the ratio of the two at 1 MHz, is -1.3 dB at slow and +0.8 dB at tt,
so the ISF's low-frequency (Gamma_dc) path and the measured sensitivities agree.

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

Gains ("no trim"): the tracking gear's design values at tt, alpha = 0.12 and beta = 0.0020 over
G_tt = 1.196 MHz x 10 ns / (2.0 GHz x 20.11 ps) = 0.29736: Kp = 0.40355 LSB/step,
Ki = 0.0067257 LSB/step/cycle, used unchanged at slow, where G = 0.694 MHz x 10 ns /
(2.0 GHz x 22.04 ps) = 0.15744 (alpha 0.064, beta 0.0011). Loop delay D = 1.029 cycles (the
model's). kdco and step: the closed-loop bench's last CI figures (tt 20.11 ps, 1.196 MHz/LSB;
slow 22.04 ps, 0.694 MHz/LSB).

## Results

With the ring redesigned and drawn (the model bench's noise stage on the corner's netlists, the
DCO extracted; the CI script's run on a clean clone of 37e3d50, 2026-12-19, at tt and slow; at
fast a hand run of benches/noise.tcl on that run's fast netlists after the fixes to the held
points and the kicks' start, docs/failures/noise-held-point-fast.md,
docs/failures/dco-extracted-self-heating.md), in ps rms (model estimate):

| figure | slow (the row's corner) | tt | fast |
|---|---|---|---|
| **rj_ps** | **8.82** | 8.52 | 9.28 |
| ring | 7.90 | 7.00 | 7.30 |
| DAC (dco_dac, bandgap, code buffers) | 3.37 | 4.06 | 4.44 |
| modulator dither | 1.21 | 1.88 | 2.82 |
| TDC quantisation | 1.59 | 1.89 | 2.28 |
| reference (assumed -150 dBc/Hz) | 0.15 | 0.16 | 0.22 |
| ISF linearity check (twice the charge), usable check kicks | -3.9 %, 5 | +0.4 %, 3 | -3.9 %, 4 |

With the logic's own reset gains (rtl/jetrelock_ctrl.sv, KP_TRK 246 and KI_TRK 262: Kp 0.24 LSB a
step, Ki 0.0040, where the table above had the gain formula's 0.40 and 0.0067), the model
bench's runs of 2026-12-20 (model estimate, the DCO extracted; build/sim/new2_slow, new_tt,
new_fast) gave, slow / tt / fast: **rj_ps 10.69** / 10.47 / 11.00; ring 9.65 / 8.86 / 9.08,
DAC 4.28 / 5.06 / 5.41, modulator 1.18 / 1.82 / 2.58, TDC 1.25 / 1.44 / 1.62, reference 0.10 /
0.13 / 0.16 ps: the narrower untrimmed loop leaves more of the ring's noise, and the jitter row
fails at slow (docs/failures/model-rtl-reset-gains.md).

The tt and slow columns come from kicks started at 6 ns; after the kicks' start moved to 12 ns,
hand runs of benches/noise.tcl on the same netlists, band and code (gains given by hand, Kp 0.40
LSB a step and Ki 0.0067, not the model bench's) gave 8.53 ps at slow (linearity +0.03 % over 8
check kicks) and 8.60 ps at tt (+1.7 % over 4).
The ring's twice the current at half the load lowers its own noise (8.58 ps at slow before),
while the larger DCO gain carries more of the DAC's and the modulator's. The table and the
figures below are of the former ring (schematic with estimated wires), kept for the method's
checks.

Runs (this machine, ngspice-45, one thread a process, the two decks side by side, with other
simulations loading the machine: load average about 8 to 9 on 8 cores; an earlier run of the
same slow decks gave the same figures in 144 s and 163 s of ngspice):

    SIGNOFF_HEADER=build/scratch/slow/header.spice SIGNOFF_NETLIST=build/scratch/slow/netlist.spice \
    SIGNOFF_CORNER=slow SIGNOFF_VDD=1.14 SIGNOFF_VCC=2.375 \
    tclsh benches/noise.tcl -dir build/noise/final_slow -band 5 -code 153 -kdco 0.694e6 \
        -step 22.04e-12 -kp 0.40355 -ki 0.0067257 -delay 1.029 -png build/noise/final_slow/pn_slow.png
    (tt: the tt header and netlist, SIGNOFF_VDD=1.2, SIGNOFF_VCC=2.5, -band 2 -code 137
     -kdco 1.196e6 -step 20.11e-12, the same gains and delay)

| figure | slow (the row's corner) | tt |
|---|---|---|
| band, fine code; DCO frequency in the ISF run | 5, 153; 2.0023 GHz | 2, 137; 2.0002 GHz |
| **rj_ps** (10 kHz to 50 MHz, model estimate) | **9.59** | 8.42 |
| rj_ring_ps (ring devices) | 8.58 | 7.42 |
| rj_dac_ps (dco_dac, bandgap, code buffers) | 3.97 | 3.32 |
| rj_dsm_ps (modulator dither) | 0.83 | 1.46 |
| rj_tdc_ps (TDC quantisation) | 1.34 | 1.67 |
| rj_ref_ps (reference, assumed -150 dBc/Hz) | 0.11 | 0.14 |
| loop -3 dB bandwidth, peaking (linear loop, untrimmed) | 1.41 MHz, 1.39 dB | 2.73 MHz, 0.87 dB |
| free-running DCO L(1 MHz): ring + DAC + dither | -83.9 dBc/Hz | -82.6 dBc/Hz |
| ring alone; its white part; the textbook form | -84.8; -85.2; -85.0 dBc/Hz | -83.4; -84.2; -83.8 dBc/Hz |
| ring groups at 1 MHz: local, tail, shared | -86.5, -91.3, -94.8 dBc/Hz | -85.9, -88.7, -91.8 dBc/Hz |
| ring 1/f^3 corner | 105 kHz | 204 kHz |
| DAC alone at 1 MHz | -91.3 dBc/Hz | -90.4 dBc/Hz |
| Gamma_rms, Gamma_dc (normalised to q_max) | 0.368, +0.001 | 0.445, -0.009 |
| Gamma_eff,rms (ring node's white noise as modulation) | 0.279 | 0.327 |
| q_max = C_node V_pp | 9.0 fC = 23.7 fF x 0.380 V | 9.5 fC = 22.1 fF x 0.428 V |
| ISF fit residual; linearity (check kicks used) | 0.004 ps; +2.9% (6) | 0.001 ps; +0.5% (2) |
| K_t, K_n (MHz per uA) | +1.071, -2.775 | +2.420, -3.671 |
| kdco from K_t, K_n and I_u (bench figure) | 0.667 (0.694) MHz/LSB | 1.193 (1.196) MHz/LSB |
| ngspice: isf, noise (side by side); wall | 158 s, 174 s; 183 s | 147 s, 104 s; 156 s |

At the slow corner the estimate, 9.59 ps, is under the specification's 10 ps by 4%. That margin
is smaller than the estimate's own uncertainty (the assumptions below, about 1 to 2 dB of phase
noise, 12 to 25% of rj): the row is met by this estimate, not with room. The ring's own noise is
most of it; the untrimmed loop at slow has 1.41 MHz of bandwidth (half of tt's), so more of the
ring's noise stays. At 1 MHz the ring's noise is 42% p1's rppd load, 20% the stage's pair
transistors, 12% the hv cross-coupled tail and 9% the shared hv mirror diode (flicker: these two
are 57% at 100 kHz), 8% the main tail's rppd. The DAC path's noise at 1 MHz is 75% the bandgap
block's devices (its output mirrors and resistors, passed to dco_dac's gate line unfiltered) and
25% dco_dac's own (reference diode, fixed and band sources).

The ISF (slow, normalised, every second main kick; x from the rising p1 - n1 crossing):

    x     0.007 0.062 0.120 0.174 0.230 0.283 0.337 0.368 0.405 0.441
    Gamma +0.47 +0.15 +0.03 -0.05 -0.17 -0.23 -0.43 -0.52 -0.59 -0.71
    x     0.495 0.544 0.598 0.654 0.708 0.765 0.819 0.862 0.892 0.945
    Gamma -0.60 -0.10 +0.03 +0.14 +0.14 +0.22 +0.27 +0.36 +0.48 +0.65

It is largest just before p1's own transitions (p1 falls through its mid-level near x = 0.5 and
rises near x = 0) and drops to almost nothing within 0.05 of a cycle after them, when the
cross-coupled pair has latched the new state.

Numerical checks (slow, hand runs of the same decks, build/noise/check_slow): the ISF at
2.5 ps steps (200 a cycle) gives rj 9.593 ps, 16 against 32 noise phases 9.634 ps, both 9.646 ps:
within 0.6% of 9.59. Device noise into p1 is white within 9% from 100 MHz to 1 GHz at every
phase (the white part taken at 100 MHz).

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
- Schematic blocks only: the drawn, extracted DCO (the specification says it runs at 0.45 to
  0.8 of the schematic's speed) is not in this estimate.

## Not done

- The fast corner was not run (the row is at slow; tt was run as a second point).
- The model bench that runs benches/noise.tcl for signoff is not built yet, so the jitter row
  is not judged by signoff yet; the figures above are from the driver run by hand with the
  scratch corner headers.
- The kdco and TDC step are typed in from the closed-loop bench's last CI run, not measured in
  the same run as the noise.
