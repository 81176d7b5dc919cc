# DCO drawing: the buffers' footer net under the gate node's plate

**Built.** The first drawing of the buffers' footer net bs (layout/dco.tcl, dco_buf): from each
first inverter's source up to Metal4 and straight down beside the drain column, under the
coupling capacitor's Metal5 bottom plate (the gate node g) for about 7 um, out at the cell's
lower edge at x 4.95.

**Seen.** Magic's extraction (`make extract`, 2026-12-21, capacitance only): each buffer's g
carried 0.95 to 1.03 fF to bs, its total 8.44 to 8.47 fF against 7.72 to 7.75 fF before the
footer (the op and on halves 84 aF apart in that coupling). DRC and LVS passed.

**Cause.** Metal4 under the bottom plate: about 2 um2 of overlap with g's plate plus its
fringe.

**Fix (kept).** The wire runs across above the plate (at the source's height) to x 1.0 and down
beside the plate, and the slice takes it at x 1.0: g now carries 0.40 to 0.48 fF to bs, 7.97 to
7.99 fF in all (0.35 % spread, as before the switches); DRC and LVS pass. The tuning bench's tt
and slow runs of this change (2026-12-21) were made on the first drawing, its fast run and every
later bench on the kept one: the ring's nodes are the same in both (12.35 to 12.40 fF).
