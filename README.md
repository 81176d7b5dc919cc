# jetrelock

jetrelock is an 8-phase all-digital PLL clock IP on IHP SG13G2 for the transmitter and receiver
of an automotive CMOS image-sensor serial link: 2.0 GHz (also 1.6 and 2.4 GHz) from a 100 MHz
reference. A 4-stage CML ring DCO of npn13G2 pairs, tuned by a segmented tail-current DAC, gives
eight phases through AC-coupled CMOS buffers; a bang-bang PFD beside a 7-cell Vernier TDC
compares the reference with the feedback from CML dividers and a CMOS counter; SystemVerilog
logic closes the loop with a proportional-integral filter and a first-order delta-sigma
modulator on the fine LSBs.

```
 ref (100 MHz) ─┬───────────► tdc ── q0..q6 (7-bit thermometer) ──┐
                └───────────► bbpfd ── up, dn ────────────────────┤
          fb ──┬─► tdc, bbpfd                                      ▼
               │        logic (SystemVerilog, clocked by ref): detector registered on ref's
               │        falling edge, phase-error decoder, PI loop filter (two gears), 1st-order
               │        DSM on the fine LSBs, lock detector, registers; codes registered on
               │        ref's rising edge        │ b0..b2 t0..t14 l0..l3   en_dco  en_div s0 s1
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

Figures from the CI script's run on a clean clone, 2026-12-19 (`bash .ci/run`, which runs
`signoff run signoff/jetrelock.toml`), unless the source says otherwise; the source of each is
tagged.

| row (the specification's) | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lock at 2.0 GHz from preset codes 0.3% fast and +100 ps, reference cycles | <= 30 | 10 | 10 | 10 | transistors (closed loop) |
| largest phase error over the last 15 of 45 cycles, TDC steps | <= 2 | 0.55 | 0.43 | 0.43 | transistors (closed loop) |
| power locked at 2.0 GHz, both supplies, mW | <= 30 | 13.80 | | | transistors (closed loop) |
| lowest DCO frequency, GHz | <= 1.6 | 1.223 | 1.002 | 1.395 | schematic (not yet extracted) |
| highest DCO frequency, GHz | >= 2.4 | 3.216 | 2.464 | 4.074 | schematic (not yet extracted) |
| least adjacent band overlap, % | >= 15 | 20.7 | 21.1 | 20.8 | schematic (not yet extracted) |
| mean TDC step, ps | 10 to 25 | 20.11 | 22.04 | 18.05 | schematic |
| TDC code monotonic (up and down sweeps) | 1 | 1 | 1 | 1 | schematic |
| TDC step under mismatch (10 samples at tt), ps | 10 to 25 | 18.05 to 22.11, monotonic in every sample | | | schematic |
| divider chain's highest input, GHz | >= 2.4 | >= 4.0 | >= 4.0 | >= 4.0 | schematic (sweep top 4.0) |
| logic outputs unknown after reset | 0 | 0 of 63 | | | Icarus |

Not yet built, and so not measured (each is in `signoff/pending`): the model bench (bandwidth,
peaking, relock, cold start, random jitter, spur), the model's agreement with the transistors,
the eight phases' spacing, the drawn DCO, the start-up sequencer with band search, gain trim and
standby, the logic's self-checking bench and its OpenROAD flow, and the four faults. The tuning
rows are met on the schematic at every corner; the specification holds them on the extracted
DCO, which is not drawn yet (until it is, signoff judges the schematic: `dco_layout` in
`signoff/pending`).

The loop bench takes about 25 minutes of ngspice at tt on one thread alone (24.6 in a hand run;
28.3 in the CI run, with eight simulations sharing the 8 cores; printed in its log as `wall_s`)
and 54.5 at the fast corner in the CI run: over the 20 minutes first planned and the 15
aimed for since. The 485 ns closed-loop run alone costs about 2.6 s of ngspice a simulated ns at
tt, set by the device count (about 660 PSP MOSFETs, 71 HBTs) at the 10 ps time step that the
circuit needs (docs/failures/loop-bench-runtime.md). The whole of `.ci/run` took 55 minutes on 8 cores (a second run of the final commit on a clean clone: 41 minutes, ending SIGNOFF OPEN with the same loop figures; the fast corner's loop bench, 54.5 and 40.9 minutes, is the critical path).

![lock transient at tt](docs/lock_tt.png)

The transient above is drawn by `measure/plot_lock.py` from the closed-loop run at tt of that CI
run (transistors): from preset codes 0.3% fast and +100 ps, the acquisition gear pulls the phase
through zero to about -7 TDC steps (the frequency error the preset left, plus one cycle of loop
delay), then settles within +-2 steps from cycle 10 on; the tracking gear holds it there. The
slow and fast corners lock in 10 cycles too (same CI run). The behavioural model's comparison
with this transient (the row model_agreement) is not built yet.

Every figure names the run that made it and whether it comes from the transistors (the closed
loop or a block bench on the kit's devices), the schematic (a block's netlist with junction areas
and estimated wire loads), an extracted layout, or the model. Nothing is drawn yet, so no figure
is extracted. Open items, each with its reason and best figure, are in `signoff/pending`; the
datasheet (docs/datasheet.md) has the block figures behind these rows.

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
