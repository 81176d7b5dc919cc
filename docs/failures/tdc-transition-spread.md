# tdc: each transition moves by 4.7 to 6.8 ps rms under mismatch, a third of the step

**Seen.** `signoff sim signoff/jetrelock.toml tdc --corner tt --samples 10 -j 1` (schematic,
2026-12-21, run build/sim/before_mm; `python3 -m measure.tdc --spread 10 build/sim/before_mm`):
all ten samples monotonic on both sweeps, mean step 18.23 to 22.23 ps (20.21 ps over the
samples), but single steps down to 3.84 ps (sample 1) and 4.33 ps (sample 9). Each transition's
sigma over the samples is 6.1 to 11.6 ps; less the shift common to the whole line (the mean of
the sample's seven transitions, which moves the centre and no step) 4.65 to 6.80 ps, 0.34 of the
step, where three sigma within half a step (a sixth) was the target. The steps' sigma is 6.8 to
9.7 ps.

**Cause.** Two shares of about the same size, found from the same ten draws: a hand deck of each
sample's bench deck (the same netlist and seed, so the same draws; one ref and fb edge pair at
zero offset at the sources; build/cells/before_s1 .. s10) writes every tap's and every data
buffer's crossing.
- The lines and the data buffers. Slow cells 96 to 97 ps with a sigma of 2.3 to 2.8 ps, fast
  cells 74 to 75 ps with 1.2 to 2.8 ps, data buffers 80 to 85 ps (slow tap at vdd/2 to the
  buffer's output at vr) with 1.5 to 3.9 ps. The transition each sample's lines and buffers
  predict, (data buffer output at vr) - (fast tap at vdd/2), follows the bench (correlation 0.59
  to 0.87) with an own sigma of 2.4 to 5.4 ps, largest at the ends of the lines, where the
  cells' errors add up. The kit buf_1 is slow into these loads (a 0.55 / 0.84 um first stage),
  and every kit MOSFET draws its own length (2 nm) and width (4 nm) whatever its size.
- The StrongARM latch: the bench's transition less that prediction, 3.2 to 4.7 ps own sigma.
  It is not the slope of the data edge (20 to 80 % in 29 ps, about 25 mV/ps: a few mV of latch
  offset would be a fraction of a ps), and doubling the input pair's area (below) hardly moved
  it.

**Tried and withdrawn** (hand decks: the bench deck with the fb source swept up only, -100, -88,
then -76 to +84 ps on the 4 ps grid, then +96 and +108 ps, 47 cycles, read by measure.tdc; the
signoff run's headers for samples 1 .. 10 and the corners; build/cells/vA .. vE, vEnl, vEck):
- both lines' cells and the data buffers as hand-drawn two-inverter cells (lines: 1.0 / 1.5 um
  then 2.0 / 3.0 um, nmos / pmos; data buffers 1.0 / 1.5 then 1.5 / 2.25 um; four transistors
  each, as the kit buf_1), latch input pair 2.0 -> 4.0 um, cross-coupled pairs 1.0 -> 1.5 um,
  slow rppd 6.5 -> 3.15 um and entry rppd 26 -> 18 um for the step and the centre (241
  transistors, as before). Nominal: step 20.25 / 22.94 / 17.56 ps at tt / slow / fast, centre
  -2.0 / -10.0 / -2.0 ps, monotonic on the up sweep. Over the ten samples at tt: monotonic,
  step 18.09 to 21.64 ps, narrowest step 7.83 ps, own sigma 3.53 to 4.88 ps, 0.24 of the step.
  The lines' and buffers' share fell to 1.9 to 3.6 ps (line cells 0.8 to 2.1 ps each, data
  buffers 1.1 to 2.6 ps), the latch's share to 2.3 to 3.9 ps.
- the same with the StrongARM's eleven devices drawn without mismatch (mm_ok = 0, a diagnosis
  only): own sigma 2.13 to 5.50 ps, the latch's share 1.1 to 2.3 ps (about the grid's reading
  error), so the StrongARM still gives about 3 ps a transition at 4.0 / 1.5 um.
- the same with only its clock-side devices (the tail and the four precharge devices) drawn
  without mismatch: own sigma 2.41 to 5.22 ps, the latch's share 1.8 to 2.9 ps. Taking the
  shares' mean squares, the clock-side devices give about 4 ps^2 of the StrongARM's 7 ps^2
  and the input and cross-coupled pairs the rest: about half each, to the resolution of ten
  samples (each run is its own draw: a sigma from ten samples is good to about 24 %).
- the same cells with the 2.0 um latch and a 2.85 um slow rppd, the MOSFETs' width and length
  draws set to zero (a diagnosis only, tap decks): a line cell's sigma fell from about 1.7 to
  about 1.1 ps.
Neither reached a sixth of the step, and that attempt was withdrawn.

**Second attempt: built, measured and kept; the target still missed by 4 %.** Chosen from
hand decks (2026-12-21, schematic, tt; build/mm): tap decks (one edge pair, ten seeds) for the
cells' and data buffers' delays, and a flop deck of 30 separate flops, each clocked and fed by
mismatch-free copies of the line cells, the data edge swept against the clock edge on a 2 ps grid,
for the latch's own sampling offset. The latch's own offset was 2.10 ps rms with the former
sizes, 1.17 ps with tail 2.0 um, pair 4.0 um, cross-coupled pairs 1.5 um and precharge devices
0.3 / 0.26 um, and 0.98 ps with the tail at 4.0 um. Line cells of 4.0 / 6.0 into 8.0 / 12.0 um
gave 1.18 / 0.81 ps a cell (slow / fast); the same width as two separate devices 0.96 / 0.64 ps,
but it took the bench's up sweep from 57 s to 125 s (the former sizes and that variant, one
after the other on the host), so the cells keep one device each (95 s). A skewed data buffer (4.0 / 3.0 um
first stage, 3.0 / 4.5 um second) gave 0.8 ps where a symmetric 1.5 / 2.25 um one gave 1.45 ps.
Built (241 transistors as before): those cells and buffers, the latch with tail 4.0 um, pair
4.0 um, cross-coupled pairs 1.5 um and precharge 0.3 / 0.26 um, slow rppd w 1.0 um l 1.95 um,
entry rppd 9.2 um.
- `signoff sim signoff/jetrelock.toml tdc --corner tt --samples 10 -j 1` (build/sim/a1_mm):
  nominal step 20.79 ps, centre +1.98 ps, valid_ns 0.97; all ten samples monotonic on both
  sweeps, mean step 19.53 to 22.31 ps (21.43 ps over the samples), narrowest step 11.99 ps
  (16.04 to 19.90 ps in the other nine). `python3 -m measure.tdc --spread 10 build/sim/a1_mm`:

  | transition      | t1   | t2   | t3   | t4   | t5   | t6   | t7   |
  |-----------------|------|------|------|------|------|------|------|
  | sigma, before   | 6.09 | 8.39 | 11.60| 10.52| 10.42| 6.89 | 7.64 |
  | own, before     | 6.62 | 5.66 | 5.83 | 6.80 | 5.19 | 4.65 | 5.16 |
  | sigma, now      | 4.76 | 5.79 | 7.55 | 7.11 | 6.99 | 6.86 | 7.92 |
  | own, now        | 3.00 | 2.92 | 2.76 | 1.71 | 2.02 | 3.12 | 3.71 |

  (ps). The largest own sigma is 3.71 ps, 0.173 of the step, against a sixth (3.57 ps).
- `... tdc --corner slow,fast --samples 0 -j 1` (build/sim/a1_corners): step 22.23 / 19.44 ps,
  monotonic, centre +2.01 / -1.96 ps, valid_ns 1.35 / 0.75 (1.56 / 0.78 with the former sizes).
- Sources from the same ten draws (each sample's bench deck with one edge pair at zero offset;
  build/mm/cells_a1): slow cells sigma 0.80 to 1.26 ps, fast cells 0.50 to 1.05 ps (the first
  behind the entry rppd 1.70 ps), data buffers 0.65 to 1.15 ps; the lines' and buffers'
  prediction carries 0.87 to 2.23 ps own sigma (the lines alone 0.84 to 1.91 ps, largest at the
  ends), the rest (latch and the bench's reading of about 1.2 ps on its 4 ps grid) 1.28 to
  2.56 ps. The latch in the TDC gives more than the flop deck's 1 ps: the flop deck had a
  divider of its own for each flop (the TDC's seven share one, each kicking it before the next
  decides) and cells without mismatch around it; that difference was not studied further.
- Cost: the bench's Newton iterations rose from 95,740 to 147,000 at tt; the eleven tt runs took
  178.8 to 271.4 s of analysis time at a load average of 9 to 10 (two above 4 minutes, with the
  same iteration count as the rest).
- Power: the TDC draws 342 uA from vdd at tt where it drew 126 uA (313 against 112 uA at slow;
  a hand deck with the TDC on a supply of its own, one edge pair a 100 MHz cycle, nominal models).
- The loop: `signoff sim signoff/jetrelock.toml model --corner slow` (its blocks and noise stages
  run one deck at a time in a copy of the tree, two at once as committed): TDC step 22.19 ps,
  resolve time 1.254 ns (was 1.470), the TDC's jitter term 1.445 ps (was 1.45), jitter 9.37 ps
  (limit 10), cold start 6.03 us, relock 0.373 us.

**Fix.** Not complete, and not kept in the tree (circuits/tdc.spice holds the sizes of the
first attempt's table "before"): it misses a sixth by 4 %, its bench runs took up to 4.5
minutes (the row's bench must keep to 4), the TDC's current rose 2.7 times, and with it the
planted slow-resistor fault no longer moves the jitter row at slow (its larger step takes the
seventh transition outside the model bench's sweep, so the blocks stage stops instead; a
smaller slip was not run). The rest of the way to a sixth is the latch's share in the TDC (its
shared reference, and its clock-side devices once more) and line cells whose length draw
averages (two devices in parallel) within the bench's 4 minutes.

**Third attempt: the shared reference, measured on hand decks and not built.** The second
attempt's section leaves the latch's share in the TDC (its own offset 0.98 ps in the flop deck,
where each flop had a divider of its own) to the seven latches' one reference divider, each
kicking it before the next decides. Hand decks (2026-12-21, schematic, tt; build/hand): each
sample's bench header (the `_mismatch` sections and `.option seed=N`, N = 1 .. 10, as the signoff
run writes them) and netlist, the bench's drivers and loads, one ref and fb edge pair (fb at
-60, 0 and +60 ps from ref at the sources), read in the second cycle: vr at each fast tap's
rising vdd/2 crossing (the moment each latch starts to decide), every tap's and data buffer's
crossing, the data buffer's and the fast tap's 20 to 80 % times, and the mean supply current.
Two netlists: the one in the tree ("now") and the second attempt's sizes written from its
section above (its cells, data buffers, latch and resistors, the precharge devices read as
0.3 um on the outputs and 0.26 um on the inner nodes, the input stages the kit buffers as in
the tree; "second"), which give back its
figures: 344 to 350 uA (342 uA there) and the lines' and buffers' prediction 0.87 to 2.20 ps own
sigma (0.87 to 2.23 there).

| figure (ten samples, tt, zero offset unless named) | now | second |
|---|---|---|
| vr at latch 0 .. 6 as it starts to decide, mean (mV) | 801, 794, 782, 770, 758, 748, 742 | 804, 780, 756, 737, 719, 700, 687 |
| vr sigma over the samples, each latch (mV) | 1.38 to 1.67 | 1.26 to 1.77 (1.39 to 1.97 at -60 ps, 1.45 to 1.85 at +60 ps) |
| of which common to the seven (vr at rest) (mV) | 1.44 | 1.44 |
| vr own sigma, less the sample's mean of the seven (mV) | 0.31 to 0.90 | 0.27 to 1.10 (0.33 to 1.11 at -60 ps, 0.35 to 0.68 at +60 ps) |
| data buffer output, 20 to 80 % (ps) | 27.7 to 32.7 | 14.7 to 19.5 |
| fast tap, 20 to 80 % (ps) | 31.7 to 36.5, sigma 0.40 to 1.35 | 19.1 to 32.6, sigma 0.32 to 0.48 |
| lines' and buffers' prediction, own sigma, t1 .. t7 (ps) | 5.30, 4.20, 4.40, 3.75, 2.38, 2.55, 3.16 | 2.20, 1.62, 1.17, 0.87, 1.40, 1.62, 2.06 |
| the same with the fast tap read at 0.35 V in place of vdd/2 (ps) | 5.68, 4.26, 4.34, 3.66, 2.43, 2.50, 3.03 | 2.22, 1.57, 1.17, 0.85, 1.41, 1.63, 2.06 |
| TDC supply current, mean over two cycles (uA) | 133 to 135 | 344 to 350 |

- The kicks are large but the same in every sample: each evaluation takes vr down by 6 to
  12 mV (now) and 13 to 24 mV (second), 59 and 117 mV from the first latch to the last, and
  alike within 6 mV whether the earlier latches decided one way or the other (-60, 0, +60 ps).
  What the samples move is 1.44 mV common to all seven (the divider's own resistor draw: it
  moves the centre, no step) and up to 0.90 / 1.10 mV latch by latch; over the data edge's
  slope at vr (about 24 mV/ps now, 38 mV/ps second) that is at most 0.04 / 0.03 ps a
  transition. The shared reference is not the latch's extra share: separate dividers (seven
  times the divider's current, about 60 uA by the circuit's header, 45 % of the 134 uA measured now) or a stiffer reference would
  take out a systematic droop and leave the spread where it is. Not built, and no signoff run
  of it: the hand decks put its gain below 0.1 ps against the second attempt's 3.71 ps.
- The fast tap's slope: reading it at 0.35 V (about the tail's threshold) in place of vdd/2
  moves the prediction's own sigma by at most 0.38 ps now and 0.05 ps second, so the clock
  edge's shape is not the extra share either.
- What is left of the second attempt's latch share. There the bench less the prediction was
  1.28 to 2.56 ps own sigma, which holds the bench's reading on its 4 ps grid (about 1.2 ps)
  and the latch's own offset (0.98 ps in the flop deck): together about 1.55 ps, and the
  largest of seven sigmas from ten samples (each good to about 24 %) reads about a third
  above its true value. So the second attempt's residual is, to the resolution of ten
  samples, the latch's own offset and the reading, not a shared-reference term; what the
  flop deck gave for the latch (tail 4.0 um: 0.98 ps) is what the TDC gets.
- What that leaves for a sixth. With the cells in the tree the lines and data buffers alone
  carry up to 5.30 ps own sigma (t1), above the 3.57 ps target before the latch and the reading
  are added, so no change to the latch or its reference alone can reach a sixth; the cells are
  what must change, and the cells that reach it (the second attempt's 4.0 / 6.0 into 8.0 /
  12.0 um) are what raised the current 2.6 times (the hand decks: 133 to 135 against 344 to
  350 uA) and the bench's iterations. The way left runs through the cells' cost: cells of that
  accuracy at lower current and fewer time points (for example a lower-swing or current-starved
  line; neither tried), not the reference. The same hand decks with the second attempt's
  latch, data buffers and resistors and smaller line cells (first / second inverter, nmos /
  pmos; the step and centre not retuned, so these are the lines' share and the current only):

  | line cells | TDC current (uA) | lines' and buffers' prediction, own sigma t1 .. t7 (ps) |
  |---|---|---|
  | kit buf_1, with the tree's latch and data buffers (now) | 133 to 135 | 5.30, 4.20, 4.40, 3.75, 2.38, 2.55, 3.16 |
  | 2.0 / 3.0 into 4.0 / 6.0 um | 254 to 258 | 2.68, 2.21, 1.23, 1.23, 1.50, 1.90, 2.39 |
  | 3.0 / 4.5 into 6.0 / 9.0 um | 301 to 304 | 2.31, 1.88, 1.05, 1.11, 1.38, 1.76, 2.17 |
  | 4.0 / 6.0 into 8.0 / 12.0 um (second) | 344 to 350 | 2.20, 1.62, 1.17, 0.87, 1.40, 1.62, 2.06 |

  The lines' share falls slowly with the cells' width, largest at the lines' ends in every
  row; at half the second attempt's widths the current is still 1.9 times the tree's, and
  the bench read the second attempt's largest own sigma (3.71 ps, t7) 1.4 times what its
  prediction, the latch's 0.98 ps and the reading's 1.2 ps add up to (2.58 ps), so a
  narrower line is not expected to reach a sixth on the bench either (not run).

**Run** (third attempt). Hand decks in build/hand, 2026-12-21, schematic, tt, one ngspice run at
a time (load average 5 to 6 on the host): 11 decks of each netlist at zero offset (the nominal
models and samples 1 .. 10), the second netlist's samples 1 .. 10 once more at -60 and +60 ps,
4.3 to 5.7 s (now) and 6.5 to 9.4 s (second) of ngspice analysis time each; the two narrower
lines' 11 decks each (nominal and samples 1 .. 10, zero offset); about 7 CPU-minutes in all. No signoff run: circuits/tdc.spice is unchanged.

**Run.** For the first attempt: the signoff run above (eleven runs, 1.9 to 2.9 min of ngspice analysis time each, one at
a time); the tap decks (8 s each) and the up-sweep decks (75 s each) in build/cells, tt unless
named, 2026-12-21, schematic. For the second: the runs named in its section.
