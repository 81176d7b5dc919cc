# resynth.tcl: the stock flow's floorplan stage, after its own timing repair (POST_FLOORPLAN_TCL
# of flow/config.mk): OpenROAD's timing-driven resynthesis of the logic cones whose endpoints
# miss setup at the slow corner (resynth_annealing: ABC operations on those cones chosen by
# simulated annealing; fixed seed, 50 iterations). Synthesis maps for area against the whole
# 10 ns period; the one path that it leaves too deep is the detector's decoder
# (jetrelock_perr), from the TDC and BB-PFD inputs, in place up to 4.1 ns after the reference
# edge (flow/jetrelock_ctrl.sdc), to the sampling flops on the falling edge at 5 ns: about
# 2.2 ns of logic at slow after area mapping, where the flow's sizing and buffering alone left
# the routed layout 0.49 ns short (flow/run.tcl, 2026-12-21). At this stage (no wires yet) the
# worst setup slack went from -1.17 to -0.19 ns with 200 iterations, the best found by the
# tenth; plain resynth made it worse (-1.43 ns). The formal equivalence of the synthesised
# and routed netlists (flow/equiv.tcl) covers what this changes.
puts "resynth.tcl: worst setup slack before: [worst_slack -max]"
resynth_annealing -corner slow -seed 1 -iters 50
puts "resynth.tcl: worst setup slack after: [worst_slack -max]"
