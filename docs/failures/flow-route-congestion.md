# flow: the logic's detailed routing did not converge in time

Seen: the logic through the stock OpenROAD flow (flow/run.tcl on one core, 2026-12-20), with
the speed script of Yosys's ABC (12,643 cells, 152,000 um2), a square core at 45% and no cell
padding: the global router reported no overflow, but the detailed router's first pass took
25 minutes and left 4,466 violations (1,616 shorts and 1,381 spacing violations on Metal2,
where the cells' pins are reached; Metal4 and Metal5 carried 29 mm of the 376 mm of wire), and
its second pass ran as slowly. The run was stopped in that pass, 55 minutes after it started.

Cause: pins too dense for Metal2 access between abutting cells, with more cells than the logic
needs (the speed script's restructuring and buffering); each pass of the router then repairs
thousands of local conflicts.

Fix: synthesis with ABC's area script (11,080 cells, 127,000 um2), the core at 35%, and one
site of padding on either side of every cell in global and detailed placement (flow/config.mk).
Run: flow/run.tcl on one core, 2026-12-20: 11,236 cells after routing; pin access 37 s (385 s
before); the detailed router's first pass 12 minutes with 2,501 violations, clean after its
fifth; 48 minutes in all ("jetrelock: the logic's OpenROAD flow", section "Runs").
