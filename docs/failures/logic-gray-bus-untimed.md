# logic: the feedback counter's Gray bus was untimed

**Seen.** The timing check declared clk and fbclk asynchronous groups, which cut every path
between them, the Gray bus into the synchroniser included; and fbclk was timed at 3.9 ns where
the fastest feedback (band 7 code 255 at fast, 4.196 GHz on the extracted ring, N = 16) is
262 MHz, 3.81 ns. The fb domain's reset note also said fb does not run while the logic is held,
but en_dco and en_div reset high.

**Cause.** The crossing's one requirement, each Gray bit arriving within one fb period of its
launch so that a sampling edge sees at most one bit changing, was never stated to the timer.

**Fix.** model/sta_logic.tcl times fbclk at 3.8 ns, makes paths from clk's domain into fbclk's
false (the fb flops take only rst_n), constrains each Gray bit to its first synchroniser flop by
`set_max_delay 3.8`, and counts those paths (20, the two counters') and any other crossing (0),
failing otherwise. The fb domain's reset note now says that fb runs while the logic is held and
why no window depends on the first edges after the release.

**Run.** model/synth_logic.tcl (2026-12-20): the Gray buses +3.264 / +3.581 ns at slow / fast,
the counters' own paths +1.783 ns setup at slow, +0.158 ns hold at fast.
