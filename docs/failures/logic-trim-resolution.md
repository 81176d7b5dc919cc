# logic: the trim's count too coarse at slow

**Seen.** The trim counted fb's rising edges over 128 reference cycles at fine codes 32 and 224:
D about 12, 18 and 26 at slow, tt and fast (1.00 / 1.47 / 2.05 MHz/LSB on the extracted ring),
with up to two counts of error, up to 17% of gain error at slow.

**Cause.** Each window's count of one edge a period lies within one fb period of the true
count, so D (two windows) lies within two; at slow D is only 12.

**Fix.** The trim counts both edges of fb: a second Gray counter on the inverted fbclk (no new
port on the logic, the same windows, no cold-start time). A window's count of both edges lies
within max(h, 1 - h) of a period, h being fb's high share (div456: 2 of 4, 2 of 5, 3 of 6
clocks), so D doubles and its bound becomes 2.4 (N = 20) or 2 (N = 16, 24): 6.6 / 9.8 / 4.8 % at
tt / slow / fast at N = 20. A longer window would have cost 2.6 us a trim pass for each
doubling (the cold start at fast was 8.2 us against 10); counting the level shifter's 500 MHz
output needs a new port.

**Run.** Icarus, tb/jetrelock_corner_tb.sv on each corner's band table at N = 16, 20, 24 (the
logic bench's corner cases, 2026-12-20): every D within 1 of its nearest count; the model's cold
start on the corners' figures 6.67 / 5.82 / 8.17 us at tt / slow / fast, unchanged by the
second counter.
