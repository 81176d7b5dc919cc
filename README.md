# jetrelock

jetrelock is an 8-phase all-digital PLL clock IP on IHP SG13G2 for the transmitter and receiver
of an automotive CMOS image-sensor serial link: 2.0 GHz (also 1.6 and 2.4 GHz) from a 100 MHz
reference. A 4-stage CML ring DCO of npn13G2 pairs, tuned by a segmented tail-current DAC, gives
eight phases through AC-coupled CMOS buffers; a bang-bang PFD beside a 7-cell Vernier TDC
compares the reference with the feedback from CML dividers and a CMOS counter; SystemVerilog
logic closes the loop with a proportional-integral filter and a first-order delta-sigma
modulator on the fine LSBs, and calibrates itself: a start-up sequencer, a coarse band search
and a DCO-gain trim by counting feedback edges, lock and loss-of-lock detection, registers, and
a standby controller that holds every code and relocks on wake.

```
 ref (100 MHz) ─┬───────────► tdc ── q0..q6 (7-bit thermometer) ──┐
                └───────────► bbpfd ── up, dn ────────────────────┤
          fb ──┬─► tdc, bbpfd, logic's fbclk                       ▼
               │        logic (SystemVerilog, clocked by ref): phase-error decoder, its outcome
               │        registered on ref's falling edge, PI loop filter (two gears), 1st-order
               │        DSM on the fine LSBs, lock detector, start-up sequencer, band search,
               │        gain trim, standby, registers; codes registered on ref's rising edge
               │                                 │ b0..b2 t0..t14 l0..l3   en_dco  en_div s0 s1
   bgr ── ib_dac ──► dco_dac ◄─────────────────┘ (each through a kit buffer cell)
      └── ib_div ─┐     │ itune, ineg (main and cross-coupled tail currents)
                  │     ▼
                  │    dco: 4-stage CML ring, npn13G2 pairs, rppd loads, 8 phases, tail
                  │         switches (en_dco), 8 AC-coupled inverter buffers ──► clk0..clk7
                  │     │ divp, divn
                  └──► cml_div2 ──► cml_div2 ──► cml2cmos ──► div456 (/4 /5 /6) ──► fb
                       2.0 GHz      1.0 GHz      500 MHz      500 MHz CMOS          100 MHz
```

## Results

Figures from the CI script's run on a clean clone of commit b26e37d, 2026-12-19 (`bash
.ci/run`, which runs `signoff run signoff/jetrelock.toml`), unless the source says otherwise;
the source of each is tagged. The model and block rows came out the same as in the run of the
commit before (e9b9932): the logic's change since is a retiming of the decoder, with the same
function and latency, and the circuits are unchanged.

| row (the specification's) | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lock at 2.0 GHz from preset codes 0.3% fast and +100 ps, reference cycles | <= 30 | 10 | 10 | 11 | transistors (closed loop) |
| largest phase error over the last 15 of 45 cycles, TDC steps | <= 2 | 0.29 | 0.37 | 0.38 | transistors (closed loop) |
| power locked at 2.0 GHz, both supplies, mW | <= 30 | 13.81 | | | transistors (closed loop) |
| model against transistors, largest difference over the 45-cycle step response, % of peak | <= 20 | 10.98 | 8.29 | 15.05 | model against transistors |
| cold start with band search and gain trim, us | <= 10 | 6.75 | 9.01 | 7.37 | model |
| relock from standby after 10 C, us | <= 0.5 | 0.383 | 0.603 (unmet) | 0.153 | model |
| closed-loop bandwidth after trim, MHz | 1.5 to 5 | 3.20 | 1.92 | 3.39 | model (reference phase modulation) |
| peaking after trim, dB | <= 1.5 | 0.31 | 0.22 | 0.49 | model |
| random jitter 10 kHz to 50 MHz at 2.0 GHz, no trim, ps rms | <= 10 at slow | 8.28 | 9.50 | 9.12 | model **estimate** (noise budget) |
| reference spur (stretch), dBc | <= -35 | -40.5 | -42.4 | -41.9 | model |
| lowest DCO frequency, GHz | <= 1.6 | 1.223 | 1.002 | 1.395 | schematic (not yet extracted) |
| highest DCO frequency, GHz | >= 2.4 | 3.216 | 2.464 | 4.074 | schematic (not yet extracted) |
| least adjacent band overlap, % | >= 15 | 20.7 | 21.1 | 20.8 | schematic (not yet extracted) |
| mean TDC step, ps | 10 to 25 | 20.11 | 22.04 | 18.05 | schematic |
| TDC code monotonic (up and down sweeps) | 1 | 1 | 1 | 1 | schematic |
| TDC step under mismatch (10 samples at tt), ps | 10 to 25 | 18.05 to 22.11, monotonic in every sample | | | schematic |
| divider chain's highest input, GHz (from 1.0 GHz, at the DCO's least swing) | >= 2.4 | >= 4.0 | >= 4.0 | >= 4.0 | schematic (sweep top 4.0) |
| logic bench: failed checks, cases | 0, >= 8 | 0, 9 | | | model around the logic, and Icarus |
| logic outputs unknown after reset | 0 | 0 of 126 | | | Icarus |

The model rows moved a little with the model's fix after that run (the held phase without a
jump, docs/failures/model-pin-discontinuity.md; `signoff sim signoff/jetrelock.toml model` by
hand at tt and slow, 2026-12-19): cold start 6.80 / 8.96 us, relock 0.383 / 0.543 us (slow
still unmet), bandwidth 3.32 / 2.15 MHz, peaking 0.33 / 0.23 dB, rj 8.28 / 9.50 ps, spur
-40.05 / -40.37 dBc (tt / slow); at fast, in the spec stage of a clean-clone run of 884f12c
(the same figures at tt and slow): 7.33 us, 0.143 us, 3.57 MHz, 0.44 dB, 9.12 ps, -41.94 dBc.

Times (that run, each ngspice run on one thread, the corners' benches sharing the 8 cores with
hand runs of the model bench and of probe decks): the loop bench took 68.1 minutes at tt, 62.4 at slow and 91.3
at fast, against the 15 asked at tt: it evaluates about 750 devices at about 16 us each every
Newton iteration, 540 to 710 iterations a simulated ns, for 45 cycles and a 42 ns pre-run
(docs/failures/loop-step-frequency-error.md); the model bench 16 to 28 minutes a corner; the
logic bench about 7. The spec stage took 91 minutes (the fast corner's loop bench, slowed by
the hand runs beside it: its 42 ns pre-run took 273 s, its 493 ns run 4894 s), the fault
stage 19 (its faults run side by side), and the whole of `.ci/run` 112 minutes, against the 60
asked; at its pre-run's pace (4.6 to 6.5 s a simulated ns in two clean-clone runs) the fast
corner's 493 ns run alone takes 38 to 53 minutes.

Unmet or not built (each in `signoff/pending` with its reason): relock at the slow corner
(the DCO's drift of 1.2 % for 10 C there, three recorded attempts:
docs/failures/model-relock-slow.md), the eight phases' spacing and the drawn DCO, the logic's
OpenROAD flow (setup and hold slack, route DRC, antenna), and the layout's fault. The tuning
rows are met on the schematic at every corner; the specification holds them on the extracted
DCO, which is not drawn yet. Faults in place: the logic's Gray-count index slip (logic bench),
the TDC latch's swapped set and clear (the TDC's monotonic row), and the ring's load resistors
entered 8 um long instead of 9 (the jitter row at slow: 10.25 ps against 10, a hand run of the
model bench in a patched copy). In that CI run the TDC fault was caught; the logic's was not,
because the model's transient stopped in one of its cases (a crash is no catch): the model's
held phase now has no jump (docs/failures/model-pin-discontinuity.md), and the faulty case runs
to its end (hand runs); the ring-load fault came after that run.

![lock transient at tt, slow and fast](docs/lock_corners.png)

The picture is drawn by `measure/plot_corners.py` from that run's per-cycle phase errors at tt,
slow and fast (transistors, solid) and the model's from the same start (dashed).

Every figure names the run that made it and whether it comes from the transistors (the closed
loop or a block bench on the kit's devices), the schematic (a block's netlist with junction areas
and estimated wire loads), an extracted layout, or the model. Nothing is drawn yet, so no figure
is extracted. The datasheet (docs/datasheet.md) has the block figures behind these rows.

## Integration

Ports (circuits/pll.spice, the logic's top rtl/jetrelock_ctrl.sv; the block plan's list with
the changes in docs/architecture.md):

| port | what |
|---|---|
| `vdd`, `vcc`, `vss` | 1.2 V CMOS, 2.5 V HBT and sg13_hv blocks, ground; each 5% either way |
| `ref` | 100 MHz 1.2 V CMOS reference; also the logic's clock `clk` |
| `clk0` .. `clk7` | the eight phases, 1.2 V CMOS, 45 degrees apart |
| `rst_n` | the logic's reset, asynchronous assert, synchronised release |
| `standby` | asynchronous input: ring and dividers off, every code held |
| `reg_en`, `reg_we`, `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_rdata[7:0]` | the register port, synchronous to `ref` |
| `lock`, `lol`, `cal_fail` | status: locked (16 reference cycles within +-2 TDC steps), sticky loss of lock, calibration failed |

Registers (docs/logic.md, "Register map"): CTRL (loop_en, gear_en, cal_en, trim_en), CMD (load
presets, clear lol, calibrate), presets of band and fine code, N select (00 /4, 01 /5, 10 /6),
four 12-bit loop gains, and read-only STATUS (lock, lol, cal_fail, standby, gear, sequencer
state), FINE, BAND, INT (integrator), DTRIM (the trim's count).

Start-up: release `rst_n` with `ref` running. With cal_en (the reset value), the sequencer
holds the ring and dividers off for 8 cycles (bias), starts them, searches the band for the
selected N (fb edges counted over 64 cycles a trial), trims the DCO gain (two 128-cycle counts
at fine codes 32 and 224: the fine preset and the gains' scale), restarts the dividers, locks,
then restarts them once more to learn the restart's phase offset, and locks again: `lock` rises
about 7 to 9 us after the release (model, every corner). After a change of N, write CMD
calibrate. Standby: raise `standby` (asynchronous; two synchroniser flops): the ring and
dividers stop and every code holds; on release the ring restarts on the held codes, the
dividers restart at the learned edge, the learned offset is taken out, and the loop relocks;
a frequency error beyond the held codes' reach (the fb count over 32 cycles off by more than
one, or the integrator at its end) starts a new band search. `cal_fail` means that the band
search or the trim could not place the target in the DCO's range (or a new search after a
frequency error failed as well): the ring and dividers are off and the logic waits for CMD
calibrate or reset.

## Set-up and use

On a fresh machine of this kind (Debian with the open-source EDA tools and the IHP SG13G2 kit
under `$PDK_ROOT`), from the project's root:

    make lock-tt      # the main job: the closed loop on transistors at the typical corner
    make test         # the tests: pytest, then signoff run on each configuration

Both install the Python packages they need (requirements.txt). `make pytest` runs the
measurement code's tests alone; `.ci/run` is what CI runs (it installs what is missing, then
calls `make test`).

## Sign-off

The project needs the installed command `signoff` (read `signoff help`): it is the project's
sign-off, and the project writes no runner, parser or judge of its own for what it checks. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list. The locked corners and rows are in
`signoff/jetrelock.limits.toml`, an equal copy of the locked limits, which
`signoff/jetrelock.toml` includes with the benches (`signoff/benches/*.toml`).

## Layout of the project

| folder | what |
|---|---|
| circuits/ | one block a file, hand-written SPICE; `pll.spice` wires them |
| benches/ | ngspice decks of the block benches; `loop.tcl`, the closed-loop bench |
| rtl/, tb/ | the logic (SystemVerilog) and its benches and co-simulation wrapper |
| model/ | the behavioural loop: Verilog-A DCO, loop deck, co-simulation build |
| measure/ | measurement code (Python), with tests/ (pytest) |
| signoff/ | the sign-off configuration, the locked limits copy, `pending` |
| docs/ | architecture, logic notes, design-failure notes (docs/failures/), datasheet |

## Tools

ngspice 45 (with d_cosim), Verilator, Icarus Verilog, OpenVAF, Yosys, Tcl 8.6, Python 3 with
numpy, matplotlib and pytest, the IHP SG13G2 kit, and `signoff`.
