# logic: the restart's first edge after the sample

**Seen.** After the trim's restart and the learning restart the dividers were released at the
falling edge of the reference first: the first fb edge came twake - 5 ns late against the
compared edge, 4.66 ns at slow (twake 9.66 ns on the extracted ring) and 3.1 ns at tt (8.10 ns).
The TDC settles 1.56 ns and the BB-PFD 0.70 ns after the later edge at slow, so at slow the
levels were in place 6.2 ns after the compared edge, after the 5 ns sample: the first compared
edges were sampled mid-change until the learning moved the release to the rising edge.

**Cause.** The first release edge was chosen on the schematic's restart delays (6.4 / 6.9 /
9.7 ns), where the falling edge suited tt.

**Fix.** The first release is at the rising edge: the first fb edge comes 10 ns - twake early,
3.33 / 1.90 / 0.34 ns at fast / tt / slow on the extracted ring, the reference edge is the later
one and the levels are in place 1.56 ns after it at most. Where the learned offset passes a
quarter period (only for twake under 7.5 ns: fast) the release moves to the falling edge, and
the fb edge then comes under 2.5 ns late (1.67 ns at fast), its levels in place within 4.1 ns.

**Run.** The model's cold start on the corners' block figures (run_model.tcl coldstart by hand,
2026-12-20, the model's detector not yet deciding after the later edge): 6.67 / 5.82 / 8.17 us at
tt / slow / fast (8.19 / 8.46 / 6.71 us with the falling edge first, the model bench's CI run):
one pull-in after each restart at tt and slow, two at fast.
