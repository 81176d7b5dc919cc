# jetrelock logic: loop filter, modulator, co-simulation and the behavioural loop

What the logic does in this first cut, how it is built into ngspice, and how its gains were
chosen on the behavioural loop model. Interface conventions (levels, polarities, code formats,
sampling edge) are those of "jetrelock: architecture and interface conventions", section
"Signal conventions"; limits are the specification's.

## Blocks (rtl/)

| module | role |
|---|---|
| `jetrelock_ctrl` | top; ports of the block plan (see "jetrelock: blocks and ports"); the decoder on the detector's pins, its sampling flops (falling edge: the 3-bit index) and the index's decode to the one-hot select and perr2 after them, the clock inversions (clk, fbclk), the standby clock gate (`sg13g2_lgcp_1`: section "Standby: the gated clock"), the reset synchroniser, the two feedback counters |
| `jetrelock_perr` | phase-error decoder, combinational on the detector's pins ahead of the sampling flops: count of ones of `tdc_q`; count 1 .. 6: `perr2 = 2 count - 7` half steps; count 0 or 7: the bang-bang sign at +-`SAT_STEPS` steps (default 8), whatever the count says (the fold rule below); eight outcomes numbered `idx` 0 .. 7 |
| `jetrelock_lf` | proportional-integral filter with its modulator, computed ahead: a registered table of the gear in use, the eight possible next states, the 8-way AND-OR selection by the one-hot `sel` (decoded from the sampled index: exactly one line high whatever the flops hold), the registered code, integrator, accumulator and DAC lines |
| `jetrelock_dsm` | one outcome: `I + acc +- table entry`, the first-order delta-sigma step (the FI = 17 fractional bits carry into the code), clamps (code 0 .. 255, integrator 0 .. 256 - 2^-17), the split into `fine_t` (thermometer from t0) and `fine_l` |
| `jetrelock_lockdet` | window +-2 TDC steps; `TRK_N` (16) consecutive samples in it shift acquisition to tracking gains, `LOCK_N` (16) set `lock`; `LOL_N` (2) consecutive samples outside drop both and set sticky `lol` if locked; a single sample outside only restarts the count; a preset load or standby clears trk and lock without `lol` |
| `jetrelock_regs` | register block, 8-bit port (map below) |
| `jetrelock_seq` | the start-up sequencer, coarse band search, DCO-gain trim and the standby controller (section "Start-up, calibration and standby"); drives `band`, `en_dco`, `en_div`, `cal_fail`, the loop filter's load and run, the gains in use (rescaled after a gain write) and the clock gate's enable |
| `jetrelock_fcnt` | a feedback-edge counter: a 10-bit count and its Gray code in `fbclk`'s domain, two synchroniser flops and the Gray-to-binary conversion in the reference domain (two of them: fb's rising edges, and its falling edges on the inverted fbclk) |
| `jetrelock_udiv` | a sequential divider (restoring, one quotient bit a cycle) for the trim's preset and gain scale |

Counter widths follow `LOCK_N`, `TRK_N`, `LOL_N`; values outside 1 .. 1023 (1 .. 255 for
`LOL_N`), `SAT_STEPS` outside 4 .. 15, and, in the co-simulation wrapper, a gain outside 0 ..
4095 or a preset outside its register stop elaboration (`$error`, Icarus and Verilator alike).

### Phase-error decoder: the fold rule

Beyond about half a reference period the TDC's code folds: a feedback edge late into ref-low
reads count 0 while the bang-bang detector says up, and `2 count - 7` would give 3.5 steps of
the wrong sign. At count 0 or 7 the decoder therefore takes the bang-bang detector's sign at
full saturation, +-`SAT_STEPS` steps, whatever the count says; only where the bang-bang
detector gives no sign (up = dn, not a state of a working detector) the count's side is taken.
The outcomes are -2S, -5, -3, -1, +1, +3, +5, +2S half steps (S = `SAT_STEPS`).

## Pipeline

Compared edge: the rising edge of `ref` (`clk`) at t = 0.

| edge | registers | what lies before them |
|---|---|---|
| falling, 5 ns | the decoder's outcome as its 3-bit index (3 flops), no reset | the detector's pins through the decoder (popcount, saturation choice; `jetrelock_perr`), on levels valid within 2 ns of the compared edge (the TDC 1.56 ns and the BB-PFD 0.70 ns after the later edge at slow; after a restart too: section "The restart's first compared edge") |
| rising, 10 ns | code, integrator, accumulator, the 19 DAC lines (`b` in `jetrelock_seq`, `t`, `l`), lock detector, registers | from the sampling flops (half a cycle): the index's decode to one-hot (one gate) and the 8-way AND-OR selection, and perr2 for the lock detector; from the state registers (a whole cycle): the eight outcomes' sums, modulator, clamps and line decode |
| rising, every cycle | the table of the gear in use, (Kp + Ki) m and Ki m for m = 1, 3, 5, 2S half steps (no reset) | the gain registers, the gear, constant multiples |

The codes and DAC lines thus change one reference cycle after the compared edge whose sample
they answer (plus clock-to-output); with the model's 150 ps logic delay, 100 ps DAC settling
and 40 ps bridge edge the loop delay is 1.029 cycles. The filter's eight possible next states
are computed from the registered state over the whole cycle before the sample; the half cycle
after the sample holds only the index's decode and the selection, the decoder lying ahead of
the sampling flops (the design-failure note "logic: the half-cycle path failed in a plain
synthesis"). The flops hold the index, not eight one-hot lines each sampling its own decode:
a sample caught while the decoder's outcome changes then selects one outcome, never two ORed
candidate states or none (which would have written 0 to the integrator; the design-failure
note "logic: a sampled one-hot select"). A straightforward pipeline (sample
on the falling edge, the whole filter to the code registers on the next falling edge) meets
timing too but gives 1.5 cycles of delay, with which no gear-shift PI pair found locks from a
0.5% start and the 0.3% worst case needs 23 cycles (the design-failure note "logic: loop
delay and acquisition").

The DAC lines are flops loaded with the decoded next code, so they change together at one
clock edge and do not glitch between codes. The gear reaches the table one rising edge after
`trk` changes: sample k uses the gear set by the samples up to k - 2 (modelled in loopsim).

Two clock inversions: the falling-edge flops of the reference (the 3 sampling flops, en_div's
retiming flop and the second reset synchroniser flop) are rising-edge flops clocked by
`clk_n = ~clk`, and the falling-edge feedback counter's by `fbclk_n = ~fbclk`. In synthesis
(with `SYNTHESIS` defined) each inversion is the kit's `sg13g2_inv_2` instantiated in the RTL,
so that no flop absorbs it as a falling-edge flop of its own: the synthesis check counts two
inverters on the clock pins (an earlier build without them: 111).

## Reset

`rst_n` low resets every flop at once (asynchronous assert: the synchroniser's flops are reset
by `rst_n` itself, and the rest by their output). The release is synchronised: the first rising
edge of `clk` after `rst_n` rises sets the first synchroniser flop, the falling edge after it
the second, which releases the logic (through a kit `sg13g2_buf_8` in synthesis: the net
reaches about 150 flops within half a cycle); the next rising edge is the first that updates
the codes, from the sample taken on that falling edge. "After reset" is from that rising edge
on. In the loop, `rstn` rising 2 ns before a compared edge: the codes change one cycle after
that edge, answering its sample (the loop bench needs no earlier start). While held and until
that edge the outputs sit at the presets. `en_dco` and `en_div` are low in reset in the
product's build (`CAL_EN` 1: nothing is enabled while the supplies ramp; the calibration's BIAS
keeps them low for its 8 cycles and RING turns them on) and high in a build without the
calibration at reset (`CAL_EN` 0, the closed-loop benches' co-simulation builds: their loop
runs from the presets at the release, its ring running in reset). The reset test checks both
(`signoff sim ... reset`). The table and the
sampling flops have no reset: the table follows the gain registers on every rising edge (also
in reset), and the synchroniser lets at least one rising edge pass before the first update.

## Presets

A fine preset on a thermometer boundary (a multiple of 16) makes the modulator dither between
a code with all four LSB cells on and the next thermometer cell with none: every cycle flips
one thermometer cell and all four LSB cells. Presets are therefore chosen mid-segment, at
16 n + 8 (the default `FINE_PRESET` is 136 = 8 x 16 + 8, the model's too). In the loop the
preset is the code that the tuning measurement gives for the target frequency; where two bands
reach it, the band whose code lies nearer a segment's middle (code mod 16 near 8) is the
better choice, and once locked the loop settles where the DCO needs it, which may still be a
boundary.

## Register map

`reg_addr`, 8-bit data, synchronous to the rising edge of `clk`; `reg_rdata` registered, valid
after the next rising edge. A write to CMD changes no other register (a preset load no longer
clears `loop_en` and `gear_en`).

| addr | name | bits |
|---|---|---|
| 0 | CTRL | [0] loop_en, [1] gear_en (0: tracking gains throughout), [2] cal_en (reset and a frequency error start the calibration; reset value `CAL_EN`), [3] trim_en (the trim scales the gains; reset value `TRIM_EN`) |
| 1 | CMD (w) | [0] load presets (in RUN; also clears the lock detector, no `lol`), [1] clear lol, [2] calibrate: taken at once in RUN, standby or cal_fail; written during BIAS or RING, served by the calibration that is starting; written in any other state (band search, trim, scale, wake, the learning restart, COMP), held and taken when the sequencer next reaches RUN, standby or cal_fail (never dropped; STATUS's state field shows it start: 1); strobes, read 0 |
| 2 | BAND_PRE | [2:0] |
| 3 | FINE_PRE | [7:0], the integrator's and code's preset |
| 4 | NSEL | [1:0]: 00 /4, 01 /5, 10 /6 (11 is written as 10) |
| 5, 6 | KP_ACQ, KI_ACQ | low bytes of the 12-bit acquisition gains |
| 7, 8 | KP_TRK, KI_TRK | low bytes of the 12-bit tracking gains |
| 9 | GAIN_HI_ACQ | [3:0] KP_ACQ[11:8], [7:4] KI_ACQ[11:8] |
| 10 | GAIN_HI_TRK | [3:0] KP_TRK[11:8], [7:4] KI_TRK[11:8] |
| 11 | STATUS (ro) | [0] lock [1] lol [2] cal_fail [3] standby (synchronised) [4] trk [7:5] sequencer state: 0 run, 1 bias and ring start, 2 band search, 3 trim, 4 standby, 5 wake, 6 cal_fail |
| 12, 13, 14 | FINE, BAND, INT (ro) | present fine code, band, integer part of the integrator |
| 15 | DTRIM (ro) | the gain trim's count D of both fb edges (0 before a trim, 255 above it) |

A gain byte takes effect when written. Before any trim, or with `trim_en` = 0, the loop uses
the registers as they are; after a trim, with `trim_en` = 1, it uses each register times the
last trim's ratio R / 256 (R = floor(256 D_NOM / D), kept until the next trim): a gain write
starts the sequencer's four products again from the registers with the same R, so the written
gain is in use, scaled, within 5 cycles, and `trim_en` cleared or set after a calibration takes
effect at the next cycle (the branches bench, case 8). A running loop may see a few cycles of a
mixed value while a 12-bit gain is written byte by byte or rescaled: write gains with
`loop_en` = 0, or accept it. The calibration computes R and the trimmed gains whatever
`trim_en` (about 20 cycles more in a calibration with `trim_en` = 0 than before). Parameters and defaults: `BAND_PRESET` 4,
`FINE_PRESET` 136, `KP_ACQ` 420, `KI_ACQ` 448, `KP_TRK` 336, `KI_TRK` 359 (the design point's:
section "Loop gains"), `NSEL_PRESET` 01 (/5), `GEAR_EN` 1, `SAT_STEPS` 8, `LOCK_N` 16, `TRK_N`
16, `LOL_N` 2, `CAL_EN` 1, `TRIM_EN` 1, `D_NOM` 37, `SEARCH_M` 64, `TRIM_M` 128 (8 .. 384; the
co-simulation wrapper's `CAL_EN` default is 0: the closed-loop bench starts from the presets;
its gains, D_NOM and TRIM_M are the top's, given by model/cosim.tcl); overridden per build
(`iverilog -P jetrelock_ctrl.FINE_PRESET=140`, or the co-simulation build's `NAME=VALUE`).

## Loop gains

One fine LSB held for one reference cycle moves the feedback edge by

    G = KDCO / (N fref^2 step)    TDC steps per LSB per cycle

The filter is `code = DSM(I + Kp e)`, `I += Ki e` (e in steps, I updated in the same cycle). The
loop is fixed by normalised gains alpha = Kp G and beta = Ki G; each 12-bit register has its own
scale:

    KP_ACQ = round(2^9 alpha_acq / G)     KI_ACQ = round(2^12 beta_acq / G)
    KP_TRK = round(2^10 alpha_trk / G)    KI_TRK = round(2^16 beta_trk / G)

(`python3 -m measure.loopsim gains --kdco .. --step .. --ndiv .. --fref ..` prints these four
`NAME=VALUE` lines and a comment line with G and the gains in LSB). Internally I and the
accumulator carry 17 fractional bits; the table entries are `KP_ACQ << 7 + KI_ACQ << 4` and
`KI_ACQ << 4` (acquisition), `KP_TRK << 6 + KI_TRK` and `KI_TRK` (tracking), times 1, 3, 5, 2S,
in 2^-17 LSB per half step.

| gear | alpha | beta |
|---|---|---|
| acquisition | 0.30 | 0.040 |
| tracking | 0.12 | 0.0020 |

### The design point and the reset gains

The reset gains in `jetrelock_ctrl` are the gains at one design point: the typical corner's
figures on the extracted ring, KDCO 1.47 MHz/LSB at 2.0 GHz (the local gain at the lock point)
and a TDC step of 20.11 ps (the CI script's clean-clone run of 37e3d50, 2026-12-19: the loop
bench's tuning search and TDC deck at tt), N = 20, fref = 100 MHz, so G = 0.3655: KP_ACQ 420
(0.820 LSB/step), KI_ACQ 448 (0.109), KP_TRK 336 (0.328), KI_TRK 359 (0.00548), and D_NOM = 37,
the trim's count there (next section). These RTL lines are the one place the numbers are
written: `python3 -m measure.loopsim rtl` reads them (and TRIM_M), the co-simulation build takes
them from there when none is given, and tests/test_model_loopsim.py checks that they are the
formula's at the design point and that D_NOM is the trim's count of the design point's secant.

### The trim's design point

The trim does not measure the local gain: it counts fb's edges at fine codes 32 and 224 of the
chosen band, so its D is the secant across the fine range, D = 2 TRIM_M (f(224) - f(32)) /
(N fref) in whole counts. The DAC's fine range is not linear: at tt the secant of band 2 is
1.515 MHz/LSB where the local gain near the preset (code 186 to 202) is 1.47, at fast (band 1)
2.157 against 2.053. D_NOM was set at first from the local gain (36, 2 x 128 x 192 x 1.47 MHz /
2.0 GHz = 36.1), which put the trimmed loop 2.9 % below the design point at tt, 1.8 % at slow
and 5.1 % at fast (the counts below)
while the loop bench's gains assumed the trim counted the local gain. D_NOM is now the count of
the secant at the design point: 2 x 128 x 192 x 1.515344 MHz / 2.0 GHz = 37.24, 37 (the secant
of band 2 at tt from the model bench's blocks of 2026-12-20, model/design_tt.par).

After the trim, the loop gain over the design point's (its DCO part) is D_true / D, where
D_true = D_NOM x KDCO / 1.47 MHz is the count at which the trim would set the design point's
gain exactly (KDCO the corner's local gain) and D the trim's count; the trim's gain error is
D_true / D - 1. At each corner's band for N = 20, on the extracted ring (the loop bench's tuning
deck at fine codes 32 and 224, run through `signoff sim` at each corner by a scratch runner of
that bench's own procedure, 2026-12-21; the local gains the tuning bench's, 1.4665 / 1.0023 /
2.0527 MHz/LSB, the datasheet's block table):

| corner, band | f(32), f(224) | secant | D (exact) | D_true | gain error D_true / D - 1 | with D_NOM 36 before |
|---|---|---|---|---|---|---|
| tt, 2 | 1.75589, 2.04671 GHz | 1.5147 MHz/LSB | 37 (37.23) | 36.91 | -0.2 % | -2.9 % |
| slow, 4 | 1.88472, 2.07748 GHz | 1.0040 | 25 (24.67) | 25.23 | +0.9 % | -1.8 % |
| fast, 1 | 1.61493, 2.02911 GHz | 2.1572 | 53 (53.01) | 51.67 | -2.5 % | -5.1 % |

The counts' own quantisation adds up to 2.4 counts either way (section "The trim's
resolution"): 6.5 / 9.7 / 4.5 % at tt / slow / fast. The loop bench measures the same two codes
(its stage 2b, beside the pre-run) and builds the transistor loop's logic with the gains that the
trim sets from that D (`python3 -m measure.loopsim gains --trimmed --kdco HZ --f-lo HZ --f-hi HZ
--ndiv 20 --fref 1e8`, which prints the gains, D and the ratio D_true / D). The closed loop of
that bench was not run with this change (an hour a corner): the figures above are its stage 2b
alone.

The trim (section "Start-up, calibration and standby") measures the DCO's gain, never the TDC's
step, and scales the reset gains by D_NOM / D in integer arithmetic: R = floor(256 D_NOM / D),
K = floor(K_reg R / 256), 4095 where the product passes 20 bits. `python3 -m measure.loopsim
gains --trimmed --kdco HZ --ndiv 20 --fref 1e8 [--step S] [--d D | --f-lo HZ --f-hi HZ]` prints
the gains that the trim sets (D from the frequencies at codes 32 and 224 as the trim counts
them, or D as given, or, with neither, the count of --kdco taken as the secant), with the same
arithmetic; its Icarus test compares it with the RTL's own result (tests/test_model_loopsim.py,
the calibration bench's "trim:" line). The transistor loop thus runs as the product does after
its trim, with the corner's TDC step untrimmed.

After the trim the loop gain at a corner is the design point's times (step_design / step) x
(D_true / D). On the block figures above and the model bench's TDC steps (20.07 / 22.03 /
18.07 ps at tt / slow / fast, model/design_CORNER.par), with D at its nearest count and two
counts off it, the linear discrete-time loop (`measure.loopsim.closed_loop`, tracking gear;
estimates, not simulated responses, 2026-12-21) gives:

| corner | D (nearest, range) | gain after trim / design | bandwidth, peaking at 1.03 cycles | at 1.08 cycles |
|---|---|---|---|---|
| tt | 37 (35 .. 39) | 1.000 (0.948 .. 1.057) | 2.72 MHz, 0.87 dB (2.55 .. 2.90) | 2.75, 0.87 (2.57 .. 2.92) |
| slow | 25 (23 .. 27) | 0.921 (0.853 .. 1.001) | 2.47, 0.92 (2.27 .. 2.72; 0.98 dB at most) | 2.49, 0.93 (2.28 .. 2.74) |
| fast | 53 (51 .. 55) | 1.085 (1.046 .. 1.128) | 2.98, 0.82 (2.86 .. 3.12) | 3.00, 0.82 (2.88 .. 3.15) |

Every corner lies within 2.27 to 3.15 MHz and 0.98 dB, more than 10% inside the specification's
1.5 to 5 MHz and 1.5 dB (1.65 to 4.5 MHz). (The table before, with D_NOM 36 and D taken from the
local gain, gave 1.002 / 0.913 / 1.113 and 2.20 to 3.30 MHz: it overstated the trimmed gain by
the secant's 3 % at tt and 5 % at fast.) Untrimmed (trim_en = 0, or the jitter row's "no trim"),
the reset gains give 1.65 MHz and 1.24 dB at slow, 2.75 MHz at tt and 4.90 MHz at fast, at 1.08
cycles (the trim plays no part there).

Large-signal check (`python3 -m measure.loopsim sweep ...`, `measure.loopsim.acquire`): the
loop through an integer model of the logic as written (decoder with the fold rule, the table's
one-edge gear lag, the lock detector's counting with its single-outlier rule, modulator,
clamps) at 1.08 cycles of delay, with each corner's trimmed gains at its KDCO and step, initial
errors of +-100, +-50, 0 ps: the worst lock cycle (numbered from 1, as measure.loop numbers
them) from a 0.3% start is 10 / 14 / 10 at tt and 10 / 10 / 10 at slow and fast (D at its
nearest, two below, two above), hold error at most 0.69 steps; from 0.5%, 13 to 17 cycles.
(The figures of the earlier design, 12 to 35 cycles over TDC steps of 10 to 25 ps, came from
a loopsim that numbered the lock cycle from 0: each was one cycle early.)

Why two gears: no single linear pair meets both the bandwidth rows and the lock row (see the
design-failure note "logic: acquisition with one gain set"); the tracking pair sets the
bandwidth and peaking rows.

## Start-up, calibration and standby

`jetrelock_seq` (states and checks in its header). From reset with `cal_en`:

| step | cycles | what |
|---|---|---|
| BIAS | 8 | ring and dividers off: the bandgap and the DAC's bias settle |
| RING | 4 | ring and dividers on: the ring starts, the level shifter's bias and the counter settle |
| band search | 4 x (5 + 64) | successive approximation over the band bits at fine code 128: fb's rising edges counted over 64 reference cycles after 5 cycles of settling (2 of DAC settling, 3 of the counter's crossing); a trial is kept when its count is at most 64 (at or below the target); the last trial not kept is always the kept band + 1, so the band whose count lies nearer 64 is taken; where no trial is kept, band 0 is counted too (one more window) |
| trim | 2 x (5 + 128) | counts cl, ch of fb's rising and falling edges at fine codes 32 and 224 over 128 cycles (256 at the target): D = ch - cl (edges per 192 LSB) is proportional to KDCO / (N fref), which sets the loop gain whatever N; the preset p = 32 + 192 (256 - cl) / D; outside 8 .. 247 the band moves once toward it and the trim runs again; a p outside 0 .. 255 after that, or D < 4, is `cal_fail` |
| scale | about 40 | R = 256 D_NOM / D by the divider, then one multiplier four times: each trimmed gain is its register times R / 256, saturated at 4095; with `trim_en` these are the gains in use (and follow a gain write: register map); D_NOM is the count at the design point (section "Loop gains") |
| restart | 3 | the preset loaded, the dividers restarted (as after a wake), released at the rising edge first |
| acquisition, tracking | | RUN: the loop from the preset; lock, gear shift and lock detector as before |
| learning restart | tens | after the first lock, the dividers restarted once more with the ring at the locked frequency, and the fine code summed over the pull-in to the next lock: the restart's offset A in LSB-cycles (the sequencer's header, "The restart's phase offset"); where it exceeds a quarter period the release moves to the other clock edge and A is learned again |

About 560 cycles from reset release to the loop's start. The cold start's lock after the
learning restart in the model, on the block figures of model/design_tt.par, design_slow.par
and design_fast.par (the model bench's blocks in the CI script's run of 37e3d50; the logic's
own reset gains; run_model.tcl coldstart by hand, 2026-12-20, this build): 6.67 / 5.82 / 8.17
us at tt / slow / fast. (The model bench's figures on the earlier logic: 8.19 / 8.46 / 6.71 us.) With
D_NOM 37 and the other repairs of 2026-12-21 the logic bench's cold starts (N = 20) locked 6.592 /
5.722 / 8.162 us (section "The logic bench").
The slow and tt corners now need one pull-in after each restart, the fast corner two (its first
edge 3.33 ns early from the rising edge, past a quarter period, so the release moves to the
falling edge and the offset is learned again).

### The trim's resolution

A window's count of one edge a period is within one fb period of the true count; D, the
difference of two windows, within two. With one edge the trim counted D about 18 at tt, 12 at
slow and 25 at fast (1.47 / 1.00 / 2.05 MHz per LSB at 2.0 GHz on the extraction): up to 11, 17
and 8% of gain error. The trim now counts both edges of fb (a second Gray counter on the
inverted fbclk; no new port, the same window): a window's count of both edges is within
max(h, 1 - h) of a period, h being fb's high share (div456: 2 of 4, 2 of 5 and 3 of 6 clocks),
so D, about twice as large, lies within 2.4 counts of its true value at N = 20 and within 2 at
N = 16 and 24. The counts' part of the trim's gain error (the bound, at the secants that the
trim counts, section "The trim's design point"; the table before this one took the local gains,
1.47 / 1.00 / 2.05 MHz/LSB, for them):

| N = 20 | D, both edges | gain error, at most | one edge's, before |
|---|---|---|---|
| tt (secant 1.515 MHz/LSB) | 37.2 | 6.4% | 11% (D 18.6) |
| slow (1.004) | 24.7 | 9.7% | 16% (D 12.3) |
| fast (2.157) | 53.0 | 4.5% | 8% (D 26.5) |

At N = 16 and 24 the bound is 2 / D: at slow N = 24 (band 6, 0.91 MHz/LSB, D 18.6) 10.7%, the
largest of the nine corner and N cases the logic bench checks. The model bench's bandwidth rows
judge the result at tt, slow and fast. Where more is wanted: a longer window costs cold-start
time (each doubling of TRIM_M adds 2.6 us to every trim pass, beyond the 10 us at fast), and a
faster count needs a new port (the level shifter's 500 MHz output, DCO / 4: five times the
edges of fb at N = 20: D 61 at slow, 3.3% with one edge counted, within the same window).

Standby: `standby` passes two synchroniser flops; in RUN it sends the sequencer to SLEEP: ring
and dividers off, the loop held (integrator, modulator, band and codes keep their values). On
release, WAKE turns the ring on with the held codes for 2 cycles, then the dividers restart at
the learned clock edge (the counter leaves reset with `en_div`; its first edge comes a fixed
delay twake later: 6.67 / 8.10 / 9.66 ns at fast / tt / slow on the extracted ring, the model
bench's blocks in the CI script's run of 37e3d50), COMP adds the learned offset A to the code
over a few cycles (at most 96 LSB a cycle), and RUN's first sample is then within a few TDC
steps plus the drift while asleep. After a wake (and a calibration) RUN checks: the fb edges
over 32 cycles (from its third cycle) within 32 +-1 (a frequency error over about 6%); the
integrator at 0 or 255 for 4 cycles while unlocked; a lock within 255 cycles. A failed check
starts a new band search (cal_en); a second failure before lock is reached is `cal_fail`.
cal_fail is a safe state: ring and dividers off, the loop held, STATUS state 6, until CMD
calibrate or reset. A standby that comes during the learning restart's pull-in (its sum
started, its lock not yet reached) stops the sum and re-arms the learning: the offset is learned
at the first lock after the wake (that wake itself runs without COMP), not lost until the next
calibration (the branches bench, case 6). A CMD calibrate is never dropped (register map).

### Standby: the gated clock

In standby the loop filter (`jetrelock_lf`: the code, integrator, accumulator, the 19 DAC line
flops and the gain tables) and the reference-domain side of both feedback counters
(`jetrelock_fcnt`: the Gray synchronisers and the converted counts) stop: their clock is `clk`
through the kit's clock-gate cell `sg13g2_lgcp_1` (a latch open while `clk` is low, ANDed with
`clk`; instantiated in `jetrelock_ctrl` under `SYNTHESIS`, and written as that latch and AND in
the RTL that Icarus and Verilator simulate). Its enable `clk_en` is a sequencer flop, low from
SLEEP's second cycle to WAKE's first: the stopped flops take one edge with the loop held as
standby begins and start again at WAKE's second edge, two cycles before the dividers restart,
so the tables and the counters' synchronisers are current before RUN. The synthesis check counts
219 of the 709 flops behind the gate (the build of 2026-12-21 below). What keeps running on the
ungated `clk` in standby: the register port (reads and writes; FINE, BAND and INT read the held
values), the standby synchroniser and the sequencer (the wake request's path, CMD calibrate,
the gain rescale), the lock detector (CMD clear lol), the reset synchroniser, the detector's
three sampling flops and en_div's falling-edge flop. Nothing counts sleep time. The fb domain's
flops stop by themselves (the dividers are off). The branches bench checks that the gated clock
makes no edge over 40 cycles asleep while FINE reads the held code, and the held state through
the wake (case 5). The saving was not measured (no power simulation of the logic was run).

The platform of the stock flow lists `sg13g2_lgcp_1` among its don't-use cells (for its own
mapping); an instantiated one is kept: the flow's synthesis (`make synth`, 2026-12-21) kept the
one instance, and `tclsh benches/logic_gates.tcl -netlist` on that synthesis (in place of the
routed netlist; the kit's cell model of the gate, zero delay) ran its 13 cases with 0 failures,
every log equal to the RTL's (2026-12-21, 97 s). In Icarus the RTL with `SYNTHESIS` defined and
the kit's cell models (the gate, the inverters, the reset buffer) passed the branches bench
(45 checks) and the reset test (0 unknown). Verilator builds the latch-and-AND form (the
co-simulation; it was not given the kit's cell model). The place-and-route flow was not run
with the gate (its clock tree through the gate is not checked).

### The restart's first compared edge

The logic samples the detector 5 ns after the compared edge; the TDC's levels are in place
1.56 ns and the BB-PFD's 0.70 ns after the later of the two edges at slow (the block figures).
A restart releases `en_div` at a rising edge of the reference (the first choice after reset) or
half a cycle later, and the first fb edge comes twake after it: from the rising edge it comes
10 ns - twake early against the compared edge, 3.33 / 1.90 / 0.34 ns at fast / tt / slow, so the
reference edge is the later one and the levels are in place 1.56 ns after it at most; where the
learned offset passes a quarter period (only for twake below 7.5 ns: fast) the release moves to
the falling edge and the fb edge comes twake - 5 ns late, 1.67 ns at fast, under 2.5 ns by that
rule, its levels in place under 4.1 ns after the compared edge. Every compared edge after a
restart thus has its levels in place before the sample at every corner, by these timing
figures. The BB-PFD's own state is another matter: the wake bench (`make bbpfd-wake`,
docs/states.md, schematic, 2026-12-20) found its first decisions after a 2 us standby wrong,
"up" whatever the phase, where fb came back 3.3 or 1.9 ns early (all 8 of the first eight at
every corner; at 0.34 ns early the first alone), because its reference flop was left set through
the standby (docs/failures/bbpfd-wake-stale-reference.md). The detector is now cleared while
en_div is low (circuits/bbpfd.spice: its reset gate takes en_div), every first decision after a
restart is right at the three corners (the sign-off row bbpfd_wake, first edges 4.2 ns early to
2.5 ns late), and the model's detector is two flops with their delayed reset and the same clear
(model/loop_body.cir), so a stale state would show in the model's cold start and relock. en_div leaves the logic through
a select of two flops (the sequencer's rising-edge flop and its copy on the falling edge:
nand2b and o21ai in the routed netlist); the select (div_rise) changes only at a WAKE edge
before the last, where both flops hold 0 and keep it (the rising-edge flop has held 0 since
WAKE began, its falling-edge copy took that 0 half a cycle later; WAKE_N is therefore at least
2), so the dividers' analog reset never sees the select move under a 1 (before, the select
changed in RUN, while both flops held 1: a static hazard). The earlier first choice, the falling
edge, put the first fb edge 4.66 ns late at slow (levels at 6.2 ns, after the sample) and 3.1 ns
late at tt (on the extracted ring's 8.10 ns) until the learning moved it (the design-failure note
"logic: the restart's first edge after the sample").

Frequency counting crosses from `fbclk` into the reference domain through Gray counts:
`jetrelock_fcnt` keeps a binary count and its Gray code (one bit changes an fb edge) in fbclk's
domain and synchronises the Gray word with two flops; a window's count is the difference of
two readings, and the synchroniser's latency cancels. Two of them: fb's rising edges (the band
search and the wake's check) and its falling edges (added to the rising edges' for the trim).
In the product's build en_dco and en_div reset low: the dividers are held in their reset, fb
makes no edge while rst_n is low nor in BIAS after it, and the fb domain's flops (reset by rst_n
itself) leave reset with fbclk still, so their release meets no edge. In a build without the
calibration at reset (CAL_EN 0) fb runs while the logic is held and the release comes at any
time against fb, so the first edges after it may count wrongly; no window depends on them.

Checks in Icarus, run by the logic bench: `tb/jetrelock_cal_tb.sv` (an ideal DCO from the
logic's own codes, no loop: the band search takes the nearer band, the preset within 8 codes of
the known answer, D (28 to 31) and the scaled gains, a target above every band raises cal_fail
and stops the ring; 12 checks, and a "trim:" line for loopsim's test), `tb/jetrelock_regs_tb.sv`
(the register port: 31 checks), `tb/jetrelock_branch_tb.sv` (the failure branches, standby's
held state and stopped clock, the learning re-armed after a standby, a held calibrate, a gain
written after the trim: 45 checks) and `tb/jetrelock_corner_tb.sv` (the calibration against a corner's band
table, checked by measure.logiccheck corner).

## The logic bench

`tclsh benches/logic.tcl` (signoff bench `logic`, no corners). Nine model cases, each a run of
`model/run_model.tcl -table-only` on the design's block figures (model/default.par, then
model/design_tt.par; the cold start also on design_slow.par and design_fast.par) with the
logic's own reset gains and D_NOM (read from the RTL by `measure.loopsim rtl`), checked by
`measure/logiccheck.py`; and Icarus benches of the same RTL:

| case | what | checks |
|---|---|---|
| cold16, cold20, cold24 | reset released with the calibration on at N = 16, 20, 24 (tt) | no cal_fail; the band the sequencer's rule gives for the band table (logiccheck.expected_bands); lock high at the end; the phase locked within 10 us of the release; ring and dividers on |
| cold20_slow, cold20_fast | the same at N = 20 on the slow and fast corners' figures | the same |
| standby | cold start, standby 11 to 12 us with the corner's 10 C change asleep | ring and dividers off and lock low while asleep; the band before the standby the rule's; band and code held; locked within 0.5 us of the wake, the band unchanged |
| freqerr | as standby with +8.0 % asleep (the model's drift input moved by -290 C at tt's -2.76e-4 /C; the wake's check catches over 6.25 %) | the band search runs again after the wake (the band leaves its value, the search's code 128 appears) and the loop locks again |
| lol | cold start, then a 3 ns reference phase step | lol rises, lock falls, the phase locks again within 2 us, lock high at the end |
| calfail | every band at 0.55 of its frequency and gain (the top reaches 1.86 GHz at code 255) | cal_fail rises and stays, ring and dividers off, lock never high |
| registers | tb/jetrelock_regs_tb.sv | 31 checks |
| calibrate | tb/jetrelock_cal_tb.sv | 12 checks |
| branches | tb/jetrelock_branch_tb.sv: a trim count below D_MIN; KP_ACQ written 4095 and saturated after the scale; a code at its rail, twice; the lock timeout, twice (each second failure cal_fail, ring and dividers off); standby's held state and the gated clock stopped; standby during the learning pull-in (learned after the wake); CMD calibrate written in the band search (taken at RUN, once); a gain written after the trim (scaled by R), trim_en cleared and set | 45 checks |
| corner_C_N | tb/jetrelock_corner_tb.sv on corner C's band table (tt, slow, fast) at N = 16, 20, 24: the calibration against an ideal DCO, checked by `measure.logiccheck corner` | no cal_fail; the rule's band; D within 2 of the nearest count of both edges; the preset near the target's code; the gain registers the RTL's; the gains in use exactly measure.loopsim's trimmed gains (6 checks each) |

The checks of what the model's table cannot show (the trim count, the scaled gains, the
integrator and the modulator's accumulator across standby) are Icarus's, on the same RTL. It
prints `cases = 21` and `failures` (failed checks over all cases); a model run or table that
can't be made or read fails its case, an Icarus bench that prints no counts fails the bench.

Run: `signoff sim signoff/jetrelock.toml logic --out build/sim/logic_s6` (2026-12-21, this
build: the en_div select, the reset values, the learning and calibrate repairs, the gain
rescale, the standby clock gate and D_NOM 37; design_tt.par, design_slow.par and
design_fast.par the model bench's blocks of 2026-12-20, bce2624): 21 cases, 0 failures, 110 s
wall (two jobs at once). From its tables: cold start locked 6.622 / 6.592 / 6.592 us after the
release at N = 16 / 20 / 24 at tt (band 1, 2, 4), 5.722 us at slow (band 4), 8.162 us at fast
(band 1); relock 0.183 us after the standby; the lol case locked again 0.743 us after the step;
freqerr locked again 6.943 us after the wake, after a new search. Registers 31 checks,
calibrate 12, branches 45, each 0 failures. The corner cases' trim counts: D 49 / 38 / 27 at
tt, 33 / 25 / 19 at slow, 63 / 51 / 41 at fast (N = 16 / 20 / 24), each within 2 of its nearest
count. The same bench after each of the day's changes before the last gave 21 cases and 0
failures each time, the model's figures unchanged by all but D_NOM (before it: 6.652 us at tt
N = 24, 8.232 us at fast, relock 0.183 us, lol 0.783 us). The reset test (`signoff sim ...
reset`, after each change): 126 outputs checked, 0 unknown. With the fault in
tests/faults/gray_decode_index.patch (the Gray conversion's index slip) applied to a copy of
this build, the bench ran to its end (110 s) with 76 failed checks in 19 of its 21 cases (every
model case but calfail, calibrate 6 of 12, branches 12 of 45, all nine corner cases).


## Co-simulation into ngspice

`tb/jetrelock_cosim.sv` packs the inputs into `din[26:0]` and the outputs into `dout[28:0]`
(vlnggen's shim maps d_cosim port k to bit W-1-k and shifts an int, so a vector holds at most 31
bits; `reg_rdata` is therefore not brought out). Build and include:

    tclsh model/cosim.tcl -out build/logic [-vdd 1.2] [-edge 40e-12] [-tco 150e-12] \
        [-tin 5e-12] [-standby NET] FINE_PRESET=136 BAND_PRESET=4 KP_TRK=246 ...

writes `build/logic/jetrelock_cosim.so` (Verilator, through ngspice's vlnggen script, at most
two build jobs, no machine-specific flags) and `build/logic/jetrelock_logic.inc`, which
instantiates at top level:

- inputs through adc_bridges (threshold vdd/2, delay `-tin`): `ref rstn fb q0 .. q6 up dn`;
  standby from `-standby NET`, else held low; the register port held inactive;
- outputs through dac_bridges (0 .. vdd, edges `-edge`): `b0 b1 b2 t0 .. t14 l0 .. l3 en_dco
  en_div s0 s1 lock lol cal_fail`, with the logic's output delay `-tco` on d_cosim.

Both the model and the transistor loop use this Verilator build: one compiled logic, one port
mapping, and the specification asks for Verilator in the model. The analog decks must bound
the time step near both edges of `ref`: the logic samples the detector on the falling edge and
updates its codes on the rising edge (adc_bridge adds up to one step of delay); the detector
levels are stable at the falling edge, so the step only moves the code update time. Gains are
12-bit (0 .. 4095); a value out of range stops the build. The gains, D_NOM and TRIM_M not given
are the top's own defaults, which cosim.tcl reads from rtl/jetrelock_ctrl.sv (`python3 -m
measure.loopsim rtl`): the wrapper keeps no copy of them. `rstn` may be low from time 0 (the build uses `--x-initial-edge`, see "model: Verilator
reset at time zero").

## Behavioural loop model (model/)

`tclsh model/run_model.tcl [-par FILE ...] [-out DIR] [-scenario step|coldstart|relock|bw]
[-table-only] [-trace] [name=value ...]` reads `model/default.par` (the typical corner's
schematic figures, rounded: the band table, a drift of -850 ppm/C, TDC step 20 ps, centre 2 ps,
the divider's restart offset 0.7 ns, logic delay 150 ps, DAC settling 2 ns, largest time step
50 ps), then each -par FILE (the model bench writes one from its block measurements;
model/design_tt.par, design_slow.par and design_fast.par hold the block figures of each corner
that the logic bench runs on, from the model bench's blocks in the CI script's run of 37e3d50,
each file's header naming its source), builds
the logic for d_cosim, compiles `model/dco_phase.va` with OpenVAF, writes and runs the deck
(`model/loop_body.cir` with the scenario's sources) in ngspice on one thread, and prints the
scenario's figures (measure/model.py):

| scenario | what | figures |
|---|---|---|
| step | the closed-loop bench's start: no calibration, presets 0.3% fast, +100 ps, 45 cycles, gains from the formula at the given KDCO and step (10 ps time step) | lock_cycles, hold_err_steps, start_error_steps, the phase error each cycle |
| coldstart | reset released with the calibration on, gains designed at 1.2 MHz/LSB and 20 ps and trimmed (the logic bench gives the RTL's own reset gains and D_NOM instead) | coldstart_us, spur_dbc |
| relock | coldstart, standby 9 to 10 us with the corner's 10 C change asleep, wake | coldstart_us, spur_dbc (before the standby), relock_us |
| bw | coldstart, then the reference phase-modulated by one TDC step, eleven tones 0.5 to 8 MHz, 0.5 us of settling and at least 2.5 us measured each | bw_mhz, peaking_db (measured from the run) |

Stand-ins (by design of the model): the DCO and divider are one phase-domain state x, the
feedback edges' offset from the reference grid: `dx/dt = -(f - f_target) / f_target` with
`f = (fb_b + kb_b (c - 128)) (1 + tc dT)` (the band's frequency at code 128, its gain, the drift
with a temperature change dT); while `en_div` is low x is held at the divider's restart offset
(the first edge after a restart comes one reference period after it, plus the chain's delay),
and the deck's divider output makes no edge until the next reference edge after `en_div` rose;
the fine code and band are summed from the logic's output nets and low-passed (DAC settling);
the TDC is seven comparators on t(fb) - t(ref), folded at half a reference period, at centre +
(i - 3) step, and the bang-bang detector two flops (one on each edge) with a delayed reset
(trst_bb, twrst_bb: the bbpfd bench's later-edge-to-reset and reset width) and the circuit's
clear on en_div, its sign from the flops' order where the edges lie more than 200 ps apart and
from the measured offset within that, each output sampled by an XSPICE flop on the reference
edge and valid `tdet` later. The reference's phase modulation pm delays the compared
reference edges. The phase error scored is the continuous t(fb) - t(ref) less the centre, in
steps, at each reference edge.

Runs at the defaults (ngspice-45, this build; cold start and relock 12 us of model in 23 s,
bw 42 us in 103 s, one thread):

| run | figure |
|---|---|
| step | lock_cycles 12, hold_err_steps 0.207, start error 5.01 steps |
| coldstart | coldstart_us 6.312 (band 3, preset code 53) |
| relock | relock_us 0.433 after +10 C (-0.85%) asleep; the first compared edge after the wake is 0.7 ns late (35 steps) |
| bw | bw_mhz 3.032, peaking_db 0.526 (the tracking gear after trim) |

The response of the quantised loop is not smooth (|H| -2.40, -2.56, -2.98 dB at 2.0, 2.5 and
3.0 MHz): with a one-step tone the TDC's quantisation and the modulator's dither act on it.

## Synthesis and timing check

`tclsh model/synth_logic.tcl [-out DIR] [-plain]` (Yosys with read_slang and `SYNTHESIS`
defined, adders mapped to Sklansky prefix adders, every flop legalised to the kit's
`sg13g2_dfrbpq`, ABC mapping for delay against the slow Liberty with buffering and sizing, or
with `-plain` ABC with no delay target and no buffering, no latch allowed; then OpenSTA on that
netlist, `model/sta_logic.tcl`: ideal 10 ns clock on `clk` and 3.8 ns on `fbclk`, 5% derate
(late x1.05, early x0.95), slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, every
register-to-register path, the detector's inputs (valid 2 ns after the compared edge) through
the decoder to the sampling flops, setup and hold, the feedback counters' own domain, the Gray
buses into the reference domain, and the reset pins' recovery and removal from the
synchroniser). It fails on a negative setup or hold slack, and where the Gray buses' 20 bits are
not the only paths from fbclk's domain into clk's. Results of this build (2026-12-21, by hand, the RTL with the
standby clock gate and D_NOM 37; the build of 2026-12-20 before them in brackets where it
differs):

| figure | ABC for delay | plain |
|---|---|---|
| cells, of them flops | 9204, 709 (9018, 704) | 8835, 709 (8655, 704) |
| area (typical Liberty's cell areas) | 117 363 um2 (115 755) | 114 685 um2 (113 121) |
| inverters on clock pins | 2 (`sg13g2_inv_2` on clk and on fbclk, the RTL's) | 2 |
| clock gates, flops behind them | 1 `sg13g2_lgcp_1` (the RTL's), 219 | 1, 219 |
| setup slack, slow, worst (the detector's inputs to the sampling flops) | 0.951 ns | 0.951 ns |
| setup slack, slow, worst register-to-register | 1.397 ns (1.350) | 1.190 ns (0.960) |
| setup slack, slow, half-cycle paths alone | 2.293 ns (2.291) | 1.435 ns (1.620) |
| hold slack, slow / fast | 0.277 / 0.118 ns | 0.277 / 0.118 ns |
| setup slack, fast | 3.860 ns (3.855) | 3.457 ns (3.531) |
| the feedback counters at 3.8 ns: setup at slow, hold at fast | 1.788 / 0.158 ns (1.783) | 1.788 / 0.158 ns (1.783) |
| the Gray buses against one feedback period (3.8 ns), slow / fast | 3.264 / 3.581 ns | 3.264 / 3.581 ns |
| the clock gate's enable: setup at slow, hold at fast (hold at slow 0.298) | 9.582 / 0.124 ns | 9.582 / 0.124 ns |
| recovery slack (synchroniser to reset pins), slow | 2.073 ns (2.092) | 2.073 ns (2.092) |
| removal slack, fast | 0.943 ns (0.937) | 0.943 ns (0.937) |

The same check between the changes of that day (the en_div select, the reset values, the
learning and calibrate repairs, the gain rescale, ABC for delay) gave a worst setup slack at
slow of 0.951 to 1.013 ns and a hold slack of 0.118 ns each time: ABC's mapping moves the
figures by a few tens of picoseconds from one build to the next.

Before the sampled index and the constrained Gray bus (the build of 2026-12-19, the detector's
inputs at 1 ns): setup 1.710 ns (the input path 1.724, half-cycle 2.616), and with the inputs at
2 ns in a plain synthesis +0.695 ns. The input path gained 0.26 ns where the one-hot select's
eight flops became three (and lost 0.39 ns to an index in Gray code, which was therefore not
taken: the design-failure note "logic: a sampled one-hot select").

The feedback counters run at most at the DCO's top frequency over 16: band 7 code 255 at fast,
4.196 GHz on the extracted ring (the tuning bench in the CI script's run of 37e3d50), 262 MHz:
their clock is timed at 3.8 ns. The clocks are no longer declared asynchronous groups (which had
left the Gray bus untimed): paths from clk's domain and its inputs into fbclk's are false (the
fb domain's flops take only rst_n, asynchronously), and each Gray bit is constrained to reach
its first synchroniser flop within one feedback period of the edge that launched it
(`set_max_delay 3.8`), so no two bits of a word are more than a period apart when a reference
edge samples them. An earlier build computed the learned offset's quarter-period check in the
same cycle as the offset (a 9 x 12 and a 16 x 10 bit product in series): -3.64 ns at slow; the
check now comes a cycle later.

The half-cycle paths are those from the falling-edge sampling flops (the index's decode and the
8-way selection) to the code registers; the full-cycle ones the eight outcomes' sums. With the
decoder still after the sampling flops the half-cycle path had 0.626 ns here and -3.088 ns in a
plain synthesis (no delay target, no buffering), where one select line drove over 100 gate
inputs. This is a check while designing: no placement, no wires, ideal clocks; the OpenROAD flow
is still to run. Before this pipeline the path from the detector pins to the code registers was
about 10.3 ns at the typical Liberty and 16 ns at the slow one, against 3.9 ns.

## The logic on gates: the routed netlist in the logic bench's Icarus cases

`make logic-gates` (after `make flow`; `tclsh benches/logic_gates.tcl ?-netlist FILE? ?-out
DIR?`, into build/logic_gates; not a sign-off bench) runs the logic bench's Icarus testbenches,
unchanged, on the stock flow's routed netlist (results/.../6_final.v) with the kit's Verilog
cell models (libs.ref/sg13g2_stdcell/verilog), zero delay, and runs each again on the RTL with
the same stimulus: the two logs must be equal line for line (every printed value, every
check's outcome, the time the bench ends), beside each bench's own checks.

How the same testbench drives gates: the script writes a wrapper module named `jetrelock_ctrl`
into the run folder (the RTL top's parameters and ports copied from rtl/jetrelock_ctrl.sv at
each run) and compiles it, the netlists and the cell models in place of rtl/*.sv. The wrapper
instantiates the netlist of the build its parameters name:

| build | netlist | benches |
|---|---|---|
| the product's (every parameter at the RTL's value) | the routed netlist | calibrate, the nine corner cases, the reset test's calibrating instance |
| CAL_EN 0 with BAND_PRESET 5 (the register bench); CAL_EN 0 with KP_ACQ 307, KI_ACQ 328 (the unit bench); CAL_EN 0, BAND_PRESET 5, FINE_PRESET 137, NSEL_PRESET 10 (the reset test's first instance) | the stock flow's synthesis (`make synth` with those parameters as VERILOG_TOP_PARAMS: the same Yosys script and cell mapping as the routed netlist's), not placed or routed: the flow routes the product's build alone | registers, unit, reset |
| any other | none: the case fails at time 0 | |

The calibration and corner benches read registers inside the logic by name (the sequencer's
state, the trim count, the scale ratio, the gain registers and the gains in use). On gates the
wrapper takes them from the routed netlist's own flip-flops, found by the instance names the
synthesis gives them (`REG[i]$_TYPE_`; a register bit that resets to 1 is a kit reset flop
between two inversions, read inverted). Two are the RTL's output functions of registers: the
trim count's clamp (d_meas, from dcnt) and the gains in use (the trimmed gain or the written one,
by `trimmed` and `trim_en`); the wrapper applies the RTL's expression to the netlist's flops. The trimmed
gains' array (kt, four words of 12 bits) is flattened by the synthesis with its element 0 at
the top bits, which the first run (on the flow's synthesis) showed (element order reversed: every gain in use read as its
mirror, the four corner values in reverse order in all nine cases; not a fault of the logic).
A bit that the netlist does not hold fails the run.

Not run on gates: the nine model cases (the logic co-simulated inside the ngspice loop model
through d_cosim, built from the RTL by Verilator; a co-simulation of the netlist was not tried)
and the branches bench
(tb/jetrelock_branch_tb.sv): its checks read the sequencer's new-search decision (recal, a
combinational term that the netlist keeps no net for) and the loop filter's table register
ti[0], whose two low bits the synthesis merged with another table register's and whose high
bits it removed as constants. The unit bench's first section tests the decoder module alone,
an instance of the bench's own, compiled from rtl/jetrelock_perr.sv (RTL); the decoder inside
the logic is the netlist's, and sections 2 to 5 run through it.

Unknowns at reset: the no-reset flops (the detector's three sampling flops, on clk's falling
edge, and the loop filter's gain tables, on every rising edge) start unknown in the cell models
and are left so, neither forced nor initialised. The tables load from the reset gain registers
on the first rising edge, also while reset is held, and the sampling flops on the first falling
edge; the reset test checks all 126 output bits of its two instances for unknowns from 2 ns
(before any clock edge) to 2 us, as on the RTL.

Zero delay: the flow writes no SDF (6_final.spef and the timing reports only), so the
netlist's timing is the flow's static timing (docs/flow.md) and this is a functional check of
the netlist. The clock tree's buffers are zero-delay gates here: a flop whose clock passes more
buffers than its driver's could take the new value in the same time step (a race of the
simulation, not of the silicon), which the comparison with the RTL shows wherever it changes
what a bench prints.

Each log is read by `measure.gatelog` (`bench`: its `checks = N failures = M` line, with the
count of FAIL lines equal to M; `reset`: the outputs checked, 126, and the unknowns;
`compare`: the gates' log against the RTL's); a log that is missing, empty, cut short or
garbled fails its case. The script prints an `ok` or `FAIL` line a check, the netlist's path,
md5 and time, `cases = 13`, `failures` (failed checks over all cases, a case that could not run
counting one) and `wall_s`.

Runs (2026-12-20, this branch's RTL, one thread):

| netlist | cases | failures | wall time |
|---|---|---|---|
| routed: 6_final.v of the stock flow's run of 2026-12-20 from commit 7384dba (its rtl/ and flow/ equal to this branch's; routed 13:37 UTC, netlist md5 a6a5c0f4), copied into build/ | 13 (calibrate, registers, unit, reset, nine corner cases) | 0; every gates' log equal to the RTL's | 144.5 s; 175.6 s in a second run through `make logic-gates` (the machine's other load varying) |
| the flow's synthesis alone in place of the routed netlist (`make synth`, 1_2_yosys.v, md5 c3f3603d) | 13 | 0; every log equal to the RTL's | 156.0 s |
| the routed netlist with the D inputs of the fine code's two LSB flops swapped (a hand-edited copy, to test the bench) | 13 | 4: corner_tt_16, corner_tt_20, corner_slow_16, corner_fast_24, each by the comparison with the RTL alone (preset one code off; the benches' own checks take a few codes) | 146.1 s |

Of the wall time, the three syntheses take about 100 s (26 s of Yosys each, the rest the
flow's make); the gate simulations 2.1 s (calibrate), 1.3 (registers), 1.2 (unit), 2.5 (reset)
and 1.2 to 1.7 s a corner case (13.0 s for the nine), one Icarus process at a time. From the
routed run: the corner cases' bands 1 / 2 / 4 at tt, 2 / 4 / 6 at slow, 1 / 1 / 2 at fast
(N = 16 / 20 / 24) and trim counts D 49 / 38 / 27, 33 / 25 / 19, 63 / 51 / 41, as the RTL's;
the reset test 126 outputs checked, 0 unknown at every check.

The routed netlist's clock tree (counted from `clk` to each flop's clock pin): 655 of the
rising-edge flops behind 7 buffers and 6 behind 6, the five falling-edge flops behind the RTL's
inverter and 7 buffers; fbclk's flops behind 2 (rising) or 3 (the inverter and 2). With zero
delay this is where a race would come from; the comparisons with the RTL showed none.

## Tests

`tests/test_model_loopsim.py` (gain formula and register range at the corners of the design
range, clamp, closed loop against the first-order closed form and for delay and gain
doubling, an unstable loop refused, the decoder with the fold rule, the TDC, the logic model's
first update, modulator duty and lock detector with the same known answers as the RTL bench,
the loop delay, open-loop drift, lock and a flipped sign, the sweep at the design point, lock
figures with unequal values in both orders and numbered from 1 as measure.loop numbers them, a
committed decay case in tests/cases, missing and garbled tables; the RTL's reset gains equal to
the formula's at the design point, a garbled RTL refused, the trim count, the trim's integer
arithmetic with known answers and saturation, and against the RTL in Icarus, the `gains
--trimmed` command), `tests/test_logiccheck.py` (the logic bench's parameter files in order and
garbled, the band the sequencer's rule takes with a tie and a preset's band move, the corner
bench's line passed and failed by each wrong figure, the cold case's band),
`tests/test_model_scripts.py` (scripts refuse bad input),
`tests/test_rtl_reset.py` (Icarus: reset asserted by an edge and released before the first
clock edge, and again with the clock running; no unknown bit of the 63 outputs, presets held
until the first update), `tests/test_rtl_unit.py` (Icarus, 45 known-answer checks: decoder
with the fold rule, the first update's timing (one cycle after the compared edge) and size
and sign, modulator duty, 12-bit registers, CMD leaving CTRL alone, lock, a single outlier,
lol, a preset load while locked). A flipped decoder sign, a doubled acquisition proportional
gain, the fold rule removed and a loss of lock on one outlier were each applied to a copy of
the RTL and each failed the unit bench (7, 2, 2 and 2 failures). `tests/test_gatelog.py` (the
reader of the logs on gates: a passing and a failing log of each kind, unknown outputs with no
FAIL line, the comparison with the RTL's log with one value moved and with a log cut short in
either order; missing, empty, cut-short and garbled logs, counts given twice or disagreeing
with the FAIL lines, all of which must fail).

## Not done

- With the changes of 2026-12-21 (the en_div select, the reset values, the learning and
  calibrate repairs, the gain rescale, the standby clock gate, D_NOM 37): the stock flow's place
  and route (the clock tree through the gate is not checked), `make logic-gates` on a routed
  netlist (run on the flow's synthesis alone), the loop bench's closed loop at any corner (only
  its tuning deck at codes 32 and 224 was run, by a scratch runner), the model bench (its cold
  start, relock and bandwidth rows move with D_NOM), the large-signal sweep with the new
  trimmed gains, and any power figure of the gated clock.

- On gates (the routed netlist, `make logic-gates`): the branches bench and the model cases
  (above, "The logic on gates"); a timing simulation (the flow writes no SDF).
- The timing above is Yosys and OpenSTA with an ideal clock; the routed logic's timing, with
  its clock tree and wires, is the OpenROAD flow's (docs/flow.md).
- The cold-start and relock figures in the sections above come from the model before its
  detector decided after the later edge (docs/failures/model-detector-foresight.md) and before
  the reset gains were redesigned; the model bench's figures of 2026-12-20 (README) replace them
  (relock 0.143 / 0.333 / 0.263 us at tt / slow / fast, hand runs of 1f87ece).
- Lock from a 0.5% start by cycle 20 at TDC steps below the corners' 18 to 22 ps: not re-run at
  the new design point (loopsim: 12 to 17 cycles at the three corners' figures).
- The restart's offset on transistors: the model takes it as the same after a 20 ns stop of
  the dividers and after a standby; no transistor run has checked that.
