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
               │        logic (SystemVerilog, clocked by ref): phase-error decoder, PI loop
               │        filter (two gears), 1st-order DSM on the fine LSBs, lock detector,
               │        registers          │ b0..b2  t0..t14  l0..l3  en_dco en_div s0 s1
   bgr ── ib_dac ──► dco_dac ◄─────────────┘      (each through a kit buffer cell)
      └── ib_div ─┐     │ itune, ineg (main and cross-coupled tail currents)
                  │     ▼
                  │    dco: 4-stage CML ring, npn13G2 pairs, rppd loads, 8 phases,
                  │         8 AC-coupled resistive-feedback inverter buffers ──► clk0..clk7
                  │     │ divp, divn
                  └──► cml_div2 ──► cml_div2 ──► cml2cmos ──► div456 (/4 /5 /6) ──► fb
                       2.0 GHz      1.0 GHz      500 MHz      500 MHz CMOS          100 MHz
```

## Results

RESULTS-TABLE

Every figure names the run that made it and whether it comes from the transistors (the closed
loop or a block bench on the kit's devices), the schematic (a block's netlist with junction areas
and estimated wire loads), an extracted layout, or the model. Nothing is drawn yet, so no figure
is extracted. Open items, each with its reason and best figure, are in `signoff/pending`.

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
