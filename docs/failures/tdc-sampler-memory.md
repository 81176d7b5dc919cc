# tdc: the sampling flop remembered the previous code

**Seen.** In the closed loop on transistors at tt the TDC's code depended on the previous
cycle's code by up to about two steps at nearly the same input. Phase error at the detector
inputs (less the bench's centre) against the count of ones read 4.5 ns after the ref edge:
-5.2 ps -> 5 (previous code 6), -16.5 ps -> 4, -27.4 ps -> 3, then twenty cycles from -41 to
-2.6 ps all -> 3 (previous 3), +12.4 ps -> 4, +10.1 ps -> 6 (previous 6). The tdc bench swept the
offset upward only, so it never saw it. The same flop gave one near-tie settling of 4.18 ns at the
slow corner.

**Cause.** The flop was a true-single-phase-clock stage whose output was held by a weak keeper
inverter. On a near-tie its second and third stages left the output node between the rails and
the keeper, still holding the previous code, decided: a memory of one cycle, and a slow
regeneration where the keeper and the clocked stage fought.

**Fix.** Each cell samples with a sense-amplifier flip-flop: a StrongARM latch whose outputs and
inner nodes are precharged to vdd while the fast tap is low (nothing survives from the previous
cycle), evaluating on the fast tap's rising edge against a shared reference (2/3 vdd from an rppd
divider, held by a cap_cmim), then an SR latch of two kit NAND2 that holds the decision until the
next fast-tap edge. Two traps met on the way, both in the circuit's header: with the latch's
input device on the tap itself, its state-dependent gate capacitance slowed the slow line by
about 10 ps a cell wherever the clock had come first (steps falling from 20 to 8 ps along the
line), so a kit buffer now drives the latch's data input; and with an inverter there instead, the
data device turned off as the edge passed and a near-tie hung at mid-rail (oa 0.57 V) for over a
nanosecond.

**Seen again.** With the SR latch's inputs on the kit NAND2's A pin, the first up-and-down bench
run (tt, slow, fast) read every transition of the down sweep 8 ps (tt, fast) to 8 to 12 ps (slow)
below the up sweep's: the new flop still had a memory, though a smaller one.

**Cause.** The A pin drives the upper device of the NAND's series pair. Its gate charge depends
on the other input, i.e. on the held code: with qb high the device below conducts, the upper
device's source sits on vss and its gate carries a full channel; with qb low that source floats
up and the gate carries little. So the latch output on the side that lost last cycle carried the
larger load, fell more slowly and lost again near a tie.

**Fix.** oa and ob go to the B pins (the lower device, source on vss, the same gate charge
whatever the held code). The two sweeps then agree within the bench's 4 ps grid.

**Bench.** The tdc bench now sweeps up and then down over the same 4 ps grid and measure.tdc
prints hyst_ps, the largest distance between a transition's brackets (last offset read below
its count, first read at or above it) on the two sweeps, and hyst_mid_ps, the largest difference
of the brackets' midpoints.

**Run.** Hand decks of the tdc bench (build/tdcfix, schematic, tt / slow / fast) for the design
steps. `signoff sim signoff/jetrelock.toml tdc --corner tt,slow,fast --samples 0` with the NAND
A pins: hyst_mid_ps 8.2 / 12.4 / 8.0 ps (all seven transitions shifted; hyst_ps 4.2 ps at
tt). With the B pins: `signoff sim ... tdc --corner tt --samples 10` and
`... --corner slow,fast --samples 0`:
hyst_ps 0.003 / 0.03 / 0.17 ps at tt / slow / fast and at most 0.04 ps over the ten mismatch
samples; a hand sweep at tt with 1 ps a cycle put the up and down brackets of transitions 3
and 4 edge to edge (within 1 ps). Settling: valid_ns 1.15 / 1.52 / 0.83 ns (was 4.18 ns at
slow).
Still met after the mismatch fix (6.5 um slow cells, 26 um entry, latch 2.0 / 1.0 um; see
"tdc: code not monotonic under mismatch with the sense-amplifier flops"): hyst_ps 0 at tt, slow
and fast and at most 0.08 ps over the ten mismatch samples (`signoff sim ... tdc --corner
tt,slow,fast --samples 0` and `... --corner tt --samples 10`, build/tdcmm).
