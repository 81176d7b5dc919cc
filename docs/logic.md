# jetrelock logic: loop filter, modulator, co-simulation and the behavioural loop

What the logic does in this first cut, how it is built into ngspice, and how its gains were
chosen on the behavioural loop model. Interface conventions (levels, polarities, code formats,
sampling edge) are those of "jetrelock: architecture and interface conventions", section
"Signal conventions"; limits are the specification's.

## Blocks (rtl/)

| module | role |
|---|---|
| `jetrelock_ctrl` | top; ports of the block plan (see "jetrelock: blocks and ports") |
| `jetrelock_perr` | phase-error decoder: count of ones of `tdc_q` minus 3.5, in half steps (`perr2 = 2 count - 7`); where the TDC saturates (count 0 or 7) and the bang-bang detector agrees, +-`SAT_STEPS` steps (default 6) |
| `jetrelock_lf` | proportional-integral filter, Q8.12 fine code, integrator and output clamped to 0 .. 255 + 4095/4096 |
| `jetrelock_dsm` | first-order delta-sigma on the 12 fractional bits (carry adds one LSB), code split into `fine_t` (thermometer from t0) and `fine_l` |
| `jetrelock_lockdet` | window +-2 TDC steps; 8 consecutive samples in it shift acquisition to tracking gains, 16 set `lock`; once locked, 2 consecutive samples outside drop lock and set sticky `lol` |
| `jetrelock_regs` | register block, 8-bit port (map below) |
| `jetrelock_seq` | run / standby: `en_dco`, `en_div` high from reset, low in standby, where the integrator, modulator and band hold. The place of the start-up sequencer, band search, gain trim and standby controller (not written yet); `cal_fail` is 0 until then |

Timing. Every flop is clocked on the falling edge of `clk` (the reference), 5 ns after the
compared edge. The decoder, filter and modulator are combinational from the detector pins to the
code registers, so the detector is sampled and the codes change on that same edge: half a
reference cycle of loop delay, plus clock-to-output and DAC settling. The register port is
synchronous to the same falling edge.

Reset (`rst_n` low, asynchronous) loads every register from the top's parameters, and the loop
tracks from the first falling edge after release. Parameters: `BAND_PRESET` (4), `FINE_PRESET`
(128), `KP_ACQ` (77), `KI_ACQ` (123), `KP_TRK` (41), `KI_TRK` (16), `NSEL_PRESET` (01, /5),
`GEAR_EN` (1), `SAT_STEPS` (6), `LOCK_N` (16), `TRK_N` (8), `LOL_N` (2). They are overridden
per build: `iverilog -P jetrelock_ctrl.FINE_PRESET=140`, or through the co-simulation build
below (`verilator -G`).

Register map (`reg_addr`, 8-bit data; `reg_rdata` registered, valid after the next falling edge):

| addr | name | bits |
|---|---|---|
| 0 | CTRL | [0] loop_en, [1] gear_en, [2] load presets (write 1), [3] clear lol (write 1) |
| 1 | BAND_PRE | [2:0] |
| 2 | FINE_PRE | [7:0], the integrator's preset |
| 3, 4 | KP_ACQ, KI_ACQ | acquisition gains |
| 5, 6 | KP_TRK, KI_TRK | tracking gains |
| 7 | NSEL | [1:0]: 00 /4, 01 /5, 10 /6 (11 is written as 10) |
| 8 | STATUS (ro) | [0] lock [1] lol [2] cal_fail [3] standby [4] trk |
| 9, 10, 11 | FINE, BAND, INT (ro) | present fine code, band, integer part of the integrator |

## Loop gains

One fine LSB held for one reference cycle moves the feedback edge by

    G = KDCO / (N fref^2 step)    TDC steps per LSB per cycle

(1.5 MHz/LSB, N = 20, fref = 100 MHz, step 15 ps: G = 0.5). The filter is `c = Kp e + I`,
`I += Ki e` (e in steps), with `Kp = KP/128` LSB per step and `Ki = KI/2048` LSB per step per
cycle. The loop is fixed by normalised gains alpha = Kp G and beta = Ki G, so

    KP = round(128 alpha / G),   KI = round(2048 beta / G)

which scale with the measured KDCO and TDC step (`python3 -m measure.loopsim gains --kdco ..
--step .. --ndiv .. --fref ..`; the later gain trim scales them the same way).

| gear | alpha | beta | registers at the placeholder figures |
|---|---|---|---|
| acquisition | 0.30 | 0.030 | KP_ACQ 77 (0.60 LSB/step), KI_ACQ 123 (0.060) |
| tracking | 0.16 | 0.004 | KP_TRK 41 (0.32 LSB/step), KI_TRK 16 (0.0078) |

Why two gears: no single linear gain pair met both the bandwidth rows and the lock row (see
the design-failure note "logic: acquisition with one gain set"). The tracking pair sets the
bandwidth and peaking rows; the acquisition pair pulls in the 0.3% offset (2 steps of drift per
cycle at 15 ps) and the 100 ps initial error.

Bandwidth and peaking are estimates from the linear discrete-time loop
(`measure.loopsim.closed_loop`): `e[k+1] = e[k] - G ((1 - d) c[k] + d c[k-1])` with d = 0.5 +
(logic delay + DAC settling + bridge edge) x fref (0.529 in the model run), closed-loop
transfer from reference to DCO phase evaluated on the unit circle, -3 dB point and maximum.
With the tracking gains: 3.57 MHz and 0.92 dB; with the DCO gain 0.8x and 1.25x of the trimmed
value, 2.82 MHz / 1.09 dB and 4.62 MHz / 0.78 dB. They are not yet measured from a simulated
phase-step or sweep of the model.

Large-signal check of the same difference equation with the decoder's quantisation,
saturation and gear shift (`python3 -m measure.loopsim sweep ...`): over DCO gain 0.7x to 1.4x
of the value the gains were set for, and initial errors of -100, -50, 0, +50, +100 ps, with the
DCO 0.3% fast: worst lock 22 cycles, worst hold error 1.36 steps.

## Co-simulation into ngspice

`tb/jetrelock_cosim.sv` packs the inputs into `din[26:0]` and the outputs into `dout[28:0]`
(vlnggen's shim maps d_cosim port k to bit W-1-k and shifts an int, so a vector holds at most 31
bits; `reg_rdata` is therefore not brought out). Build and include:

    tclsh model/cosim.tcl -out build/logic [-vdd 1.2] [-edge 40e-12] [-tco 150e-12] \
        [-tin 5e-12] [-standby NET] FINE_PRESET=124 BAND_PRESET=4 KP_TRK=41 ...

writes `build/logic/jetrelock_cosim.so` (Verilator, through ngspice's vlnggen script, at most
two build jobs, no machine-specific flags) and `build/logic/jetrelock_logic.inc`, which
instantiates at top level:

- inputs through adc_bridges (threshold vdd/2, delay `-tin`): `ref rstn fb q0 .. q6 up dn`;
  standby from `-standby NET`, else held low; the register port held inactive;
- outputs through dac_bridges (0 .. vdd, edges `-edge`): `b0 b1 b2 t0 .. t14 l0 .. l3 en_dco
  en_div s0 s1 lock lol cal_fail`, with the logic's output delay `-tco` on d_cosim.

Both the model and the transistor loop use this Verilator build: one compiled logic, one port
mapping, and the specification asks for Verilator in the model. The analog decks must bound
the time step near the falling edge of `ref`, where the logic samples (adc_bridge adds up to one
step of delay); the detector levels are stable then, so the step only moves the code update
time. `rstn` may be low from time 0 (the build uses `--x-initial-edge`, see "model: Verilator
reset at time zero").

## Behavioural loop model (model/)

`tclsh model/run_model.tcl [-par FILE] [-out DIR] [-trace] [name=value ...]` reads
`model/default.par` (f_target 2.0 GHz, N 20, KDCO 1.5 MHz/LSB, band step 100 MHz, TDC step
15 ps, centre 0, bang-bang offset 0, logic delay 150 ps, DAC settling 100 ps, detector valid
1 ns after the edge, preset 0.3% fast, initial error +100 ps, 45 cycles, largest time step
10 ps), computes the gains from the formula (or takes KP_ACQ=.. etc.), builds the logic with
the presets, compiles `model/dco_phase.va` with OpenVAF, runs `model/loop_body.cir` in ngspice
(one thread) and prints the figures.

Stand-ins: the DCO is a continuous phase integrator (`d phi/dt = f - f_target`, f = f0 +
KDCO (code - code0) + band step (band - band0)); the fine code is summed from the logic's
output nets and low-passed (DAC settling); the feedback is a comparator on sin(2 pi phase / N)
(ideal divide by N); the TDC is seven comparators on t(fb) - t(ref) at centre + (i - 3) step,
and the bang-bang detector one at its offset, each sampled by an XSPICE flop on the reference
edge and valid `tdet` later. The phase error scored is the continuous t(fb) - t(ref) less the
centre, in steps, at each reference edge.

Runs (ngspice-45, this build, about 15 s each including the Verilator build):

| run | lock_cycles | hold_err_steps | bw_mhz | peaking_db |
|---|---|---|---|---|
| default (KDCO 1.5 MHz, 15 ps, +100 ps) | 15 | 1.09 | 3.57 | 0.92 |
| perr0 = -100 ps | 12 | 1.19 | 3.57 | 0.92 |
| perr0 = 0 | 16 | 1.26 | 3.57 | 0.92 |
| KDCO 1.2 MHz, gains from formula | 17 | 1.15 | 3.56 | 0.93 |
| KDCO 1.8 MHz, gains from formula | 16 | 1.14 | 3.58 | 0.97 |
| N = 24 (2.4 GHz), gains from formula | 15 | 1.22 | 3.58 | 0.96 |
| N = 16 (1.6 GHz), gains from formula | 21 | 0.53 | 3.60 | 0.92 |
| KDCO 1.0 MHz, gains left at the 1.5 MHz values | 27 | 1.50 | 2.35 | 1.25 |
| KDCO 2.2 MHz, gains left at the 1.5 MHz values | 15 | 1.29 | 5.63 | 0.69 |

Untrimmed, a DCO gain 1.5x the assumed one puts the estimated bandwidth above the
specification's 5 MHz: the gain trim (not written yet) must scale the gains from the measured
KDCO, as the formula does here.
The residual error once locked (about -0.6 to -1.1 steps) is the quantised limit cycle with the
DSM dither; the slow tracking integrator removes the last static part over tens of cycles.

## Synthesis check

`tclsh model/synth_logic.tcl` (Yosys with read_slang, kit typical Liberty, falling-edge and set
flops legalised to the kit's reset flop with inverters, no latches allowed): 1426 cells, of
them 111 flops, 18 100 um2. The stock OpenROAD flow and its slack are not run yet.

## Tests

`tests/test_model_loopsim.py` (gain formula, closed loop against the first-order closed form,
lock figures with unequal values in both orders, a committed decay case in tests/cases, missing
and garbled tables), `tests/test_model_scripts.py` (scripts refuse bad input),
`tests/test_rtl_reset.py` (Icarus: no unknown output of 63 after reset, presets loaded),
`tests/test_rtl_unit.py` (Icarus, 22 known-answer checks: decoder, first update size and sign,
modulator duty, registers, lock and lol). A flipped decoder sign and a doubled proportional
gain were each applied to a copy of the RTL and failed the unit bench.

## Not done

- Start-up sequencer, coarse band search (fbclk counting), DCO-gain trim, the standby
  controller's wake presets and frequency check, `cal_fail`.
- The self-checking logic bench closed around the model (cold start at N = 16, 20, 24, standby
  and wake, loss of lock, a calibration that can't succeed, register cases), and benches that
  print the `logic` and `reset` figures for signoff.
- Bandwidth and peaking measured from the model's response (they are discrete-time estimates).
- Relock, cold start, jitter and spur figures of the model; the model's parameters taken from
  the block benches at each corner; the comparison with the transistor loop.
- Timing: the combinational path from the detector pins to the code registers has about 4 ns
  (1 ns after the edge to the falling edge); not timed yet in the OpenROAD flow.
