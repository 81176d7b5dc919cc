# flow: the kit's magic RC rules as they stand

Seen: timing the routed logic at the slow corner with the kit's maximal OpenRCX rules
(libs.tech/librelane/openrcx/ihp-sg13g2.max.magic.rules) and the fast corner with its minimal
ones, as they stand, gave a worst setup slack of -4.911 ns at slow (from the loop filter's
integrator, u_lf.integ[23]) on the layout whose stock extraction times at -0.492 ns
(flow/run.tcl on two threads, 2026-12-21, the layout before flow/resynth.tcl). The DAC lines
arrived 3.25 ns after the edge at slow, against 2.12 ns.

Cause: that rule set is a calibration of its own. On this layout its nominal gives 139.8 pF over
the 11,637 nets, against 54.5 pF from the flow's rules (the platform's rcx_patterns.rules, the
kit's IHP_rcx_patterns.rules, which the flow's layer RC was fitted to, and which carries no
coupling columns); its maximal and minimal sets lie +11.4 % and -12.3 % from its own nominal
(155.7 and 122.6 pF). Taken as they stand the corners mix a 2.6 times larger calibration with
the corner's spread.

Fix: the corner rules are the flow's own rules with each column (coupling, fringe, resistance)
scaled by the median ratio of the kit's corner to its nominal over its tables
(flow/rc_extract.tcl). Runs: flow/run.tcl on two threads, 2026-12-21, on the RTL before that
day's logic changes: 61.00 and 46.65 pF against 53.65 pF nominal (+13.7 %, -13.0 %); worst setup
+0.258 ns at slow, worst hold +0.100 ns at fast. The bench's run on the day's RTL ("jetrelock:
the logic's OpenROAD flow", section "Runs"): 61.31 and 46.86 pF against 53.92 pF nominal (+13.7
%, -13.1 %; 11,406 nets); worst setup +0.452 ns at slow with the maximal, worst hold +0.104 ns
at fast with the minimal interconnect. Which of the kit's two nominal calibrations is right is
not settled here: a field solver or a silicon-correlated reference would settle it.
