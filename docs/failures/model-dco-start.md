# model: DCO start

Seen: the behavioural model's first compared edge saw +10.46 steps (+157 ps) with +100 ps
asked (default run, trace).

Cause: the Verilog-A DCO integrated from time 0, while the co-simulated logic's outputs were
still 0 (before its first evaluation) and then settling through the DAC's RC: for about 0.6 ns
the fine code was far below the preset and the DCO ran 186 MHz slow.

Fix: the DCO integrates from a start time, tstart, which the deck sets to the first compared
edge (now at 3 ns, with rstn released 2 ns before it as in the transistor loop); the phase
error there is exactly the one asked for. run_model.tcl prints it as start_error_steps.

Run: tclsh model/run_model.tcl (defaults): start_error_steps = 6.666 (+100 ps), lock in 11
cycles.
