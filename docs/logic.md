# jetrelock logic: loop filter, modulator, co-simulation and the behavioural loop

What the logic does in this first cut, how it is built into ngspice, and how its gains were
chosen on the behavioural loop model. Interface conventions (levels, polarities, code formats,
sampling edge) are those of "jetrelock: architecture and interface conventions", section
"Signal conventions"; limits are the specification's.

## Blocks (rtl/)

| module | role |
|---|---|
| `jetrelock_ctrl` | top; ports of the block plan (see "jetrelock: blocks and ports"); the decoder on the detector's pins and its sampling flops (falling edge), the one clock inversion, the reset synchroniser |
| `jetrelock_perr` | phase-error decoder, combinational on the detector's pins ahead of the sampling flops: count of ones of `tdc_q`; count 1 .. 6: `perr2 = 2 count - 7` half steps; count 0 or 7: the bang-bang sign at +-`SAT_STEPS` steps (default 8), whatever the count says (the fold rule below); eight outcomes numbered `idx` 0 .. 7 |
| `jetrelock_lf` | proportional-integral filter with its modulator, computed ahead: a registered table of the gear in use, the eight possible next states, the 8-way AND-OR selection by the sampled one-hot `sel`, the registered code, integrator, accumulator and DAC lines |
| `jetrelock_dsm` | one outcome: `I + acc +- table entry`, the first-order delta-sigma step (the FI = 17 fractional bits carry into the code), clamps (code 0 .. 255, integrator 0 .. 256 - 2^-17), the split into `fine_t` (thermometer from t0) and `fine_l` |
| `jetrelock_lockdet` | window +-2 TDC steps; `TRK_N` (16) consecutive samples in it shift acquisition to tracking gains, `LOCK_N` (16) set `lock`; `LOL_N` (2) consecutive samples outside drop both and set sticky `lol` if locked; a single sample outside only restarts the count; a preset load or standby clears trk and lock without `lol` |
| `jetrelock_regs` | register block, 8-bit port (map below) |
| `jetrelock_seq` | the start-up sequencer, coarse band search, DCO-gain trim and the standby controller (section "Start-up, calibration and standby"); drives `band`, `en_dco`, `en_div`, `cal_fail`, the loop filter's load and run, and the gains in use |
| `jetrelock_fcnt` | the feedback-edge counter: a 10-bit count and its Gray code in `fbclk`'s domain, two synchroniser flops and the Gray-to-binary conversion in the reference domain |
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
| falling, 5 ns | the decoder's outcome: `sel` one-hot (8 flops) and `perr2` (6), no reset | the detector's pins through the decoder (popcount, saturation choice; `jetrelock_perr`), on levels valid about 1 ns after the later compared edge |
| rising, 10 ns | code, integrator, accumulator, the 19 DAC lines (`b` in `jetrelock_seq`, `t`, `l`), lock detector, registers | from the sampling flops (half a cycle): the 8-way AND-OR selection; from the state registers (a whole cycle): the eight outcomes' sums, modulator, clamps and line decode |
| rising, every cycle | the table of the gear in use, (Kp + Ki) m and Ki m for m = 1, 3, 5, 2S half steps (no reset) | the gain registers, the gear, constant multiples |

The codes and DAC lines thus change one reference cycle after the compared edge whose sample
they answer (plus clock-to-output); with the model's 150 ps logic delay, 100 ps DAC settling
and 40 ps bridge edge the loop delay is 1.029 cycles. The filter's eight possible next states
are computed from the registered state over the whole cycle before the sample; the half cycle
after the sample holds only the selection, the decoder lying ahead of the sampling flops (the
design-failure note "logic: the half-cycle path failed in a plain synthesis"). A straightforward pipeline (sample
on the falling edge, the whole filter to the code registers on the next falling edge) meets
timing too but gives 1.5 cycles of delay, with which no gear-shift PI pair found locks from a
0.5% start and the 0.3% worst case needs 23 cycles (the design-failure note "logic: loop
delay and acquisition").

The DAC lines are flops loaded with the decoded next code, so they change together at one
clock edge and do not glitch between codes. The gear reaches the table one rising edge after
`trk` changes: sample k uses the gear set by the samples up to k - 2 (modelled in loopsim).

One clock inversion: the falling-edge flops (the 14 sampling flops, en_div's retiming flop and
the second reset synchroniser flop) are rising-edge flops clocked by `clk_n = ~clk`. In synthesis (with
`SYNTHESIS` defined) that inversion is the kit's `sg13g2_inv_2` instantiated in the RTL, so
that no flop absorbs it as a falling-edge flop of its own: the synthesis check counts one
inverter on the clock pins (before: 111).

## Reset

`rst_n` low resets every flop at once (asynchronous assert: the synchroniser's flops are reset
by `rst_n` itself, and the rest by their output). The release is synchronised: the first rising
edge of `clk` after `rst_n` rises sets the first synchroniser flop, the falling edge after it
the second, which releases the logic (through a kit `sg13g2_buf_8` in synthesis: the net
reaches about 150 flops within half a cycle); the next rising edge is the first that updates
the codes, from the sample taken on that falling edge. "After reset" is from that rising edge
on. In the loop, `rstn` rising 2 ns before a compared edge: the codes change one cycle after
that edge, answering its sample (the loop bench needs no earlier start). While held and until
that edge the outputs sit at the presets, and `en_dco`, `en_div` are high. The table and the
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
| 1 | CMD (w) | [0] load presets (in RUN; also clears the lock detector, no `lol`), [1] clear lol, [2] calibrate (from RUN, standby or cal_fail); strobes, read 0 |
| 2 | BAND_PRE | [2:0] |
| 3 | FINE_PRE | [7:0], the integrator's and code's preset |
| 4 | NSEL | [1:0]: 00 /4, 01 /5, 10 /6 (11 is written as 10) |
| 5, 6 | KP_ACQ, KI_ACQ | low bytes of the 12-bit acquisition gains |
| 7, 8 | KP_TRK, KI_TRK | low bytes of the 12-bit tracking gains |
| 9 | GAIN_HI_ACQ | [3:0] KP_ACQ[11:8], [7:4] KI_ACQ[11:8] |
| 10 | GAIN_HI_TRK | [3:0] KP_TRK[11:8], [7:4] KI_TRK[11:8] |
| 11 | STATUS (ro) | [0] lock [1] lol [2] cal_fail [3] standby (synchronised) [4] trk [7:5] sequencer state: 0 run, 1 bias and ring start, 2 band search, 3 trim, 4 standby, 5 wake, 6 cal_fail |
| 12, 13, 14 | FINE, BAND, INT (ro) | present fine code, band, integer part of the integrator |
| 15 | DTRIM (ro) | the gain trim's count D (0 before a trim) |

A gain byte takes effect when written (one cycle with a mixed value in a running loop: write
gains with `loop_en` = 0, or accept it). Parameters and defaults: `BAND_PRESET` 4,
`FINE_PRESET` 136, `KP_ACQ` 307, `KI_ACQ` 328, `KP_TRK` 246, `KI_TRK` 262, `NSEL_PRESET` 01
(/5), `GEAR_EN` 1, `SAT_STEPS` 8, `LOCK_N` 16, `TRK_N` 16, `LOL_N` 2, `CAL_EN` 1, `TRIM_EN` 1,
`D_NOM` 15, `SEARCH_M` 64, `TRIM_M` 128 (the co-simulation wrapper's `CAL_EN` default is 0: the
closed-loop bench starts from the presets); overridden per build
(`iverilog -P jetrelock_ctrl.FINE_PRESET=140`, or the co-simulation build's `NAME=VALUE`).

## Loop gains

One fine LSB held for one reference cycle moves the feedback edge by

    G = KDCO / (N fref^2 step)    TDC steps per LSB per cycle

(1.5 MHz/LSB, N = 20, fref = 100 MHz, step 15 ps: G = 0.5). The filter is
`code = DSM(I + Kp e)`, `I += Ki e` (e in steps, I updated in the same cycle). The loop is fixed
by normalised gains alpha = Kp G and beta = Ki G; each 12-bit register has its own scale:

    KP_ACQ = round(2^9 alpha_acq / G)     KI_ACQ = round(2^12 beta_acq / G)
    KP_TRK = round(2^10 alpha_trk / G)    KI_TRK = round(2^16 beta_trk / G)

(`python3 -m measure.loopsim gains --kdco .. --step .. --ndiv .. --fref ..`, which prints these
four `NAME=VALUE` lines and a comment line with G and the gains in LSB; `--clamp-acq` is still
accepted and clamps nothing over the range below). Internally I and the accumulator carry
17 fractional bits; the table entries are `KP_ACQ << 7 + KI_ACQ << 4` and `KI_ACQ << 4`
(acquisition), `KP_TRK << 6 + KI_TRK` and `KI_TRK` (tracking), times 1, 3, 5, 2S, in
2^-17 LSB per half step.

Range: every G from 0.05 to 1.875, that is KDCO 0.3 to 3 MHz/LSB with TDC steps of 10 to
25 ps at N = 16, 20 and 24 (which also covers an extracted ring at 0.45 of the schematic's
gain), gives registers from 66 to 3686 of 4095: no clamping, and at least 1.6% resolution at
the range's corners (tests/test_model_loopsim.py checks the corners).

| gear | alpha | beta | registers at G = 0.5 |
|---|---|---|---|
| acquisition | 0.30 | 0.040 | KP_ACQ 307 (0.600 LSB/step), KI_ACQ 328 (0.080) |
| tracking | 0.12 | 0.0020 | KP_TRK 246 (0.240 LSB/step), KI_TRK 262 (0.0040) |

At the transistor loop's tt figures (15 ps, 1.2 MHz/LSB, N = 20): KP_ACQ 384, KI_ACQ 410,
KP_TRK 307, KI_TRK 328; slow (0.7 MHz/LSB): 658, 702, 527, 562; fast (2.1): 219, 234, 176, 187.

Tracking, estimates from the linear discrete-time loop at the delay of 1.029 cycles
(`measure.loopsim.closed_loop`; not a simulated response): 2.73 MHz and 0.86 dB at the gain
the registers were set for; 1.85 MHz / 1.13 dB at 0.7x, 2.13 / 1.02 at 0.8x, 3.59 / 0.73 at
1.25x, 4.17 / 0.67 at 1.4x: within the specification's 1.5 to 5 MHz and 1.5 dB over 0.7 to
1.4. (The acquisition gear alone: 12.4 MHz, 3.6 dB; it acts only until the gear shift.)

Large-signal check (`python3 -m measure.loopsim sweep ...`, `measure.loopsim.acquire`): the
loop through an integer model of the logic as written (decoder with the fold rule, the table's
one-edge gear lag, the lock detector's counting with its single-outlier rule, modulator,
clamps), at the model's delay, over DCO gain 0.7, 0.85, 1.0, 1.2, 1.4 of the value the gains
were set for and initial errors of +-100, +-50, 0 ps:

| TDC step | KDCO (MHz/LSB) | 0.3% fast: worst lock, hold error | 0.5% fast |
|---|---|---|---|
| 15 ps | 1.5 | 14 cycles, 0.77 steps | 32, 3.55 |
| 15 ps | 0.7, 1.2, 2.1 | 14, 15, 20 | 32, 32, 32 |
| 18 ps | 0.7 .. 2.1 | 14 .. 18 | 26 .. 27 |
| 12 ps | 0.7 .. 2.1 | 23 .. 28 | 42 (not held) |
| 10 ps | 0.7 .. 2.1 | 30 .. 35 | never |
| 25 ps | 0.7 .. 2.1 | 13 .. 20 | 13 .. 14 |

At 15 ps the specification's row (0.3%, lock by cycle 30, held to 45) holds with 10 cycles of
margin at the worst DCO-gain error, and the aim of cycle 20 is met; the 0.5% start locks by
cycle 32 (the aim of 20 is not met). With small TDC steps the 0.3% offset is a drift of 2.5
(12 ps) to 3 (10 ps) steps a cycle, close to the TDC's own range, and the margin goes. The
loopsim and the model agree cycle for cycle on the lock cycles of the seven cases run in both
(table below), which checks loopsim's model of the logic against the compiled RTL.

Why two gears: no single linear pair meets both the bandwidth rows and the lock row (see the
design-failure note "logic: acquisition with one gain set"); the tracking pair sets the
bandwidth and peaking rows.

## Start-up, calibration and standby

`jetrelock_seq` (states and checks in its header). From reset with `cal_en`:

| step | cycles | what |
|---|---|---|
| BIAS | 8 | ring and dividers off: the bandgap and the DAC's bias settle |
| RING | 4 | ring and dividers on: the ring starts, the level shifter's bias and the counter settle |
| band search | 4 x (5 + 64) | successive approximation over the band bits at fine code 128: fb edges counted over 64 reference cycles after 5 cycles of settling (2 of DAC settling, 3 of the counter's crossing); a trial is kept when its count is at most 64 (at or below the target); the last trial not kept is always the kept band + 1, so the band whose count lies nearer 64 is taken; where no trial is kept, band 0 is counted too (one more window) |
| trim | 2 x (5 + 128) | counts cl, ch at fine codes 32 and 224 over 128 cycles: D = ch - cl (counts per 192 LSB) is proportional to KDCO / (N fref), which sets the loop gain whatever N; the preset p = 32 + 192 (128 - cl) / D; outside 8 .. 247 the band moves once toward it and the trim runs again; a p outside 0 .. 255 after that, or D < 2, is `cal_fail` |
| scale | about 40 | with `trim_en`, each gain in use is its register times D_NOM / D (R = 256 D_NOM / D by the divider, then one multiplier four times, saturated at 4095); D_NOM = 15 is the count at the design gain (1.2 MHz/LSB at 2.0 GHz, N = 20: 128 x 192 x 1.2 MHz / 2.0 GHz = 14.7) |
| restart | 3 | the preset loaded, the dividers restarted (as after a wake) |
| acquisition, tracking | | RUN: the loop from the preset; lock, gear shift and lock detector as before |
| learning restart | tens | after the first lock, the dividers restarted once more with the ring at the locked frequency, and the fine code summed over the pull-in to the next lock: the restart's offset A in LSB-cycles (the sequencer's header, "The restart's phase offset"); where it exceeds a quarter period the release moves to the other clock edge and A is learned again |

About 560 cycles from reset release to the loop's start, and the cold start's lock after the
learning restart: 8.19 / 8.46 us at tt / slow in the model (the model bench on the drawn DCO's extraction, the CI script's
clean-clone run of 37e3d50; 6.75 / 8.94 / 7.33 us at tt / slow / fast before the ring's redesign). One count of the trim is
1/128 of the frequency: with the redesigned ring's gain (1.47 / 1.00 / 2.05 MHz per LSB at 2.0 GHz on the extraction) the formula 128 x 192 x kdco / 2.0 GHz gives D
about 18 at tt, 12 at slow and 25 at fast (6 to 4% a count; 12 to 15 at tt and 8 at slow before); the trim's
error is within about two counts, which moves the bandwidth by the same share (the model's
bandwidth rows judge the result).

Standby: `standby` passes two synchroniser flops; in RUN it sends the sequencer to SLEEP: ring
and dividers off, the loop held (integrator, modulator, band and codes keep their values). On
release, WAKE turns the ring on with the held codes for 2 cycles, then the dividers restart at
the learned clock edge (the counter leaves reset with `en_div`; its first edge comes a fixed
delay later, 6.4 to 9.7 ns over the corners), COMP adds the learned offset A to the code over a
few cycles (at most 96 LSB a cycle), and RUN's first sample is then within a few TDC steps
plus the drift while asleep. After a wake
(and a calibration) RUN checks: the fb edges over 32 cycles (from its third cycle) within 32 +-1
(a frequency error over about 6%); the integrator at 0 or 255 for 4 cycles while unlocked; a
lock within 255 cycles. A failed check starts a new band search (cal_en); a second failure
before lock is reached is `cal_fail`. cal_fail is a safe state: ring and dividers off, the loop
held, STATUS state 6, until CMD calibrate or reset.

Frequency counting crosses from `fbclk` into the reference domain through a Gray count:
`jetrelock_fcnt` keeps a binary count and its Gray code (one bit changes a fb edge) in fbclk's
domain and synchronises the Gray word with two flops; a window's count is the difference of
two readings, and the synchroniser's latency cancels.

Checks in Icarus: `tb/jetrelock_cal_tb.sv` (an ideal DCO from the logic's own codes, no loop:
the band search takes the nearer band, the preset within 14 codes of the known answer (one count of the trim), D and the
scaled gains, a target above every band raises cal_fail and stops the ring; 12 checks) and
`tb/jetrelock_regs_tb.sv` (the register port: 31 checks), both run by the logic bench.

## The logic bench

`tclsh benches/logic.tcl` (signoff bench `logic`, no corners): seven cases closed around the
behavioural model at its typical parameters (model/default.par), each a run of
`model/run_model.tcl -table-only` checked by `measure/logiccheck.py`, and two Icarus benches:

| case | what | checks |
|---|---|---|
| cold16, cold20, cold24 | reset released with the calibration on at N = 16, 20, 24 | no cal_fail; lock high at the end; the phase locked within 10 us of the release; ring and dividers on |
| standby | cold start, standby 11 to 12 us with a 10 C change asleep | ring and dividers off and lock low while asleep; band and code held; locked within 0.5 us of the wake, the band unchanged |
| freqerr | as standby with a +6.8 % change asleep (the model's drift input moved by -80 C) | the band search runs again after the wake (the band leaves its value, the search's code 128 appears) and the loop locks again |
| lol | cold start, then a 3 ns reference phase step | lol rises, lock falls, the phase locks again within 2 us, lock high at the end |
| calfail | every band at 0.6 of its frequency (the top reaches 1.93 GHz) | cal_fail rises and stays, ring and dividers off, lock never high |
| registers | tb/jetrelock_regs_tb.sv | 31 checks |
| calibrate | tb/jetrelock_cal_tb.sv | 12 checks |

It prints `cases = 9` and `failures` (failed checks over all cases); a model run or table that
can't be made or read fails the bench. A run by hand (2026-12-19, this build): 9 cases,
0 failures, 300 s on one thread. The fault in tests/faults/gray_decode_index.patch (the Gray
conversion's index slip) fails 6 of the calibrate case's 12 checks in Icarus.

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
12-bit (0 .. 4095); a value out of range stops the build. `rstn` may be low from time 0 (the build uses `--x-initial-edge`, see "model: Verilator
reset at time zero").

## Behavioural loop model (model/)

`tclsh model/run_model.tcl [-par FILE ...] [-out DIR] [-scenario step|coldstart|relock|bw]
[-table-only] [-trace] [name=value ...]` reads `model/default.par` (the typical corner's
schematic figures, rounded: the band table, a drift of -850 ppm/C, TDC step 20 ps, centre 2 ps,
the divider's restart offset 0.7 ns, logic delay 150 ps, DAC settling 2 ns, largest time step
50 ps), then each -par FILE (the model bench writes one from its block measurements), builds
the logic for d_cosim, compiles `model/dco_phase.va` with OpenVAF, writes and runs the deck
(`model/loop_body.cir` with the scenario's sources) in ngspice on one thread, and prints the
scenario's figures (measure/model.py):

| scenario | what | figures |
|---|---|---|
| step | the closed-loop bench's start: no calibration, presets 0.3% fast, +100 ps, 45 cycles, gains from the formula at the given KDCO and step (10 ps time step) | lock_cycles, hold_err_steps, start_error_steps, the phase error each cycle |
| coldstart | reset released with the calibration on, gains designed at 1.2 MHz/LSB and 20 ps and trimmed | coldstart_us, spur_dbc |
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
(i - 3) step, and the bang-bang detector one at its offset, each sampled by an XSPICE flop on the
reference edge and valid `tdet` later. The reference's phase modulation pm delays the compared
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

`tclsh model/synth_logic.tcl [-out DIR]` (Yosys with read_slang and `SYNTHESIS` defined, adders
mapped to Sklansky prefix adders, every flop legalised to the kit's `sg13g2_dfrbpq`, ABC mapping
for delay against the slow Liberty with buffering and sizing, no latch allowed; then OpenSTA
on that netlist, `model/sta_logic.tcl`: ideal 10 ns clock on `clk`, 5% derate (late x1.05,
early x0.95), slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, every register-to-register
path, the detector's inputs (valid 1 ns after the compared edge) through the decoder to the
sampling flops, setup and hold, and the reset pins' recovery and removal from the
synchroniser). It fails on a negative setup or hold slack. Result of this build
(2026-12-19):

| figure | value |
|---|---|
| cells, of them flops | 8963, 666 (`sg13g2_dfrbpq_1`) |
| area (typical Liberty's cell areas) | 112 780 um2 (the band search, trim and learned offset's arithmetic: two multipliers, a divider, the counters; the loop path of the last build was 49 076) |
| inverters on clock pins | 1 (`sg13g2_inv_2`, the RTL's one inversion) |
| setup slack, slow, worst register-to-register | 1.710 ns (a full-cycle path) |
| setup slack, slow, half-cycle paths alone | 2.616 ns |
| setup slack, slow, the detector's inputs to the sampling flops | 1.724 ns |
| hold slack, slow / fast | 0.277 / 0.118 ns |
| setup slack, fast | 3.996 ns |
| recovery slack (synchroniser to reset pins), slow | 2.204 ns |
| removal slack, fast | 0.902 ns |

The feedback counter's domain is timed with a 3.9 ns clock on fbclk (the DCO's top frequency
over 16 at the fast corner), asynchronous to clk. An earlier build computed the learned
offset's quarter-period check in the same cycle as the offset (a 9 x 12 and a 16 x 10 bit
product in series): -3.64 ns at slow; the check now comes a cycle later.

The half-cycle paths are those from the falling-edge sampling flops (the 8-way selection) to
the code registers; the full-cycle ones the eight outcomes' sums. With the decoder still after
the sampling flops the half-cycle path had 0.626 ns here and -3.088 ns in a plain synthesis
(no delay target, no buffering), where one select line drove over 100 gate inputs. This is
a check while designing: no placement, no wires, ideal clock; the OpenROAD flow is still to
run. Before this pipeline the path from the detector pins to the code registers was about
10.3 ns at the typical Liberty and 16 ns at the slow one, against 3.9 ns.

## Tests

`tests/test_model_loopsim.py` (gain formula and register range at the corners of the design
range, clamp, closed loop against the first-order closed form and for delay and gain
doubling, an unstable loop refused, the decoder with the fold rule, the TDC, the logic model's
first update, modulator duty and lock detector with the same known answers as the RTL bench,
the loop delay, open-loop drift, lock and a flipped sign, the sweep at the design point, lock
figures with unequal values in both orders, a committed decay case in tests/cases, missing and
garbled tables), `tests/test_model_scripts.py` (scripts refuse bad input),
`tests/test_rtl_reset.py` (Icarus: reset asserted by an edge and released before the first
clock edge, and again with the clock running; no unknown bit of the 63 outputs, presets held
until the first update), `tests/test_rtl_unit.py` (Icarus, 45 known-answer checks: decoder
with the fold rule, the first update's timing (one cycle after the compared edge) and size
and sign, modulator duty, 12-bit registers, CMD leaving CTRL alone, lock, a single outlier,
lol, a preset load while locked). A flipped decoder sign, a doubled acquisition proportional
gain, the fold rule removed and a loss of lock on one outlier were each applied to a copy of
the RTL and each failed the unit bench (7, 2, 2 and 2 failures).

## Not done

- The OpenROAD flow (placement, clock tree, wires): the timing above is Yosys and OpenSTA
  with an ideal clock.
- Relock within 0.5 us at the slow corner (0.543 us; docs/failures/model-relock-slow.md).
- Lock from a 0.5% start by cycle 20 (loopsim's worst is 32 at 15 ps), and margin at TDC steps
  below 15 ps (worst 23 to 28 cycles at 12 ps, 30 to 35 at 10 ps, from 0.3%).
- The restart's offset on transistors: the model takes it as the same after a 20 ns stop of
  the dividers and after a standby; no transistor run has checked that.
