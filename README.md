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
   bgr ── ib_dac ──► dco_dac ◄─────────────────┘ (each through a kit inverter cell)
      └── ib_div ─┐     │ itune, ineg (main and cross-coupled tail currents)
                  │     ▼
                  │    dco (drawn): 4-stage CML ring, npn13G2 pairs, rppd loads, 8 phases,
                  │         tail switches (en_dco), 8 AC-coupled inverter buffers ──► clk0..clk7
                  │     │ divp, divn
                  └──► cml_div2 ──► cml_div2 ──► cml2cmos ──► div456 (/4 /5 /6) ──► fb
                       2.0 GHz      1.0 GHz      500 MHz      500 MHz CMOS          100 MHz
```

## Results

Every figure below comes from one run, where nothing else is named: **CI**, the CI script's run
on a clean clone of commit 2b8ca5f, 2026-12-21, 22:39 UTC, on 8 cores (`bash .ci/run`, which
runs pytest, then `signoff run` on signoff/dco.toml and signoff/jetrelock.toml). It simulated the
drawn DCO's extraction (Magic, capacitance only; the fourth design, the ring at twice its charge)
in every bench that holds the dco, the other blocks from their schematics. Its verdict:
signoff/dco.toml **SIGNOFF PASS**; signoff/jetrelock.toml **SIGNOFF PASS**, spec stage 30 of 30
rows judged met (the 29 binding rows of the limits file and the project's own bbpfd_wake), fault
stage 4 of 4 caught; pytest 528 passed; `make test` 78.9 minutes (over the 60 aimed at: see
Times). Only SIGNOFF PASS is signed off. **The relock row is pending** (signoff/pending,
relock_wake_spread): the model bench that signoff judges takes one first-fb-edge time for the
learning restart and every wake alike, and the row holds only where the wake repeats the learned
first fb edge; a wake across the restart spread that the project has measured fails it
(docs/failures/relock-wake-restart-spread.md). The project's other open items are listed under
the table.

| row (the specification's, or the project's own where it says so) | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| lock at 2.0 GHz from preset codes 0.3% fast and +100 ps, reference cycles | <= 30 | 10 | 10 | 10 | transistors (closed loop, DCO extracted) |
| largest phase error over the last 15 of 45 cycles, TDC steps | <= 2 | 0.19 | 0.23 | 0.51 | transistors |
| power locked at 2.0 GHz, both supplies, mW | <= 30 | 24.10 | 19.61 (not a row) | 29.91 (not a row) | transistors |
| model against transistors, largest difference over the 45-cycle step response, % of peak | <= 20 | 10.99 | 6.90 | 11.33 | model against transistors (the model's block figures measured in the same run) |
| cold start with band search and gain trim, us | <= 10 | 6.33 | 5.86 | 8.38 | model (its BB-PFD as two flops with the circuit's clear) |
| relock from standby after 10 C, us (**pending**: met only where the wake repeats the learned first fb edge; fails at every corner for a wake across the restart spread) | <= 0.5 | 0.133 | 0.233 | 0.143 | model (one first-edge time for every restart) |
| closed-loop bandwidth after trim, MHz | 1.5 to 5 | 2.67 | 2.73 | 3.38 | model (reference phase modulation) |
| peaking after trim, dB | <= 1.5 | 0.40 | 0.28 | 0.42 | model |
| random jitter 10 kHz to 50 MHz at 2.0 GHz, no trim, ps rms | <= 10 at slow | 8.60 | **8.77** | 8.40 (not a row) | model **estimate** (noise budget) |
| reference spur (stretch), dBc | <= -35 | -37.0 | -41.0 | -39.8 | model |
| relock from standby (stretch), us (met only where the wake repeats the learned first fb edge, as above) | <= 0.3 | 0.133 | 0.233 | 0.143 | model |
| BB-PFD's wrong decisions among the first 8 after a restart (the project's own), worst of 8 restarts 4.2 ns early to 2.5 ns late | 0 | 0 | 0 | 0 | schematic (bbpfd_wake bench) |
| lowest DCO frequency, GHz | <= 1.6 | 1.175 | 1.137 | 1.158 | extracted (tuning bench) |
| highest DCO frequency, GHz | >= 2.4 | 3.775 | 3.090 | 4.491 | extracted |
| least adjacent band overlap, % | >= 15 | 21.23 | 21.17 | 21.05 | extracted |
| adjacent phase spacing error at 2.0 GHz, no trim, every mismatch sample, ps | <= 5 | 1.78 to 4.21 over 10 samples, all within | | | extracted (phases bench) |
| mean TDC step, ps | 10 to 25 | 20.15 | 22.88 | 18.18 | schematic |
| TDC code monotonic (up and down sweeps) | 1 | 1 | 1 | 1 | schematic |
| TDC step under mismatch (10 samples at tt), ps | 10 to 25 | 18.24 to 22.23, monotonic in every sample | | | schematic |
| divider chain's highest input, GHz (from 1.0 GHz, at the DCO's least swing) | >= 2.4 | >= 3.4 | >= 2.8 | >= 4.2 | schematic (each the sweep's top) |
| logic bench: failed checks, cases | 0, >= 8 | 0, 21 | | | model around the logic, and Icarus |
| logic outputs unknown after reset | 0 | 0 of 126 | | | Icarus |
| routed logic's worst setup slack, slow at maximal and fast at minimal interconnect, 5% derate, ns | >= 0 | +0.452 (slow) | | | OpenROAD flow, OpenRCX at the kit's interconnect corners |
| routed logic's worst hold slack, ns | >= 0 | +0.104 (fast) | | | OpenROAD flow, the same |
| detailed-route and DRC violations; antenna violations | 0; 0 | 0; 0 | | | OpenROAD flow and the kit's KLayout DRC deck in full (its main and extra rules, 908 rules; 8 minimum-density items of the chip's fill printed apart) and its antenna deck |

The loop gains signed off are the logic's own: its reset gains (rtl/jetrelock_ctrl.sv) are
designed at the typical corner's measured DCO gain and TDC step of the third DCO design (1.47
MHz/LSB, 20.11 ps), and the closed loop on transistors runs with the gains that the logic's trim
sets at each corner: the bench measures the DCO at fine codes 32 and 224 of its band, where the
trim counts, and applies the RTL's integer arithmetic (measure.loopsim gains --trimmed --f-lo
--f-hi) with the design count D_NOM = 37, the secant's count at that design point; the fourth
DCO's secant at tt counts 39 (1.584 MHz/LSB), and the trim scales the gains by 37 / D to bring
it to the design point. The jitter row's loop is untrimmed, as the specification asks. The
trim's gain error, D_true / D - 1, in docs/logic.md ("The trim's design point") is the third
design's (-0.2 / +0.9 / -2.5 % at tt / slow / fast); it was not measured again for the fourth.
The loop deck runs on KLU at tt and fast and on Sparse at slow, where KLU's operating point of
the whole loop fails (docs/failures/loop-klu-operating-point-slow.md).

The model's agreement with the transistors is 11.33 % at fast, under the row's 20 % and the 15 %
aimed at. The loop bench measures the comparison model's block figures (the BB-PFD's offset,
resolve time, reset delay and width, tco, the DAC's delay and pole, the TDC's resolve) in the
same run beside its closed-loop deck (docs/loop.md). The model's BB-PFD is two flops with the
circuit's delayed reset and its clear on en_div (model/loop_body.cir), so its cold start and
relock rest on the detector as built; with the clear left out of the model the cold start at tt
took 11.15 us (docs/failures/bbpfd-wake-stale-reference.md).

The jitter estimate reads the DCO's sensitivities to itune and ineg against a run of the same
noise deck without steps (docs/noise.md): read as before, the extracted ring's drift after its
enable (its HBTs' self-heating) counted as sensitivity, and the fourth design's first run gave
13.25 ps at slow (docs/failures/noise-fourth-dco-jitter-slow.md). By source at slow in the CI
run: ring 7.27, DAC path 4.44, TDC 1.55, modulator 1.40, reference 0.12 ps.

Times (the CI run, each ngspice run on one thread, up to 8 at once; wall minutes from the run's
own files, so about): loop bench 40.4 / 42.6 / 53.3 at tt / slow / fast (the third DCO design:
24.6 / 27.3 / 32.3 on the same host in the CI script's run of 7295e3d); model bench 13.6 / 18.2 /
14.8; the spec stage of signoff/jetrelock.toml 64.2 minutes, its fault stage 12.4;
signoff/dco.toml 70 s; the whole of `make test` 78.9 minutes, **over the 60 minutes aimed at**:
the loop bench at fast on the fourth design is the run's critical path (its extraction carries
every MOSFET finger of the larger buffers as a device of its own, and the ring runs at twice the
current). Compare CPU-minutes on one host only: hosts differ. The CI script's run of 57daf15 on
a clean clone (2026-12-22, 8 cores; the same circuits, benches and figures, the relock row's
documents and pending row aside) took 49.4 minutes for `make test`: loop bench 24.0 / 26.4 /
33.3, model bench 8.6 / 11.3 / 9.3, spec stage 38.6, fault stage 9.1. Which host each run had is
not recorded, so the 78.9 minutes is not shown to be the design's.

Open items (each in `signoff/pending` with its reason; of the specification's rows, relock): the
relock row, met by the model bench only for a wake that repeats the learned first fb edge (the
model with a wake's own first edge, by hand, 2026-12-22: a wake across the restart bench's spread
relocks in 0.533 / 0.663 us at tt / slow, and at fast not within 2 us); the bandgap's and the level shifter's Vce while the supplies ramp (three recorded attempts at the
bandgap, one at the level shifter); the standby current with the fourth DCO (13.95 mW at tt,
`make standby` by hand after the CI run, schematic; the DCO's standby switches were built and drawn on the third design, 4.54 mW in
standby with them, docs/failures/dco-standby-switches-third-design.md, and are to be drawn again
in the fourth; the dividers' gating built three times and withdrawn) and the restart's
repeatability; the DCO's supply order (its thin-oxide tail switches; hv switches simulated safe
on the third design); the TDC transitions' spread under mismatch (three attempts); the
transistor wake-and-relock run (built as `make loop-wake`; its first run, on the third design,
ended before the transistors relocked); the RTL's formal equivalence with the flow's synthesis
(every register paired and the base proved by hand; the induction step undecided). The phase
spacing row, unmet through five attempts, is met by the fourth DCO design
(docs/failures/dco-phase-spacing-mismatch.md). Faults in place, five: the logic's Gray-count
index slip (logic bench: 76 failures), the TDC latch's swapped set and clear (the TDC's
monotonic row: 0 at every corner), the TDC's slow-cell resistor 8.5 um for 6.5 um (the model
bench's jitter row at slow: 10.21 ps), the BB-PFD's clear left out (its reset gate's third input
on vdd: the bbpfd_wake row, 8 wrong at every corner), and in the drawing the buffers' coupling
capacitor drawn 19 um for 20 (LVS of signoff/dco.toml); all caught in the CI run (the drawing's
in signoff/dco.toml, the four others in the fault stage of signoff/jetrelock.toml).

The logic's flow (benches/flow.tcl, docs/flow.md): the kit's stock OpenROAD flow from the RTL
that the benches simulate to a routed layout at 100 MHz, then side by side on it: timing at slow
with the maximal and fast with the minimal interconnect (OpenRCX at the kit's corners, 5 %
derate); the kit's KLayout DRC deck in full (its main and extra rules, in its flat mode) and its
antenna deck; the kit's KLayout LVS deck against the routed netlist's CDL (the stock flow's
`make lvs` fails as installed: its platform names no LVS deck); Yosys's formal equivalence of
RTL, synthesis and routed netlist; and the logic bench's gate-level cases on the routed netlist,
their outputs' traces compared edge by edge with the RTL's. In the CI run: setup +0.452 ns,
hold +0.104 ns, 0 DRC items over 908 rules but the 8 minimum-density items that the chip's fill
must cover (the block is not filled), 0 antenna items, LVS matching, 13 gate-level cases with 0
failures, synthesis against routed netlist proved, RTL against synthesis not proved (pending).
Only the four flow rows above are the specification's; LVS, equivalence and the gate-level
cases are the project's own checks, printed by the bench.

![lock transient at tt, slow and fast](docs/lock_corners.png)

The picture is drawn by `measure/plot_corners.py` from the per-cycle phase errors of the CI run
at tt, slow and fast (`python3 -m measure.plot_corners docs/lock_corners.png
tt=build/signoff/jetrelock/spec/loop/tt/cycles_transistors.txt,build/signoff/jetrelock/spec/loop/tt/model/cycles.txt`
and the same for slow and fast): transistors with the DCO extracted, solid, and the model's
from the same start, dashed.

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

Start-up: release `rst_n` with `ref` running. en_dco and en_div are low from reset. With cal_en
(the reset value), the sequencer holds the ring and dividers off for 8 cycles (bias), starts them, searches the band for the
selected N (fb edges counted over 64 cycles a trial), trims the DCO gain (two 128-cycle counts
at fine codes 32 and 224: the fine preset and the gains' scale), restarts the dividers, locks,
then restarts them once more to learn the restart's phase offset, and locks again: `lock` rises
about 5.9 to 8.4 us after the release (model: 6.33 / 5.86 / 8.38 us at tt / slow / fast in the CI run). After a change of N, write CMD
calibrate. Standby: raise `standby` (asynchronous; two synchroniser flops): the ring and
dividers stop and every code holds; on release the ring restarts on the held codes, the
dividers restart, the learned offset is taken out, and the loop relocks (within the relock
row only where the dividers' first edge repeats the learned one: see the open items);
a frequency error beyond the held codes' reach (the fb count over 32 cycles off by more than
one, or the integrator at its end) starts a new band search. `cal_fail` means that the band
search or the trim could not place the target in the DCO's range (or a new search after a
frequency error failed as well): the ring and dividers are off and the logic waits for CMD
calibrate or reset. A CMD calibrate written while the sequencer is busy is held and taken when
it next reaches RUN, standby or cal_fail; a gain byte written after a calibration takes effect
within 5 cycles, scaled by the trim's ratio while trim_en is set (docs/logic.md, "Register
map").

Supplies (docs/states.md, "Supply order and power-on"): **vdd first, then vcc** at power-up,
and vcc first at power-down: with vcc up and vdd absent the DCO's thin-oxide tail switches would
sit at 2.0 V of drain with gate and source at 0 V (read from the netlist; hv switches in their
place were simulated safe in that order on the third DCO design and are to be drawn in the
fourth: docs/failures/dco-standby-switches-third-design.md). Ramp each supply in 20 ns or slower (a 10 ns vcc ramp
puts up to 1.63 V on the level shifter's thin-oxide gate; `make supply-ramps`, schematic,
2026-12-20). **vcc final at least 0.1 us before `rst_n` is released, 1.5 us after a vcc ramp faster
than 100 ns**: the DAC's currents settle within 121 ns of vcc at slow, and the sequencer's bias
wait is 80 ns; after a 10 or 30 ns ramp the bandgap's PTAT loop starts late (its current
settles 1.28 us after the ramp at tt, -40 C; docs/failures/bgr-ptat-start-fast-ramp.md); with vdd first and rst_n
released before vcc is up, the trim would count nothing and end in cal_fail. Not yet right
(signoff/pending, docs/states.md): while vcc ramps, the bandgap's core HBTs pass npn13G2's
1.6 V Vce limit (up to 1.90 V; XQ3 also for vcc held between 1.61 and 1.89 V) and the level
shifter's pair does for a moment at fast (1.69 V); a fix for each was built, met its rating and
was withdrawn (docs/failures/bgr-startup-vce.md, docs/failures/cml2cmos-npn13g2v-wake.md); in standby the IP draws 13.95 mW at tt (11.19 / 17.56 mW at slow / fast;
`make standby`, schematic, the fourth DCO, 2026-12-22), most of it in the DCO's followers and
output buffers (2.89 mA of vcc and 1.82 mA of vdd at tt) and the dividers' followers, not gated
yet (the DCO's switches were built on the third design, docs/failures/dco-standby-switches-third-design.md;
the dividers' gating was built three times and withdrawn, docs/failures/cml-div2-preset-model-bench.md); the logic's loop filter and counters stop on a kit
clock gate in standby. The first fb edge after a restart still depends on the dividers' history
(up to 1.5 ns over off-times), so a wake may start further from lock than the learned offset
says, and such a wake fails the relock row (at every corner across the restart bench's spread;
signoff/pending relock_wake_spread).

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
    make restart      # the divider chain's first fb edge after en_div over off-times (docs/states.md)
    make loop-wake    # the closed loop on transistors through a standby and a wake at tt (docs/states.md)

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
| flow/ | the logic through the kit's stock OpenROAD flow (config.mk, SDC, `run.tcl`) and its checks (interconnect corners, timing reports, equivalence) |
| layout/ | the drawn DCO: `dco.tcl` (Magic, 347 lines of code), `build.sh` and `extract.sh` (its build and extraction), `kit_gds.py` (the kit's HBT cells, resistor layers), `xor_check.py` (a GDS against another, layer by layer), `merge_fingers.tcl`, `plot_layout.py` (the picture) |
| measure/ | measurement code (Python), with tests/ (pytest) |
| signoff/ | the sign-off configurations (`jetrelock.toml`, the whole IP; `dco.toml`, the drawn block), the locked limits copy, `pending` |
| docs/ | architecture, logic notes, design-failure notes (docs/failures/), datasheet |

## Tools

ngspice 45 (with d_cosim), Verilator, Icarus Verilog, OpenVAF, Yosys, OpenROAD with
OpenROAD-flow-scripts ($FLOW_HOME), the kit's KLayout DRC and LVS decks, Magic 8.3 (the kit's
sg13g2 tech), KLayout's Python module (`$PYTHON_EXE`, for the kit's HBT cells and the layout
picture), Tcl 8.6, Python 3 with numpy, matplotlib, pytest and klayout (requirements.txt), the IHP SG13G2 kit, and `signoff`.
