# model: the dividers' restart puts the feedback edge nanoseconds off

**Seen.** With the divider restart measured at the corner (benches/blocks.tcl: the first fb edge
6.85 ns after en_div rises at tt, 9.72 ns at slow, 6.44 ns at fast; the level shifter drops the
first one or two edges after enable), a restart at a rising reference edge leaves the first fb
edge 3.0 ns early at tt, and one at the falling edge 4.9 ns late at slow: 100 to 250 TDC steps.
The loop pulled that in with its saturated detector in 50 to 70 cycles, or not within the run
(relock 0.73 us and "not locked" at tt with 2 and -3 ns).

**Cause.** The restart's delay (the CML chain's start-up, the counter's first count from its
reset state, the chain's delay) is several nanoseconds and moves by about 3 ns over the
corners; the TDC sees +-70 ps.

**Fix.** The sequencer learns the offset: after the cold start's first lock it restarts the
dividers once more with the ring at the locked frequency and sums the fine code over the
pull-in until lock, A = sum(code) - n I, the phase pulled in in LSB-cycles, which needs no
knowledge of the DCO gain. Where |A| is over a quarter period (|A| D > 48 TRIM_M), the release
moves to the other clock edge and A is learned again. Each wake then adds A to the code over a
few cycles before the loop's first compare (COMP, at most 96 LSB a cycle). The model takes the
restart after a 20 ns stop (the learning restart) and after a standby as the same; that is not
checked on transistors.
