# dco: the eight phases' spacing misses under mismatch

**Seen.** The phases bench (benches/phases.sp, measure/phases.py; 2.0 GHz, no trim, each phase
loaded by a kit clock buffer) on the drawn block's extraction, the CI script's run on a clean
clone of 37e3d50 (2026-12-19): over the row's 10 mismatch samples at tt the largest error of
adjacent spacing was 3.39 to 10.59 ps (sigma 2.4 ps), 7 samples over the specification's 5 ps.

| attempt | what | without mismatch | 10 mismatch samples at tt |
|---|---|---|---|
| 0 | first drawing | 6.03 ps | not run |
| 1 | the drawing: each buffer's gate node between vss walls, all eight gate nodes alike (7.72 to 7.75 fF, from 6.7 to 9.2 fF with up to 3 fF between neighbouring buffers' plates) | 0.39 ps | 3.39 to 10.59 ps (sigma 2.4) |
| 2 | study on the schematic (no wires): the buffers' first inverter four times the area (4/8 um at L = 0.26 um, from 2/4 um at 0.13 um) | | 2.06 to 7.45 ps (sigma 1.63), 7 over; the same schematic as drawn: 4.69 to 10.14 ps (sigma 2.02), 9 over |
| 3 | the error split along each phase's path, then four kinds of change on the schematic (below, "Third attempt") | | best: 2.62 to 7.23 ps on the schematic, 7 over (sigma 1.41; first inverter 8/16 um and second 6/12 um at 0.13 um); no candidate within 5 ps in all ten samples |

Runs: attempt 1, `signoff sim signoff/jetrelock.toml phases --corner tt` (extraction) and the CI
run; attempt 2, `signoff sim signoff/jetrelock.toml phases --corner tt --schematic` in two copies
of the project, 2026-12-19.

**Cause.** Without mismatch the ring's crossings lie within 0.8 ps of T/8 and the followers
within about 1 ps; the error comes through the buffers: each takes about 147 ps from its
follower to its clk, a self-biased first inverter driven by a 0.3 V swing, so a small shift of
its threshold against its own bias point moves the edge by several ps. Four times the first
inverter's area cut sigma by a fifth only: the second inverter, the followers and the ring's
own pairs add the rest.

**Fix (not made after two attempts).** A buffer whose first stage sees a larger swing (or a differential first
stage that takes both ring nodes of its phase, so that its threshold cancels), and larger
devices throughout; the row stays pending with its best figure, 10.59 ps in the worst sample on
the extraction.

## Third attempt: the split, and four changes tried on the schematic (2026-12-20)

**How the split is measured.** A copy of the phases bench (the row's own deck, whose last run
also writes the ring nodes p1 .. n4, the buffers' followers e1 .. e8, each buffer's gate g and
first-inverter output x, clk0 .. clk7, and both supplies' mean power) was run as a row of ten
samples with the row's seeds (`signoff sim` of a configuration that includes
signoff/jetrelock.toml and adds that bench and a row of samples = 10; `--corner tt --samples 10
--seed 0`, seed 0 being the sign-off's own draw, samples 1 .. 10). `python3 -m measure.phases
split` places every phase at each level (the circular mean of its edges less k T/8; x's falling
edges, the others' rising) and prints, pooled over the ten samples, the per-phase position sigma
(divisor 7 a sample) and the rms of the spacing errors, for each level and for what each part of
the path adds. The deck's clk figures are the row's own: the extracted copy gave 3.39 to 10.59 ps
and the schematic copy 4.69 to 10.14 ps, the figures of the CI run and of attempt 2.

Per-phase position sigma / spacing-error rms / a sample's largest spacing error (least to
largest over the ten), ps, tt:

| level (and what the part adds) | schematic (circuits/dco.spice as drawn) | extracted (the drawn block) |
|---|---|---|
| ring node, single-ended mid-level crossing | 3.42 / 3.75 / 3.88 to 8.39 | 2.22 / 2.92 / 2.64 to 7.94 |
| ring pair, differential crossing | 3.30 / 3.54 / 2.76 to 8.38 | 1.70 / 2.11 / 2.06 to 5.02 |
| follower output (the follower adds 0.08 / 0.11 and 0.10 / 0.14) | 3.42 / 3.75 | 2.22 / 2.95 |
| first-inverter output x (follower to x adds 1.64 / 1.60 and 1.16 / 1.22) | 2.61 / 3.21 / 2.14 to 7.34 | 1.70 / 2.48 / 2.22 to 6.54 |
| clk (the second inverter adds 2.20 / 2.80 and 2.33 / 3.39) | 2.91 / 3.94 / 4.69 to 10.14 | 2.72 / 4.03 / 3.39 to 10.59 |

Mean delay after the ring node: follower 2.6 / 4.6 ps, x 71.6 / 88.2 ps, clk 127.8 / 151.0 ps
(schematic / extracted). The gate node's own crossing is not a clean marker (the first
inverter's Miller charge from x bends it), so the coupling capacitor and the first inverter are
given together, from the follower to x. Runs: build/sim/split_sch and build/sim/split_ext of this
worktree, 1.0 to 1.5 minutes a sample on the schematic and 1.5 to 2 extracted, two runs at once
on a loaded machine.

On the schematic the ring's spacing errors are as large as clk's (3.75 against 3.94 ps rms):
the ring hands the error to the buffers. On the extraction the ring hands over 2.92 ps (2.11 at
its differential crossings) and the buffers bring it to 4.03, the second inverter most. Each
part's errors are partly cancelled by the next (the sum of the parts' variances exceeds clk's).
By device type (the schematic, the share s of each sample's own search held, mismatch left in
one model family alone, so that family's draws differ from the split run's and the comparison
is of the ten samples' statistics; build/cand/runs/base_hbt and base_res): the HBTs alone give 3.69 to 9.55 ps at clk (position sigma 2.46, ring 2.96), the
resistors alone 0.81 to 2.61 ps (0.67, ring 1.40); the MOSFETs (the buffers) make up the rest
(about 1.4 to 1.6 ps of position sigma, from the difference of variances). The extracted ring carries
about 12 fF of wiring on every node, so its own devices' mismatch moves it less: its differential
crossings scatter half as much as the schematic's (1.70 against 3.30 ps), and on the schematic
the ring runs at 2.0 GHz at s = 0.447, near the foot of the DAC's range (0.43), the extracted
ring at s = 0.56.

With one group of devices made ideal (the kit's own switch, mm_ok=0 on those instances) and the
deck's search (the schematic; build/cand/runs/pairnom_s, tailnom, folnom; the other devices'
draws then differ from the split run's, so these compare statistics, each sigma within about
9 %): the ring pairs' HBTs ideal, the ring's differential crossings fall from 3.30 to 2.05 ps
and its single-ended ones from 3.42 to 1.93, but clk only from 2.91 to 2.76 (4.75 to 10.63 ps
over the samples); the tail HBTs and their degeneration ideal, clk 3.25 (4.63 to 9.65); the
followers' HBTs ideal, clk 2.61 (3.27 to 9.97). Each ring HBT as two separate devices (the
deck's search; three samples, stopped): the pairs' differential crossings 1.73 ps against 2.60
in the same three samples of the split run, clk 2.60 against 3.56 (4.67, 4.62 and 8.80 ps
against 10.14, 9.31 and 6.63). So the ring's pairs set the ring's own scatter, but no one group
of HBTs, made ideal, brings clk under 2.6 ps: clk's scatter comes from several parts of like
size (the ring's pairs, the buffers' own MOSFETs, the followers), each near or over the 1.1 ps
that the whole may have.

A phase-position sigma of about 1.1 ps (spacing rms 1.56 ps) is what keeps 80 spacings within
5 ps with about 90 % confidence (a two-sided tail of 0.1/80 each, 3.2 sigma). The extracted ring's
differential crossings alone are at 1.70 ps, the schematic's at 3.30: even a buffer that added
nothing and followed each pair's differential crossing would leave the extracted block at about
2 to 5 ps (the ring pair's largest error over the ten samples, 2.06 to 5.02 ps), and the
schematic at 2.8 to 8.4 ps.

**Candidates** (the schematic unless marked; each sample's own share s from the split run held,
so that the ring's draws are those of the split run and the comparison is sample by sample, except
where a change moves the draws' order (marked); ten samples at tt unless marked; driver and
decks in build/ of this worktree, runs in build/cand/runs/NAME; 20 to 40 s a sample; powers are
the deck's mean over 8 to 18 ns, vdd / vcc, with the two ideal tuning currents' 1.66 mW in vcc):

| change | instances (devices, each m counted) | worst spacing error, ten samples | clk position sigma / spacing rms | power vdd / vcc, mW | notes |
|---|---|---|---|---|---|
| none (the split run) | 144 (146) | 4.69 to 10.14 | 2.91 / 3.94 | 2.14 / 9.10 to 9.21 | f 2.001 to 2.006 GHz |
| (b) first inverter 8/16 um (4 and 8 fingers of 2 um), second 6/12 um (2 and 4 fingers of 3 um), all at 0.13 um (b4s2) | 144 (146) | 2.64 to 7.30; the row's own bench with its search (`signoff sim signoff/jetrelock.toml phases --corner tt --samples 10 --seed 0 --schematic`, build/sim/phases_b4s2_sch, 13.3 minutes against 15 for the split run): 2.62 to 7.23, 7 over (sigma over the samples 1.41, against 2.02) | 2.60 / 3.45 | 3.64 to 3.66 / unchanged | f 1.985 to 1.992 GHz at the same s: the larger buffers load the followers; second inverter adds 1.32 / 1.53 |
| (b) as above on the extraction, its buffer MOSFETs widened in place (xb4s2; an estimate of the drawing to come, the drawn wiring kept) | 144 (146) | 3.04 to 7.94 | 2.11 / 3.14 | 3.95 to 4.02 / unchanged | extracted as drawn: 3.39 to 10.59, 2.17 to 2.19 mW of vdd |
| (d) rppd 2.5 kOhm (w=0.5u l=4.8u) between neighbouring first-stage outputs x, ring of eight; the seven start-up dummies out (avx2k5) | 145 (147) | 4.23 to 8.98 | 2.91 / 3.66 | 2.19 / unchanged | no gain: x's position sigma 3.01 ps (2.61 without), x swings less and the second inverter adds more (2.77) |
| (b) and (d) together (b4s2avx) | 145 (147) | 2.37 to 7.86 | 2.51 / 3.23 | 3.71 to 3.73 / unchanged | the wide first inverter drives x hard, so 2.5 kOhm hardly averages |
| (a) cross-coupled inverters 1/2 um between clk k and clk k+4; the six dummy followers out (xcc1; four samples, stopped) | 148 (150) | 4.87, 8.15, 9.61, 9.82 | | 2.80 / 7.57 to 7.64 | without the dummies the ring runs at 2.19 GHz at the same s and stage 4 carries the divider's followers alone |
| (a) and (b): inverters 2/4 um between clk k and clk k+4 on xb4s2, dummies kept (xb4s2xcc2, extraction, estimate) | 160 (162): over the limit | 3.80 to 6.94 (3 over) | 1.91 / 2.80 | 4.87 to 4.88 / unchanged | the coupling takes the odd part of the buffers' errors (k against k+4) |
| (a) and (b) within the limit: the six dummy followers without their pull-downs (each dummy's emitter on its node's buffer follower), start-up dummies out, inverters 2/4 um at clk (b4s2xcck; the buffers' draws move) | 147 (149) | 4.03 to 7.83 | 2.69 / 3.61 | 4.50 to 4.57 / 7.55 to 7.66 | without mismatch 0.88 ps (0.14 for the drawn schematic): each shared pair of followers splits its current by its own mismatch, which loads its ring node by as much |
| (a) and (b): a cross-coupled pull-up pMOS pair (4 um) between clk k and clk k+4 on b4s2, start-up dummies out (b4s2pcc2) | 145 (147) | 3.22 to 7.71 | 2.71 / 3.60 | 4.05 to 4.08 / unchanged | worse than b4s2 alone; without mismatch 0.28 ps (the start-up device alone on p1); on the extraction estimate (two samples, stopped) 6.76 and 5.36 against xb4s2's 6.29 and 5.28 |
| (c) the tails' and mirror diodes' degeneration doubled and four times the area (rppd w=2u l=16u, diodes w=4u l=16u), with the deck's search (c2w; four samples, stopped) | 144 (146) | 10.27, 7.54, 6.77, 7.40 (the drawn schematic: 10.14, 9.31, 6.63, 6.79) | | 2.15 / 9.14 to 9.18 | no gain: the tails' current mismatch is not what moves the ring; it would also raise the mirror diodes by about 0.2 V, into the DAC's steering headroom (the note on dco_dac's compliance) |

Tuning at tt on the schematic (`signoff sim signoff/jetrelock.toml tuning --corner tt
--schematic`; build/sim/tuning_before_sch and tuning_b4s2_sch, 4.0 and 3.5 minutes): the drawn
schematic 1.7035 / 5.3743 GHz, least overlap 21.82 %, kdco 3.09 MHz/LSB, pushing -24.7 MHz/V;
with b4s2 1.7058 / 5.1513 GHz, 21.07 %, 2.81 MHz/LSB, +19.1 MHz/V: the top falls by 4.1 % and
the bottom does not move (on the schematic, with no wiring, range_low misses 1.6 GHz in both; the
extraction is what that row judges). Without mismatch b4s2 gives 0.14 ps, as the drawn schematic
(one run at sample 1's s).

**Cause (third attempt).** Several parts, each of about the size the whole may have. The ring's
pairs' differential crossings alone scatter by 1.7 ps a phase on the drawn block (3.3 on the
schematic), over the 1.1 ps that the row needs in all (the kit's HBT mismatch draws each device's
area with 10 % sigma whatever its size, so neither Nx nor a longer emitter helps; separate
devices average, as the two-device ring shows, or more matched capacitance on each node). The
buffers add about 1.2 to 1.6 ps a phase of their own (the first stage from the follower to x
1.16 to 1.64; the second inverter 2.2 to 2.3, of which about 2 from its own MOSFETs, by the
HBT-only run); the HBTs of the tails and followers each add a part that the runs above can't
resolve from the ten samples' scatter. Wider inverters at minimum length take a third of the clk
error away (b4s2), cross-coupling each complementary pair at clk a little more, on the
extraction. Averaging neighbours at x does little: on the drawn block the ring pairs' errors are
mostly each stage's delay, which moves phases k and k+4 alike (an even pattern over the eight
phases: its modes 2 and 4 hold 3.3 of the 4.4 ps^2 of the differential crossings' spacing
variance, by a discrete Fourier transform of each sample's positions), and a symmetric ring of
resistors between phases 45 degrees apart cannot take out the half of mode 2 that turns against
the phase sequence; the wide first inverter also drives x too hard for 2.5 kOhm.

**Fix (not made).** No candidate meets 5 ps in all ten samples on the schematic, so none is in
the live schematic: the best one, b4s2, stands in circuits/dco.spice as a commented-out
alternative buffer (the drawn buffer stays live; LVS of signoff/dco.toml passes with the file as
committed, `signoff run signoff/dco.toml --only lvs`, 2026-12-20). What would meet the row must
lower the ring's own scatter as well as the buffers': each ring HBT as two separate devices (16
more) or more matched capacitance on every ring node with the current to keep the range,
together with the wider buffers and the complementary pairs' cross-coupling at clk (16 more);
the 150-device limit holds 4 more today, so the dummy followers (12) would have to give way
without unbalancing the ring, which the shared-follower form above did not manage (0.88 ps
without mismatch). The row stays pending.

Runs of this attempt: `signoff sim` of the split configuration (build/split/split.toml and the
deck build/split/phases_split.sp of this worktree) for the split; a Tcl driver
(build/split/cand.tcl) that reruns each sample's deck, models and seed as the split run wrote
them with the candidate's subcircuits in place (the share held, or the deck's own search), so
that a candidate that adds no device before the ring keeps each sample's draws; `signoff sim
signoff/jetrelock.toml phases` and `tuning` with the candidate in circuits/dco.spice for its
row and tuning figures. All at tt, 2026-12-20, 14:05 to 15:27 UTC, at most two ngspice runs at
once on one thread each. Not run: any candidate at slow or fast; (a) at the first stage's
output x (the clk form was tried instead, where the complementary edges coincide), and (a) at
both levels at once (32 devices, over the limit); the tuning bench for any candidate but b4s2.

## Fourth attempt: the ring at twice its charge, larger buffers, split devices; a study on the extraction (2026-12-21)

**What this is.** A study on the drawn block's extraction, not a drawn design:
circuits/dco.spice and the layout are unchanged, and no candidate below is drawn, extracted from
a drawing, DRC'd or LVS'd. Each candidate is a change made in place on a copy of the extraction
that `signoff sim signoff/jetrelock.toml phases --corner tt` writes for the dco (Magic,
capacitance only, the drawn wiring kept): a device resized on its own line, every extracted line
kept, so that each device keeps its mismatch draw; a device added (a second HBT, more
second-inverter fingers) appended after the extraction's lines (its draw is new, and the draws
of the bench's load buffers, which come after, move); a device taken out kept on its line with
every terminal on vss (its emitter net tied to vss by 1 MOhm); added capacitance an ideal
capacitor (no draw), standing for drawn wiring. Each ran the phases bench's own deck
(benches/phases.sp: its search for 2.0 GHz from s = 0.55 and 0.70, then the 18 ns run) on the
row's ten samples: tt, seed 0, samples 1 to 10 (`.option seed` 1 to 10, as the sign-off writes
them), two runs at once on one thread each, 1.2 to 2.5 minutes a sample, 2026-12-21 07:44 to
09:05 UTC (the tuning runs 08:39 to 09:18), driver and runs in build/ of this worktree (not committed). Each final run also wrote
the split's nodes and the mean current of both supplies over 8 to 18 ns (the deck's supplies:
the dco, its two ideal tuning currents' 1.66 mW in vcc, and the eight kit load buffers on vdd).

**The drawn block reproduced.** The row's own run (`signoff sim signoff/jetrelock.toml phases
--corner tt`, 2026-12-21, 6.6 minutes with two samples at once): 3.39 to 10.58 ps, 7 of 10 over,
the CI run's figures; the driver's rerun of its ten final runs at the same shares gave the same
ten figures, spacing rms 4.03 ps, 2.18 / 9.17 mW of vdd / vcc.

| candidate | change (each on the one before unless said) | schematic instances (devices, each m counted) | worst spacing error over the ten samples, ps | within 5 ps | clk position sigma / spacing rms, ps | ring differential crossings, position sigma, ps | vdd / vcc power, mW | s at 2.0 GHz |
|---|---|---|---|---|---|---|---|---|
| drawn | none | 144 (146); the extraction 198 devices (each finger a device) | 3.39 to 10.58 | 3 | 2.72 / 4.03 | 1.70 | 2.18 / 9.17 | 0.558 to 0.583 |
| c2 | on the drawn block: buffers' first inverter nmos 6 um and pmos 2 x 6 um, both at L = 0.26 um; second inverter pmos 2 x 6 um; coupling capacitor 20 x 20 um; feedback rhigh l = 4 um (about 11 kOhm); buffer followers' pull-downs w = 1.45 um (about 0.30 mA); and the ring at twice its current: tail HBTs Nx 2, their degeneration and switches twice as wide, loads twice as wide (w = 2 um), 24 fF to vss on every ring node | 144 (146), the 24 fF as wiring; as eight MIM capacitors 152 (154), over the limit | 2.96 to 5.54 (5.54, 5.49, 5.02 over) | 7 | 1.59 / 2.33 | 1.70 | 3.17 / 16.21 | 0.528 to 0.550 |
| c3 | first inverter twice as large again: nmos 12 um, pmos 2 x 12 um, at 0.26 um | 144 (146) | 2.40 to 5.38 (5.38, 5.18) | 8 | 1.39 / 2.03 | 1.67 | 4.31 / 16.24 | 0.530 to 0.552 |
| **c4** | the second inverter's pmos as four devices of 3 um (two of 6 um before, the same width): four fingers, each extracted as its own device | 144 (146); the extraction 214 devices | **2.09 to 4.77** | **10** | 1.33 / 1.92 | 1.67 | 4.31 / 16.24 | 0.530 to 0.552 |
| c5 | each ring pair HBT and each tail HBT as two separate devices on the same nets (each tail 2 x Nx 1 in place of Nx 2) | 168 (170): over the limit | 2.02 to 5.97 (5.97) | 9 | 1.32 / 1.98 | 0.94 | 4.36 / 16.23 | 0.608 to 0.625 |
| c6 | the six dummy followers and the seven start-up dummies out, a matched load in their place on every node that lost one (2.0 fF for a follower, 0.2 fF for a start-up dummy: wiring) | 149 (151); 149 (149) with the diode copies' two m = 2 switches drawn as one device each | 2.01 to 5.99 (5.99) | 9 | 1.29 / 1.95 | 0.92 | 4.36 / 14.66 | 0.608 to 0.626 |
| **c4m** | c4 with c6's matched loads in place of the 19 dummies (no split HBTs) | 125 (127) | **2.19 to 4.60** | **10** | 1.29 / 1.88 | 1.65 | 4.31 / 14.67 | 0.531 to 0.553 |

c2 is the second candidate of an earlier estimate of the same kind (3.00 to 5.58 ps, 8 of 10,
2.34 ps rms, 3.18 / 16.01 mW), reproduced within 0.05 ps and 0.2 mW; its followers' pull-down
and feedback resistor are sized here from that estimate's description (its exact values were not
kept), and sample 3 lands at 5.02 ps, just over.

The split along each phase's path (`python3 -m measure.phases split`, pooled over the ten
samples; position sigma, ps; a part is what that stage adds to the level before it):

| candidate | ring node | ring differential | follower stage | coupling | first inverter | second inverter | clk |
|---|---|---|---|---|---|---|---|
| drawn | 2.22 | 1.70 | 0.10 | 0.91 | 1.54 | 2.33 | 2.72 |
| c2 | 1.91 | 1.70 | 0.21 | 0.44 | 1.17 | 0.66 | 1.59 |
| c3 | 1.88 | 1.67 | 0.46 | 0.35 | 0.96 | 0.54 | 1.39 |
| c4 | 1.88 | 1.67 | 0.46 | 0.35 | 0.95 | 0.41 | 1.33 |
| c5 | 1.44 | 0.94 | 0.44 | 0.26 | 0.68 | 0.38 | 1.32 |
| c6 | 1.43 | 0.92 | 0.43 | 0.26 | 0.69 | 0.38 | 1.29 |
| c4m | 1.85 | 1.65 | 0.46 | 0.35 | 0.96 | 0.41 | 1.29 |

**What each step did.** The larger first stage (c3) took the first inverter's part from 1.17 to
0.96 ps and the second inverter's from 0.66 to 0.54 (x swings harder), for 1.14 mW more of vdd
(the self-biased inverter's standing current); the followers, now driving the larger gate
through the 20 x 20 um capacitor, add 0.46 ps against 0.21. Four separate second-inverter pmos
devices (c4) averaged their fixed per-device dL (the same width, so their Vt term is the same):
the second inverter's part fell from 0.54 to 0.41 ps at no cost, and all ten samples came within
5 ps. Two HBTs for each ring pair and tail device (c5) halved the ring's differential scatter
(1.67 to 0.94 ps) and cut its single-ended crossings from 1.88 to 1.44 ps, but clk did not move
(1.33 to 1.32 ps position sigma). The parts are not independent: in c4 clk scatters less than
the ring's own differential crossings (1.33 against 1.67 ps), so in these draws the buffers'
errors partly cancelled the ring's, and after the split of the HBTs they no longer did (1.32
against 0.94); a sigma pooled over ten samples (70 degrees of freedom) is itself uncertain by
about 9 %, so c4 and c5 do not differ at clk. The pairs' doubled junction charge moved the share
at 2.0 GHz from about 0.54 to 0.61, which narrows the tuning range's top. Matched loads in place
of the 19 dummies (c6) cost nothing in spacing, brought the block back under 150 devices and
saved 1.5 mW of vcc (six followers of 0.1 mA); without mismatch (sample 1's share, nominal
models) they gave 0.13 ps with 2.0 fF a follower, against 0.25 ps for c4 and 1.89 ps with no
load in the dummies' place (1.5 fF: 0.50 ps, 3.0 fF: 0.92 ps). Its first run left the removed
followers' emitter nets floating: samples 3 and 6 lost their operating point there (a singular
matrix at g6); tied to vss by 1 MOhm, the other eight samples moved by 0.01 ps at most, and the
table holds the rerun. The same matched loads on c4 alone (c4m, run last) kept all ten samples
within 5 ps (2.19 to 4.60 ps, 1.88 ps rms: c4's within the statistics) for 1.57 mW less and 19
devices fewer.

**Best figures: c4m, 2.19 to 4.60 ps, and c4, 2.09 to 4.77 ps, all ten samples within 5 ps in
each, on the extraction changed in place.** Their spacing rms, 1.88 and 1.92 ps, passes ten
samples at about even odds: these ten pass, with 0.40 and 0.23 ps to spare in the worst sample
(sample 4 in both). Without mismatch (nominal models, sample 1's share s = 0.537) c4 gives 0.25
ps and c4m 0.13 ps (the drawn block: 0.39 ps; c4m's run with the removed followers' emitter nets
still floating). Against the drawn block c4 costs 9.20 mW at 2.0 GHz and tt (the deck's vdd +
vcc, 20.55 against 11.35 mW) and c4m 7.63 mW (18.98 mW), so the IP at tt would draw about 16.46
+ 9.20 = 25.7 mW with c4 and 16.46 + 7.63 = 24.1 mW with c4m (by arithmetic: the locked loop's
power at tt in the last CI run, 16.46 mW, plus the block's change; the loop bench was not run),
under the specification's 30 mW. c4m is the one to draw: the same spacing within the statistics,
less power, and 23 devices of room under the limit.

**What drawing c4 needs** (not drawn; c4m the same less the 19 dummies, 125 instances and 127
devices, with 2.0 fF of wiring to vss on each of the six ring nodes that lose a dummy follower
and 0.2 fF on each of the seven that lose a start-up dummy, so every node keeps its load): the
same 144 instances (146 devices), so the device count holds (the second-inverter pmos one
instance of four fingers, as its two fingers are now); eight MIM coupling capacitors of 20 x 20
um (400 um2 each, against 36 um2 now; 3,200 um2 in all, the block today 15,510 um2); first
inverters nmos 12 um and pmos 24 um at L = 0.26 um; second-inverter pmos in four fingers of 3
um; rhigh feedback l = 4 um; buffer followers' pull-downs w = 1.45 um; ring loads w = 2 um; tail
HBTs Nx 2 with their degeneration w = 2 um and their switches 20 um (four fingers of 5 um); the
mirror diodes unchanged, so each tail now carries its diode's full current; 24 fF more on every
ring node as wiring (stacked metal to vss alike on all eight nodes: eight MIM capacitors would
take c4 to 154 devices, c4m to 135). The drawn result will differ from this estimate: the larger
devices and capacitors bring their own wiring, which the in-place change does not have.

**The tuning range of c4 and c4m** (the tuning bench's own deck and netlist as `signoff sim
signoff/jetrelock.toml tuning --corner C` writes them, nominal models through dco_dac and the
bandgap, with the candidate's change made in place on its dco extraction, then `python3 -m
measure.tuning`; 2026-12-21, one thread each, two at once): fmin (band 0 code 0) / fmax (band 7
code 255) / least adjacent overlap / kdco at 2.0 GHz / pushing:

| candidate, corner | fmin, GHz (row: at most 1.6) | fmax, GHz (row: at least 2.4) | least overlap, % (row: at least 15) | kdco, MHz/LSB | pushing, MHz/V | drawn block (the CI run): fmin / fmax / overlap |
|---|---|---|---|---|---|---|
| c4, tt | 1.184 | 3.799 | 21.27 | 1.61 (2.0 GHz in band 2) | +8.8 | 1.017 / 3.388 / 21.52 |
| c4, slow | 1.140 | 3.105 | 21.32 | 1.19 (band 3) | +12.8 | 0.954 / 2.651 / 21.41 |
| c4, fast (see below) | 1.173 | 4.520 | 20.97 | 2.15 (band 1) | -0.9 | 1.014 / 4.198 / 21.48 |
| c4m, tt | 1.179 | 3.785 | 21.18 | 1.60 | +8.3 | |
| c4m, slow | 1.139 | 3.105 | 21.30 | 1.20 | +13.3 | |
| c4m, fast (see below) | 1.164 | 4.490 | 21.12 | 2.16 | -1.8 | |

At fast the bench's own deck did not run through on c4: with KLU (the deck's solver at tt and
fast) the operating point from the disabled state failed at band 6 (both codes) and band 7 code
255 ("trouble with xbg.xq3", the bandgap's HBT); with Sparse (the deck's solver at slow) every
point ran but band 7 code 255, which failed at the cross-coupled tail xt1_xqc; that point alone,
Sparse with `.options rshunt=1e12` added (1 TOhm from every node to ground), ran at 4.521 GHz.
The fast figures above are the Sparse run's with that point (measure.tuning on the two runs'
records together). So as it stands c4 would fail the range_high row at fast on the bench as
written (a point that can't run fails): its drawing needs that operating point found, or the
deck a start that holds it, before the row can pass; the circuit itself oscillates there.

With c4m the bench as written failed at fast too, at other points: with KLU band 2 (both codes),
the kdco points and the upper pushing point ("trouble with xbg.xq3"); with Sparse and the same
rshunt (one run of the whole deck) band 4 code 0 alone (the same device, 1 ns into its
transient). The c4m fast figures are measure.tuning on the two runs' records together (the
Sparse run's, and band 4 code 0 from the KLU run); where both ran, they agree within 190 ppm.
The drawn block runs this deck at fast through (the CI run), so the failures come with the
change: its larger start-up step from the disabled state (twice the ring's current) is the
first suspect, not examined.

On these figures every range row holds with c4 and c4m at the three corners (fmin 1.14 to 1.18
GHz, fmax 3.105 to 4.52 GHz, overlap 20.97 % or more), and the slow corner's top, 3.105 GHz, is
over 3.0 GHz (room for the later Gear 4 setting above 2.4 GHz that the specification names):
twice the ring's current with 24 fF more a node runs faster than the drawn ring at the same
share. The DCO gain and the band that holds 2.0 GHz move (tt 1.60 to 1.61 against 1.47 MHz/LSB,
fast 2.15 to 2.16 against 2.05), so the loop's design point would have to be measured again with
it; not done here.

c6 at slow on the same bench (its HBTs split, the share at 2.0 GHz 0.61 at tt): fmax 2.442 GHz,
barely over the row, and band 0 code 0 does not settle (its period still drifts by 0.5 % over 5
to 9 ns, so measure.tuning gives no fmin; band 1 code 0 runs at 1.067 GHz): the split HBTs'
charge costs the range that c4 keeps, so c6 is not a candidate to draw.

**What is left.** c4m and c4 meet the row on the ten samples with 0.40 and 0.23 ps to spare, on
an estimate: the one chosen has to be drawn (the sizes above, the 24 fF a node as wiring),
extracted, LVS'd and run again on the row's own bench, where its own wiring will move it; and
the tuning bench has to run through at fast as written (there c4 failed its operating point
from the disabled state at band 7 code 255, c4m at band 2, band 4 code 0 and others, with one
solver or the other). Their spacing rms (1.88 and 1.92 ps) gives about even odds for
another set of ten; about 1.55 ps would give nine in ten. The largest part left is the ring's
own single-ended crossings (1.85 and 1.88 ps position sigma in c4m and c4); splitting each ring
HBT in two halves the differential crossings but, on these ten samples, did not carry through to
clk (c5, c6), and it costs range (s 0.61 at 2.0 GHz). The followers now add 0.46 ps (their load
grew with the first stage): a follower of more current or of two HBTs is untried. Not run: the
split HBTs for the tails alone or the pairs alone; the coupling capacitor's and feedback
resistor's own draws as a separate step; the jitter budget on the new ring (twice its charge);
the DAC's fine-step DNL under mismatch; the standby gating and hv tail switches; any candidate
at slow or fast on the phases bench (the row is judged at tt); the loop at the new design point.

Runs of this attempt (2026-12-21, tt for the phases bench, two ngspice runs at once on one
thread each): `signoff sim signoff/jetrelock.toml phases --corner tt --out build/sim/ph_tt` (the
drawn block; its ten samples' decks, netlist and seeds are what the driver reuses); a Python
driver (build/cand/cand.py of this worktree, not committed) that writes the changed extraction
and reruns each sample's deck with its own seed and the bench's search, in build/cand/NAME/sN;
the tuning bench's decks written by `signoff sim signoff/jetrelock.toml tuning --corner C`
(build/sim/tun_C; its own ngspice run stopped once the deck and netlist were written) and rerun
by the same driver with the change in place. measure.phases' split printed the follower's part
under the follower level's own name until this attempt (the level was lost); the split figures
here are from the corrected split.

## Fourth attempt drawn: c4m on its own extraction (2026-12-21)

**What was built.** c4m as the study above sized it, in circuits/dco.spice and drawn by
layout/dco.tcl: the ring's loads rppd w=2u, its tails npn13G2v Nx=2 with w=2u degeneration and
20 um switches (each tail its diode's current), the buffer followers' pull-downs w=1.45u, the
buffers' cap_cmim 20 x 20 um, rhigh l=4u, first inverters nmos 12 um and pmos 24 um at 0.26 um,
second inverters' pmos 12 um; every drawn MOSFET in fingers of 3 um (the first inverters' too:
in the study they were single devices), each extracted as a device of its own. The six dummy
followers and the seven start-up dummies are gone; the divider followers stay on stage 4 and the
start-up device on p1. Each ring node carries a wiring load, a Metal3 plate between vss plates
on Metal2 and Metal4, taller where the node has no divider follower (its base's 2.0 fF) or no
start-up device (its drain's 0.2 fF). 125 instances, 127 devices; the block 117.6 um x 239.4 um
(28,150 um2, against 15,510). `signoff run signoff/dco.toml`: SIGNOFF PASS (DRC, LVS, alone_fmax
3.124 GHz at slow, the capacitor fault caught by LVS), 2026-12-21.

**The wiring load as drawn.** Extracted ring-node wiring (`signoff extract signoff/dco.toml
dco`): with plates of 12 x 13 um, 41.39 to 43.34 fF, about 5.3 fF a node more than the study's
36.4 (12.35 drawn + 24 added) and 0.4 fF of spread with the two devices counted; the plates were
cut to 9.7 um and the two matching steps set from the extraction's slope (1.7 fF a um of plate):
35.88 to 37.99 fF as extracted, 37.88 to 37.99 fF with the devices' 2.0 and 0.2 fF (0.3 %).

**The row on the drawn block.** `signoff sim signoff/jetrelock.toml phases --corner tt --out
build/sim/ph_tt` (-j 2, 2026-12-21, about 7 minutes): **met, 1.78 to 4.21 ps, all ten samples
within 5 ps** (samples 1 to 10: 4.21, 3.50, 3.40, 2.34, 3.18, 1.78, 3.07, 3.33, 2.35, 3.92 ps;
per-sample spacing rms 0.99 to 2.64 ps; s at 2.0 GHz 0.526 to 0.550). Against the study's in-place
estimate (2.19 to 4.60 ps) the drawn block has new draws throughout (every device's mismatch draw
follows the extraction's order, and the finger-drawn first inverters add separate draws), so the
per-sample figures do not compare one to one.

The split (the same ten samples' decks rerun at the share each one found, with the split's
nodes and both supplies' mean current over 8 to 18 ns written; `python3 -m measure.phases split`
over the ten records; position sigma pooled, ps; 2026-12-21, one thread, about 30 s a sample):

| candidate | ring node | ring differential | follower stage | coupling | first inverter | second inverter | clk | spacing rms |
|---|---|---|---|---|---|---|---|---|
| drawn (third design) | 2.22 | 1.70 | 0.10 | 0.91 | 1.54 | 2.33 | 2.72 | 4.03 |
| c4m in place (the study) | 1.85 | 1.65 | 0.46 | 0.35 | 0.96 | 0.41 | 1.29 | 1.88 |
| **c4m drawn** | 1.82 | 1.59 | 0.47 | 0.33 | 1.09 | 0.45 | 1.44 | 1.87 |

The drawn block's spacing rms is the study's (1.87 against 1.88 ps); its ten samples pass with
0.79 ps to spare in the worst (sample 1), at the odds the study gave (about even for ten samples
at 1.9 ps rms): a new set of ten draws could miss. The ring's own crossings are the largest part
left (1.59 ps differential, 1.82 single-ended). Supplies in the same runs at 2.0 GHz, tt: vdd 4.21
mW (the bench's eight kit load buffers included), vcc 14.70 mW (the ideal tuning currents' 1.66
mW included): 18.91 mW against 11.35 mW for the third design, as the study estimated (18.98).

**Range, loop and power with the drawn block** (2026-12-21, one command a corner each):
`signoff sim signoff/jetrelock.toml tuning --corner C`: fmin 1.175 / 1.137 / 1.158 GHz, fmax
3.775 / 3.090 / 4.491 GHz, least overlap 21.23 / 21.17 / 21.05 %, kdco 1.587 / 1.187 / 2.087
MHz/LSB at tt / slow / fast (the deck with its rshunt option: see the design-failure note on the
tuning deck's operating point). The trim's secant at tt, band 2: 1.584 MHz/LSB, so D_NOM 39.
`signoff sim signoff/jetrelock.toml loop --corner C`: tt locks in 10 cycles, holds within 0.164
TDC steps, 24.10 mW, model error 7.72 %; slow 10 cycles, 0.207 steps, model error 10.82 %
(19.61 mW); fast: not finished when this was written. The model bench at slow: its noise budget's held
operating points failed (design-failure note on the fourth DCO's noise held points), so none of
its rows at slow has a value; tt and fast: not finished when this was written.

**Outcome of the fourth attempt drawn (2026-12-21).** Not kept. The drawn block met the
phase-spacing row (1.78 to 4.21 ps, all ten samples), SIGNOFF PASS in signoff/dco.toml, every
range, lock, hold, power and agreement row at three corners; but with the noise budget's held
points run as decks of their own, the model bench at slow gave a jitter estimate of 13.25 ps
against the specification's 10 (the DAC path 10.77 ps, most of it the bandgap's noise through
itune and ineg, whose sensitivities no longer cancel: the design-failure note on the fourth DCO's
jitter at slow), and the spur stretch row was missed at fast (-34.79 dBc). One binding row
traded for another, the tree keeps the third design, whose jitter row has held in every run;
the phase-spacing row stays pending with the third design's figures. Not in the tree: the
fourth design's circuits/dco.spice and layout/dco.tcl (347 lines of code), its fault patch on
that script, the tuning deck's rshunt option (which its fast corner needed) and D_NOM for it.
Kept: measure.tuning's `--plot` (the tuning curves' PNG), the noise deck's held points as decks
of their own, and these notes. Five attempts are now recorded; the next needs the jitter of the
larger ring's bias path first (above).
