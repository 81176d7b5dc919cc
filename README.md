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
                  │    dco (drawn): 4-stage CML ring, npn13G2 pairs, rppd loads, 8 phases,
                  │         tail switches (en_dco), 8 AC-coupled inverter buffers ──► clk0..clk7
                  │     │ divp, divn
                  └──► cml_div2 ──► cml_div2 ──► cml2cmos ──► div456 (/4 /5 /6) ──► fb
                       2.0 GHz      1.0 GHz      500 MHz      500 MHz CMOS          100 MHz
```

## Results

Two runs of 2026-12-20 give these figures; each figure says which:
- **CI** — the CI script's run on a clean clone of commit debd25f (`bash .ci/run`, which runs
  `signoff run` on signoff/dco.toml and signoff/jetrelock.toml). Its benches simulated the drawn
  DCO's extraction with the parallel MOSFET fingers merged, a netlist since withdrawn from the
  sign-off because three of its decks lost their operating point on it (tuning at slow; the noise
  budget at tt and slow; docs/failures/dco-merged-extraction-op.md). It ended SIGNOFF FAIL: for
  those decks, and for model_agreement at fast (below).
- **hand** — `signoff sim signoff/jetrelock.toml BENCH --corner C` on commit 1f87ece, which
  simulates the unmerged extraction that the sign-off now uses: tuning at slow, the model bench
  at tt, slow and fast, and the loop bench at fast.

| row (the specification's) | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lock at 2.0 GHz from preset codes 0.3% fast and +100 ps, reference cycles | <= 30 | 10 | 11 | 10 (hand: 9) | transistors (closed loop, DCO extracted), CI |
| largest phase error over the last 15 of 45 cycles, TDC steps | <= 2 | 0.25 | 0.67 | 0.28 (hand: 0.28) | transistors, CI |
| power locked at 2.0 GHz, both supplies, mW | <= 30 | 16.46 | 13.37 (not a row) | 20.14 (not a row; hand) | transistors, CI |
| model against transistors, largest difference over the 45-cycle step response, % of peak | <= 20 | 9.10 | 9.00 | **20.81** (hand: 17.41) | model against transistors, CI |
| cold start with band search and gain trim, us | <= 10 | 6.59 | 5.67 | 8.23 | model, hand |
| relock from standby after 10 C, us | <= 0.5 | 0.143 | 0.333 | 0.263 | model, hand |
| closed-loop bandwidth after trim, MHz | 1.5 to 5 | 2.73 | 3.00 | 3.37 | model (reference phase modulation), hand |
| peaking after trim, dB | <= 1.5 | 0.52 | 0.28 | 0.45 | model, hand |
| random jitter 10 kHz to 50 MHz at 2.0 GHz, no trim, ps rms | <= 10 at slow | 9.31 | **9.37** | 9.98 (not a row) | model **estimate** (noise budget), hand |
| reference spur (stretch), dBc | <= -35 | -36.6 | -39.9 | -39.5 | model, hand |
| lowest DCO frequency, GHz | <= 1.6 | 1.018 | 0.954 | 1.015 | extracted (tuning bench); tt, fast CI, slow hand |
| highest DCO frequency, GHz | >= 2.4 | 3.387 | 2.651 | 4.196 | same |
| least adjacent band overlap, % | >= 15 | 21.63 | 21.41 | 21.43 | same |
| adjacent phase spacing error at 2.0 GHz, no trim, every mismatch sample, ps | <= 5 | 3.63 to 10.83 over 10 samples (**unmet**; the merged netlist, CI); 3.39 to 10.59 on the unmerged one (CI script's run of 37e3d50, 2026-12-19) | | | extracted (phases bench) |
| mean TDC step, ps | 10 to 25 | 20.15 | 22.88 | 18.18 | schematic, CI |
| TDC code monotonic (up and down sweeps) | 1 | 1 | 1 | 1 | schematic, CI |
| TDC step under mismatch (10 samples at tt), ps | 10 to 25 | 18.24 to 22.23, monotonic in every sample | | | schematic, CI |
| divider chain's highest input, GHz (from 1.0 GHz, at the DCO's least swing) | >= 2.4 | >= 2.8 | >= 2.8 | >= 2.8 | schematic (sweep top 2.8), CI |
| logic bench: failed checks, cases | 0, >= 8 | 0, 21 | | | model around the logic, and Icarus, CI |
| logic outputs unknown after reset | 0 | 0 of 126 | | | Icarus, CI |
| routed logic's worst setup slack, slow and fast Liberty, 5% derate, ns | >= 0 | +0.802 (slow) | | | OpenROAD flow, CI |
| routed logic's worst hold slack, ns | >= 0 | +0.113 (fast) | | | OpenROAD flow, CI |
| detailed-route and DRC violations; antenna violations | 0; 0 | 0; 0 | | | OpenROAD flow and the kit's KLayout deck, CI (13 density-rule items of the chip's fill printed apart) |

The loop gains signed off are the logic's own: its reset gains (rtl/jetrelock_ctrl.sv) are
designed at the typical corner's measured DCO gain and TDC step (1.47 MHz/LSB, 20.11 ps), and
the closed loop on transistors runs with the gains that the logic's trim sets at each corner from
the DCO gain the bench measures (measure.loopsim gains --trimmed, the RTL's integer arithmetic);
the jitter row's loop is untrimmed, as the specification asks. The trim counts both edges of the
feedback: its gain error is at most 6.6 / 9.8 / 4.8 % at tt / slow / fast (docs/logic.md).

The model's agreement with the transistors at fast is over its limit in the CI run (20.81 %,
cycle 12: the model rings back 1.4 TDC steps higher than the transistors after the first
undershoot) 17.41 % (cycle 8) in the hand run on the unmerged extraction that the sign-off now simulates. The figure moves by several percent for a few percent of
DCO gain in the model (15.9 to 32.3 % for 0.9 to 1.05 times the measured gain, hand runs of the
model's step scenario on the CI run's transistor cycles), and the DAC's delay-and-pole form
gave 20.78 % against 21.9 and 22.3 % for single poles (docs/failures/model-agreement-dac.md).

Times (the CI run, each ngspice run on one thread, up to 13 processes on the 8 cores while the
loop and model benches ran their decks two at once): loop bench 54.4 / 52.8 / 72.0 minutes at
tt / slow / fast (the 45-cycle run alone 56.7 minutes at fast; docs/failures/loop-bench-runtime.md);
model bench 20.0 minutes at fast (hand runs: 14.0 at tt, 17.9 at slow, 19.7 at fast); the loop bench at fast by hand on 1f87ece 66.6 minutes; tdc 6.1 to 8.8 minutes a
run (16 runs); tuning 7.9 / 10.8 / 10.9; dividers 6.8 / 6.9 / 7.8; phases 2.0 to 2.8 a sample;
logic 10.6; the OpenROAD flow 53.6 (one thread; it starts after the analog benches, about 42
minutes into the stage, and now runs on four); signoff/dco.toml 1.6; the spec stage of
signoff/jetrelock.toml 95.7 minutes, its fault stage 11.0 minutes, the whole of `.ci/run` 111 minutes (with hand runs on the same cores for its last hour). Against the 60 minutes asked of the whole run,
the 30 asked of the loop bench at tt, 4 of a tdc run, 15 of the model bench and 6 of tuning and
dividers: all missed; each bench's note says where its time goes.

Unmet or not built (each in `signoff/pending` with its reason): the eight phases' spacing under
mismatch (two attempts) and the circuit fault that moves a model row. Faults in place: the
logic's Gray-count index slip (logic bench), the TDC latch's swapped set and clear (the TDC's
monotonic row), and in the drawing the buffers' coupling capacitor drawn 5 um square instead of
6 (LVS of signoff/dco.toml); all three caught in the CI run.

![lock transient at tt, slow and fast](docs/lock_corners.png)

The picture is drawn by `measure/plot_corners.py` from the per-cycle phase errors of the CI run
at tt and slow (the merged extraction) and of the hand run at fast (the unmerged one), 2026-12-20:
transistors with the DCO extracted, solid, and the model's from the same start, dashed.

Every figure names the run that made it and whether it comes from the transistors (the closed
loop or a block bench on the kit's devices), the schematic (a block's netlist with junction areas
and estimated wire loads), the extracted layout (the DCO), or the model. The datasheet
(docs/datasheet.md) has the block figures behind these rows and the layout's picture.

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

Both install the Python packages they need (requirements.txt) and draw the DCO first (`make
layout`: Magic runs layout/dco.tcl into build/layout/). `make pytest` runs the
measurement code's tests alone; `.ci/run` is what CI runs (it installs what is missing, then
calls `make test`).

Longer runs, outside the sign-off, each recorded in docs/ where its results are given:

    make model-tt     # the model bench at the typical corner
    make logic-bench  # the logic's self-checking bench around the model
    make flow         # the logic through the kit's stock OpenROAD flow (build/flow)
    make logic-gates  # after make flow: the logic bench's Icarus cases on the routed netlist
    make extract      # the drawn DCO's extraction with its MOSFET fingers merged (not signed off)
    make bgr-startup  # the bandgap from slow and fast vcc ramps and brown-outs (docs/states.md)
    make supply-ramps # the level shifter through vcc and vdd ramps in both orders (docs/states.md)
    make bbpfd-wake   # the BB-PFD's first decisions after standby (docs/states.md)
    make standby      # every block's supply current in standby (docs/states.md)

## Sign-off

The project needs the installed command `signoff` (read `signoff help`): it is the project's
sign-off, and the project writes no runner, parser or judge of its own for what it checks. Its
last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the pending list. The locked corners and rows are in
`signoff/jetrelock.limits.toml`, an equal copy of the locked limits, which
`signoff/jetrelock.toml` includes with the benches (`signoff/benches/*.toml`).
`signoff/dco.toml` judges the drawn block on its own (the kit's DRC deck, LVS against
circuits/dco.spice, extraction, and the block alone at the DAC's two ends at three corners);
`signoff/jetrelock.toml` simulates that extraction in every bench that holds the dco.

## Layout of the project

| folder | what |
|---|---|
| circuits/ | one block a file, hand-written SPICE; `pll.spice` wires them |
| benches/ | ngspice decks of the block benches; `loop.tcl`, the closed-loop bench |
| rtl/, tb/ | the logic (SystemVerilog) and its benches and co-simulation wrapper |
| model/ | the behavioural loop: Verilog-A DCO, loop deck, co-simulation build |
| layout/ | the drawn DCO: `dco.tcl` (Magic), `kit_gds.py` (the kit's HBT cells, resistor layers), `plot_layout.py` (the picture) |
| measure/ | measurement code (Python), with tests/ (pytest) |
| signoff/ | the sign-off configurations (`jetrelock.toml`, the whole IP; `dco.toml`, the drawn block), the locked limits copy, `pending` |
| docs/ | architecture, logic notes, design-failure notes (docs/failures/), datasheet |

## Tools

ngspice 45 (with d_cosim), Verilator, Icarus Verilog, OpenVAF, Yosys, Magic 8.3 (the kit's
sg13g2 tech), KLayout's Python module (`$PYTHON_EXE`, for the kit's HBT cells and the layout
picture), Tcl 8.6, Python 3 with numpy, matplotlib and pytest, the IHP SG13G2 kit, and `signoff`.
