# dco: the eight phases' spacing misses under mismatch

**Seen.** The phases bench (benches/phases.sp, measure/phases.py; 2.0 GHz, no trim, each phase
loaded by a kit clock buffer) on the drawn block's extraction, the CI script's run on a clean
clone of 37e3d50 (2026-12-19): over the row's 10 mismatch samples at tt the largest error of
adjacent spacing was 3.39 to 10.59 ps (sigma 2.4 ps), 7 samples over the specification's 5 ps.

| attempt | what | without mismatch | 10 mismatch samples at tt |
|---|---|---|---|
| 0 | first drawing | 6.03 ps | not run |
| 1 | the drawing: each buffer's gate node between vss walls, all eight gate nodes alike (7.72 to 7.75 fF, from 6.7 to 9.2 fF with up to 3 fF between neighbouring buffers' plates) | 0.39 ps | 3.39 to 10.59 ps (sigma 2.4) |
| 2 | study on the schematic (no wires): the buffers' first inverter four times the area (4/8 um at L = 0.26 um, from 2/4 um at 0.13 um) | | 2.06 to 7.45 ps (sigma 1.63), 7 over; the same schematic as drawn: 4.69 to 10.14 ps (sigma 2.02), 9 over |

Runs: attempt 1, `signoff sim signoff/jetrelock.toml phases --corner tt` (extraction) and the CI
run; attempt 2, `signoff sim signoff/jetrelock.toml phases --corner tt --schematic` in two copies
of the project, 2026-12-19.

**Cause.** Without mismatch the ring's crossings lie within 0.8 ps of T/8 and the followers
within about 1 ps; the error comes through the buffers: each takes about 147 ps from its
follower to its clk, a self-biased first inverter driven by a 0.3 V swing, so a small shift of
its threshold against its own bias point moves the edge by several ps. Four times the first
inverter's area cut sigma by a fifth only: the second inverter, the followers and the ring's
own pairs add the rest.

**Fix (not made).** A buffer whose first stage sees a larger swing (or a differential first
stage that takes both ring nodes of its phase, so that its threshold cancels), and larger
devices throughout; the row stays pending with its best figure, 10.59 ps in the worst sample on
the extraction.
