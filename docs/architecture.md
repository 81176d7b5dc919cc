# jetrelock: architecture and interface conventions

The living record of how the blocks meet. The block partition and first port lists come from the
project's block plan; where a port list here differs from a circuit file's header, the header wins
and gives its reason.

## Supplies and levels
- `vdd` 1.2 V CMOS (benches: `{vdd}`), `vcc` 2.5 V for the HBT and sg13_hv blocks (benches: `{vcc}`),
  `vss` 0 V. Corners move vdd and vcc by 5% and temperature from -40 to 125 C.
- Every logic-level control input of an analog block (band, fine and LSB codes, `en`, `s0`, `s1`,
  `rstb`) is a 1.2 V CMOS level driven by a kit cell from vdd: the logic's output stage, an
  `sg13g2_inv_1` at transistor level in the top netlist (circuits/pll.spice), whose input the
  co-simulated logic or a bench drives with the code's complement.

## Signal conventions
- `ref`: 100 MHz, 1.2 V CMOS, from a real source impedance with real edges.
- `fb`: the counter's output, 1.2 V CMOS, 100 MHz when locked. Its rising edge is the one compared.
- Phase error: `t(fb rise) - t(ref rise)` at the detector inputs, less the centre offset of the TDC
  at that corner. Positive phase error means the feedback is late, i.e. the DCO is slow.
- TDC code `q0 .. q6`: a thermometer whose count of ones rises with `t(fb) - t(ref)`.
  The centre is the input at which the count goes from 3 to 4; the step is the mean spacing of the
  seven transitions. Outputs are levels, valid from about 1 ns after the later edge until the next
  reference rising edge.
- BB-PFD `up`, `dn`: levels with the same validity. `up` = 1 when the reference edge came first
  (feedback late: speed the DCO up), `dn` = 1 when the feedback edge came first.
- The logic decodes `q` and `up`/`dn` as they arrive and registers the decoded outcome on the
  falling edge of `ref` (5 ns after the compared edge; the levels must be valid by then less the
  decoder's delay: the synthesis check leaves 1.72 ns of slack at the slow Liberty with the
  levels valid 1 ns after the edge) and changes its codes, registered, on the next rising edge
  of `ref` (10 ns after the compared edge): the loop delay is one reference cycle plus the code flops' clock-to-output,
  the output inverters and the DAC and DCO settling. The codes thus change at a compared edge, where
  the locked loop's feedback edge also comes; a code step moves the DCO's frequency over about
  3 ns (benches/dco_settle.sp), so the phase it adds before that feedback edge is a small
  fraction of a TDC step.
- DCO codes: band `b2 b1 b0` (binary, 8 bands), fine thermometer `t0 .. t14` (16 LSB units each),
  LSB cells `l3 .. l0` (8, 4, 2, 1 units). The fine code is the 8-bit number
  `16 * (number of t set) + l`, 0 to 255. Higher band and higher fine code mean higher frequency.
  The thermometer fills from t0 upward.
- The delta-sigma modulator dithers the fine code's LSB: its output is the integer fine code plus a
  first-order carry from the loop filter's fractional bits.

## Port changes from the block plan
- `dco`: `vcc vdd vss itune ineg en clk0 .. clk7 divp divn`. `ineg` is added: the ring is tuned by
  steering a constant tail sum between a main pair (`itune`) and a cross-coupled pair (`ineg`)
  in every stage, so the DAC delivers both currents.
- `dco_dac`: `vcc vdd vss ib b0 b1 b2 t0 .. t14 l0 .. l3 itune ineg`. `ineg` as above, and
  `vdd` for the per-cell inverters that give both steering switches a full 0-to-vdd swing. No
  `en`: the dco stops its ring with switches in its own tail legs (its `en`), and the DAC runs in
  every state, so that its current sources stay in saturation and the dco's mirror diodes stay
  biased. The DAC's former enable shunted itune and ineg to vss; its sources then fell into
  triode, and each enable kicked their shared gate line, which made the DCO's frequency creep by
  about 1.5 % over tens of nanoseconds after every wake.
- `bbpfd`: `vdd vss ref fb en up dn`. `en` (the logic's `en_div`) holds both flops clear while the
  dividers are stopped, so that no reference edge is left standing through a restart
  (docs/failures/bbpfd-wake-stale-reference.md).
- The counter's `rstb` is the logic's `en_div` (circuits/pll.spice). `en_div` leaves the logic
  at a rising or, retimed, at a falling edge of `ref` (the logic learns which: the logic design
  notes, "Start-up, calibration and standby"); the first fb edge after it comes 5.56 / 7.96 /
  9.04 ns later at fast / tt / slow where en_div follows en_dco by 20 ns, as in a wake (the model
  bench's chain deck in the CI script's run of 3b6cc12, 2026-12-21; 6.67 / 8.10 / 9.66 ns with
  en_div 3 ns after en_dco in earlier runs): the level shifter drops the first one or two edges
  after enable, the counter's first rise is its second clock from reset, and which 500 MHz edge
  comes first depends on the dividers' history (docs/failures/cml-div2-preset-model-bench.md).

## Bias
- `bgr` ports `vcc vss ib_dac ib_div`. `ib_dac` is a current that the bandgap sinks (it pulls
  current out of the DAC's reference node, nominal 150 uA). `ib_div` is a current that the bandgap
  sources (into the dividers' npn reference diodes, nominal 150 uA, shared by the two `cml_div2`
  and the `cml2cmos`, each with the same reference diode, so each gets a third).


## CML interface
Every CML pair that leaves a block (`divp divn` of the DCO, `outp outn` of each `cml_div2`) is an
emitter-follower output biased inside the sending block: high level about vcc - 0.85 V,
single-ended swing 300 to 450 mV at every corner, able to drive the next block's input pair
(the clock pair of a series-gated latch, or a level shifter's input pair) and about 20 fF of wire.
Receivers present npn bases (high impedance) and work over that whole range.

## Divider chain
DCO `divp divn` (CML, 2.0 GHz) -> `cml_div2` -> `cml_div2` -> `cml2cmos` (500 MHz, 1.2 V CMOS) ->
`div456` (s1 s0 = 00 /4, 01 /5, 10 /6) -> `fb`.

## Files
One block a file in `circuits/`, each `.subckt NAME ports` with a header giving topology, the
reasons for its sizes, its junction-area and wire-load assumptions, and its measured figures with
the run that made them. Transistors carry junction areas (`as ad ps pd`). Designed resistors and
capacitors are the kit's (`rppd`, `rsil`, `rhigh`, `cap_cmim`). Estimated wire loads are plain `C`
elements named `Cw...`, one on each wired internal net, each value stated in the header as an
estimate: they model wires, not design elements, and go once the block is drawn and extracted.

## The drawn block
The dco (ring, tails, mirror diodes, followers and the eight buffers) is drawn in Magic by
`layout/dco.tcl` (`make layout`, into build/layout/; the kit's npn13G2 and npn13G2V cells come
from the kit's GDS through `layout/kit_gds.py`, which also adds the resistor layers that Magic
leaves out). Its schematic, circuits/dco.spice, has no wire estimates any more: signoff/dco.toml
judges the drawing (the kit's DRC deck, LVS against the schematic, extraction, and the block
alone at the DAC's two ends at three corners), and signoff/jetrelock.toml simulates the
extraction (capacitance only) in every bench that holds the dco. Floorplan (the fourth design:
the ring at twice its current and charge, larger buffers): three slice cells, each a stage with
its two tails, its two buffer followers and its two buffers (stage 1's with the start-up device,
stage 4's with the divider followers), placed as mirror images around a central hub of ring
tracks, every HBT with its emitter along y; each ring node enters the hub by two straight stubs
and carries a wiring load (a Metal3 plate between vss plates, sized so that the nodes without a
divider follower or the start-up device carry as much as those with one), so the eight nodes
carry 37.88 to 37.99 fF each, the two devices' own 2.0 and 0.2 fF counted (wiring alone 35.88 to
37.99 fF, total to ground and neighbours, `signoff extract signoff/dco.toml dco`, 2026-12-21).
117.6 um x 239.4 um (28,150 um2); the script is 347 lines of code.

Benches in `benches/`: plain ngspice decks that instantiate cells by name, feed them from `{vdd}`
and `{vcc}`, and print `name = number`; signoff supplies models, corner, temperature and seed.
