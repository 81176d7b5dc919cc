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

Figures from the CI script's run on a clean clone of commit 37e3d50, 2026-12-19 (`bash .ci/run`,
which runs `signoff run` on signoff/dco.toml and signoff/jetrelock.toml), unless the source says
otherwise; the source of each is tagged. The DCO is drawn: every bench that holds it simulates
its extraction.

| row (the specification's) | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lock at 2.0 GHz from preset codes 0.3% fast and +100 ps, reference cycles | <= 30 | 10 | 10 | 10 | transistors (closed loop, DCO extracted) |
| largest phase error over the last 15 of 45 cycles, TDC steps | <= 2 | 0.22 | 0.30 | 0.29 | transistors (closed loop, DCO extracted) |
| power locked at 2.0 GHz, both supplies, mW | <= 30 | 16.46 | | | transistors (closed loop, DCO extracted) |
| model against transistors, largest difference over the 45-cycle step response, % of peak | <= 20 | 12.31 | 8.15 | 19.47 | model against transistors |
| cold start with band search and gain trim, us | <= 10 | 8.19 | 8.46 | 6.71 | model |
| relock from standby after 10 C, us | <= 0.5 | 0.143 | 0.333 | 0.233 | model |
| closed-loop bandwidth after trim, MHz | 1.5 to 5 | 3.15 | 2.74 | 3.25 | model (reference phase modulation) |
| peaking after trim, dB | <= 1.5 | 0.40 | 0.22 | 0.47 | model |
| random jitter 10 kHz to 50 MHz at 2.0 GHz, no trim, ps rms | <= 10 at slow | 8.52 | 8.82 | 9.34 | model **estimate** (noise budget) |
| reference spur (stretch), dBc | <= -35 | -37.4 | -44.9 | -41.0 | model |
| lowest DCO frequency, GHz | <= 1.6 | 1.017 | 0.954 | 1.014 | extracted (tuning bench) |
| highest DCO frequency, GHz | >= 2.4 | 3.388 | 2.651 | 4.196 | extracted (tuning bench) |
| least adjacent band overlap, % | >= 15 | 21.56 | 21.43 | 21.55 | extracted (tuning bench) |
| adjacent phase spacing error at 2.0 GHz, no trim, every mismatch sample, ps | <= 5 | 3.39 to 10.59 over 10 samples (**unmet**); 0.39 without mismatch | | | extracted (phases bench) |
| mean TDC step, ps | 10 to 25 | 20.11 | 22.04 | 18.05 | schematic |
| TDC code monotonic (up and down sweeps) | 1 | 1 | 1 | 1 | schematic |
| TDC step under mismatch (10 samples at tt), ps | 10 to 25 | 18.05 to 22.11, monotonic in every sample | | | schematic |
| divider chain's highest input, GHz (from 1.0 GHz, at the DCO's least swing) | >= 2.4 | >= 4.0 | >= 4.0 | >= 4.0 | schematic (sweep top 4.0) |
| logic bench: failed checks, cases | 0, >= 8 | 0, 9 | | | model around the logic, and Icarus |
| logic outputs unknown after reset | 0 | 0 of 126 | | | Icarus |

The slow corner's tuning figures are from the same bench by hand after a fix to its supply-pushing
points (the CI run's slow point went to 2.325 V, below the supply range, and failed:
docs/failures/tuning-pushing-supply.md); the fast corner's model figures from the model bench by
hand after a fix to the noise deck's held points (the CI run's noise stage stopped there:
docs/failures/noise-held-point-fast.md), 2026-12-19. The drawn block on its own
(signoff/dco.toml): zero DRC errors in the kit's deck, LVS match, the block alone at the DAC's
top share 3.37 / 2.68 / 4.14 GHz (row alone_fmax, at least 2.4), 15,510 um2, SIGNOFF PASS in the
CI run.

Times (the CI run, each ngspice run on one thread, the CI's benches sharing the 8 cores): the
loop bench took 63.2 minutes at tt, 59.1 at slow and 79.0 at fast, against the 15 asked at tt:
it evaluates about 800 devices each Newton iteration (the extraction counts each finger of the
DCO's multi-finger MOS as a device: 198 against the schematic's 144), at 540 to 710 iterations a
simulated ns in the former ring's deck (not measured again), for 45 cycles and a 42 ns pre-run
(docs/failures/loop-bench-runtime.md); the model bench 26 to 31
minutes a corner; the whole of `.ci/run` 116 minutes (the spec stage of signoff/jetrelock.toml 79 minutes, its
fault stage 35), against the 60 asked.

The model's agreement with the transistors at fast, 19.47 %, lies within 3 % of its limit.

Unmet or not built (each in `signoff/pending` with its reason): the eight phases' spacing under
mismatch (two attempts), the logic's OpenROAD flow (setup and hold slack, route DRC, antenna),
and the circuit fault that moves a model row. Faults in place: the logic's Gray-count index slip
(logic bench), the TDC latch's swapped set and clear (the TDC's monotonic row), and in the
drawing the buffers' coupling capacitor drawn 5 um square instead of 6 (LVS of
signoff/dco.toml); all three caught in the CI run. A fourth, in the TDC (its slow-line resistor
entered 1 um wide), stopped the model bench's relock (a crash is no catch) and was withdrawn.

![lock transient at tt, slow and fast](docs/lock_corners.png)

The picture is drawn by `measure/plot_corners.py` from the CI run's per-cycle phase errors at
tt, slow and fast (transistors with the DCO extracted, solid) and the model's from the same
start (dashed).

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
