# tdc: the tdc bench measured the TDC in other surroundings than the loop's

**Seen.** The tdc bench read the centre (the 3 -> 4 transition) at +1.98 ps at tt, -2.01 ps at
slow and +6.01 ps at fast, while the closed-loop bench's own TDC deck, the same TDC with the
loop deck's surroundings, read -10.92, -15.50 and -0.88 ps (the CI script's run of 1b72716,
2026-12-20, schematic; loop/CORNER/tdc). The model bench's block deck, a copy of the tdc bench's
deck, gave the behavioural model the bench's centre (+3.00 / -2.92 / +3.01 ps on its 6 ps
grid), 0.7 of a step away from the loop's at tt.

**Cause.** The bench's deck drove and loaded the TDC unlike the loop: ref from a kit
sg13g2_buf_2 through 100 ohm (the loop: a kit sg13g2_buf_4 through 50 ohm), a kit
sg13g2_inv_1 on ref and on fb standing for the BB-PFD (1.86 um of gate, against the bbpfd's
1.16 um and its own switching), 3 fF of wire on ref and fb (pll.spice: 10.8 and 15.3 fF), an
inverter input and 2 fF on each of q0 .. q6 (the loop: 16 fF of the logic's input pins and
5.4 fF of wire), and fb high half the period where the /5 counter holds it high 2 of 5 clocks
(4 ns of 10). The loop bench substituted its surroundings into its copy of the deck line by
line; the block deck did not.

**Status (2026-12-21): built and measured, not taken.** The change below was made on the bench,
run at the three corners and in the ten samples (every row met) and then withdrawn before the CI
script's run of that day, for two reasons: it costs 26 to 36 % more Newton iterations a tdc run
(sixteen runs in a CI run, three of them in the fault stage, which waits for them) and 15 to
28 % more in the loop's and the model's TDC decks, while the sign-off's run time is over its
target; and the model bench's figures with the loop's TDC centre were run at tt and fast only,
together with a change of the tuning deck's drivers that was not taken either (the
design-failure note on the tuning deck's inverter drivers). Until it is taken, benches/tdc.sp
keeps the surroundings described under Seen, the loop bench substitutes its own into its copy,
and the model's block deck takes the bench's. What it would take: the fb window's time points
(a quarter of the run) back, and the model bench at the three corners and its fault with these
block figures.

**Fix (as built, not taken).** benches/tdc.sp had the loop's surroundings: buf_4 through 50 ohm on ref, the wire
estimates of pll.spice on ref, fb and q0 .. q6, the real bbpfd on ref and fb with 16 + 4.5 fF on
up and dn, 16 fF of logic pins on each q, fb high 4.0 ns (mid-level to mid-level). The fb driver
stayed a kit sg13g2_buf_2 through 100 ohm (its output stage, 2.24 / 1.48 um, is about the
counter's output inverter, 2.5 / 1.5 um). The loop bench's TDC deck and the model's block deck
replaced only the fb source and the tran line (benches/loop.tcl, tdc_start;
benches/blocks.tcl, tdc_make), both with the same 40 % fb duty.
The transitions moved by -6 to -15 ps, so the sweep moved with them: with the old offsets
(4 ps grid from -76 to +84 ps at the source) t1 at slow fell into the coarse margin (read at
-77.69 ps on a 12.16 ps bracket); in the change the offsets ran 16 ps lower (4 ps grid from -92 to +68 ps,
12 ps points at -116, -104, +80 and +92 ps: the same 91 cycles), and at slow t1 reads -81.75 ps
on a 4.31 ps bracket. The detector sees the offset later than the source sets it, by 4.2 ps at tt,
5.5 at slow and 2.2 at fast (the mean over the sweep; fb's path is the slower: buf_2 through
100 ohm into 15.3 fF and the bbpfd, against buf_4 through 50 ohm into 10.8 fF), so at slow the
fine grid reads from about -86.5 to +73.5 ps at the detector, 4.8 ps below t1.

**Run.** 2026-12-21, schematic: the bench before and after at tt, slow and fast (`signoff sim
signoff/jetrelock.toml tdc --corner CORNER --samples 0`), the ten mismatch samples after (hand
runs with signoff's sample headers) against the CI script's run of 1b72716, and the loop's and
the model's TDC decks before and after (hand runs with that CI run's corner headers); the
figures and the runs are in the design-failure note "tdc: the tdc bench took 10 to 12 minutes a
run", section "2026-12-21: the loop's surroundings, and a shorter period or looser tolerances
(not taken)".
