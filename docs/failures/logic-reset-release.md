# logic: reset release and the reset test

Seen: (1) the Icarus reset test passed only because a falling clock edge came during reset:
with reset released at 3 ns, before any clock edge, 34 of the 63 output bits stayed unknown.
(2) With the synchronised release, the first timing check gave -2.94 ns recovery slack from
the second synchroniser flop to the reset pins (half a cycle; about 256 flops on one
sg13g2_dfrbpq_1 output), then -0.10 ns with the filter's table taken off the reset.

Cause: (1) the bench held rst_n at 0 from its declaration, which gives Icarus no falling edge,
so no always_ff block ran its reset branch until a clock edge did; the logic's release was
asynchronous. (2) An unbuffered high-fanout reset net in a half-cycle window.

Fix: (1) the bench asserts reset with a falling edge of rst_n (as in hardware, where reset is
asserted), releases it before the first clock edge and checks that every output is known and
at its preset until the first update, then repeats with the clock running. The release is
synchronised (rising edge, then falling edge); the logic answers the sample of the compared
edge after that. (2) The table (200 flops) and the detector's sampling flops carry no reset
(they follow their inputs every cycle), and a kit sg13g2_buf_8 drives the released reset in
synthesis: recovery slack 3.70 ns at slow.

Run: tb/jetrelock_reset_tb.sv in Icarus 13 (63 outputs checked, 0 unknown); model/synth_logic.tcl.
