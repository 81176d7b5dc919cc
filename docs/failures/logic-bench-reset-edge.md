# logic: an Icarus bench's reset without an edge

**Seen.** The corner bench (tb/jetrelock_corner_tb.sv) on the slow corner's band table read the
trim count as x: the falling-edge feedback counter held x from time 0.

**Cause.** The bench started rst_n at 0 by its declaration, which makes no falling edge, so the
fb domain's flops (reset asynchronously by rst_n) were reset only by a clock edge that came
while rst_n was low; at slow fbclk's inverted edge came after the release.

**Fix.** The calibration, branch and corner benches assert reset by an edge (1, then 0 at 1 ns,
as the reset test does). The logic itself was right: a real reset is a level, and the reset test
checks every output known after an edge.

**Run.** The corner bench at tt, slow and fast, N = 16, 20, 24 (2026-12-20): every case's line
read and checked, 0 failures.
