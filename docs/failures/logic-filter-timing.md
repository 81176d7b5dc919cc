# logic: the filter's path from the detector pins to the code registers

Seen: the first cut sampled the detector and updated the codes on the same falling edge: a
popcount, two multipliers, three adders, two clamps and the modulator's carry lay between the
detector pins and the code flops, about 10.3 ns at the typical Liberty and 16 ns at the slow
one (OpenSTA on the project's Yosys netlist, ideal clock) against 3.9 ns from the detector's
settling to the falling edge. The 19 DAC lines were decoded combinationally from the code and
glitched on every change; the synthesis put one inverter on each of 111 flops' clocks.

Cause: a combinational filter in a window of less than half a cycle, and falling-edge flops
legalised one by one to the kit's rising-edge flop.

Fix: the detector is registered first, on the falling edge; the eight possible next states of
the filter (one for each decoder outcome) are computed from the registered state over the
whole cycle before the sample; the half cycle after it holds only the decoder and an 8-way
selection into the code, integrator, accumulator and DAC-line flops on the next rising edge
(one cycle of loop delay). One kit inverter makes the falling-edge clock. Adders map to
Sklansky prefix adders, ABC maps for delay with buffering against the slow Liberty; the
popcount is a balanced tree (a serial one left 0.34 ns of half-cycle slack, the tree 0.81 ns).

Run: tclsh model/synth_logic.tcl (Yosys 0.69, OpenSTA 3.1.0, slow 1.08 V 125 C with a 5%
derate): worst setup slack 0.813 ns (half-cycle), 1.175 ns (full-cycle), hold 0.149 ns at fast.
