# div456: lock-up pair of the /6 Johnson ring

**Seen.** The first counter's /6 logic was a 3-bit Johnson ring, A' = not C. Its unused states
010 and 101 swap for ever (fb toggling every clock, a divide-by-2), and neither reset nor the /4
and /5 sequences reach them, so only a glitch could put the counter there, and nothing would
bring it back.

**Cause.** A Johnson ring of n flops has 2^n - 2n unused states, which form their own cycle
unless the next-state logic breaks it.

**Fix.** Flop A's next state is A' = not(B (not A + not s1) + C (s0 + s1)): at /6 that is
not C and (A + not B), equal to not C on the six states of the cycle, and 0 in 010, so
010 -> 001 and 101 -> 010 -> 001. /4 (A' = not B) and /5 (A' = not(B + C)) were already
self-correcting. Every state now reaches its cycle within two clocks at every ratio. The logic
sits in flop A's input stage, in the TSPC counter that replaced the kit-cell one.

**Run.** measure.dividers' logic model (tests: every state reaches its cycle; the plain ring
locks), and the dividers bench: two counters that are never reset start from the planned state
(.ic on their state nodes) at each run, 14 cases covering every state off the /4, /5 and /6
cycles; every case divides by its ratio with the right high time after six clocks at tt, slow
and fast.
