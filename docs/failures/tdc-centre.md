# tdc: the centre moved the wrong way with an entry delay on fb

**Seen.** With the first flop and line sizes the 3 -> 4 transition sat at about -70 ps. Two
extra kit buffers added on fb's side to move it towards zero moved it further from zero; with
no entry delay at all it sat at about +42 ps.

**Cause.** Flop i reads 1 when t(fb) - t(ref) > (tap delay of ref's path - tap delay of fb's
path at tap i) + the flop's own data-to-clock offset. Delay added to fb's path lowers every
threshold, it does not raise it. The flop (a true-single-phase-clock stage) also takes data
that comes up to about 15 ps after its clock edge, an offset of its own.

**Fix.** One entry-delay buffer on fb (about 45 ps at tt) with the input stages matched: the
centre lands within a few tens of ps of zero; it moves with the corner because the entry delay's
delay tracks the transistors while the step does not. The loop reads the centre at each corner.

**Run.** Sweep bench (tdc alone), schematic, tt, with 2, 0 and 1 entry-delay buffers.

**Seen after.** With the step made flat, the kit-buffer entry delay left the centre at -23 ps at
tt and about -49 ps at slow, where the first transition fell below the sweep's -120 ps end
(measure.tdc raised: counts 1 to 7 only). The buffer's delay tracks the transistor corner.

**Fix.** Both inputs now pass two equal kit buffers, and the entry delay on fb is an rppd resistor
(0.5 x 11 um) into the first fast cell: its RC delay moves little with the corner. Tap-0 delay
difference: -29.9 / -35.7 / -24.5 ps at tt / slow / fast (was -54 / -79 / -36 ps).

**Run.** tdc bench at tt and slow (schematic); tap-delay bench at the three corners.
