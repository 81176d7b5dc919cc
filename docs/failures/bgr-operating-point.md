# bgr: DC operating point not found in the divider bench

**Seen.** In `signoff sim signoff/jetrelock.toml dividers --corner tt` the first transient's
operating point failed ("Dynamic gmin stepping failed", "source stepping failed", singular matrix
at the cml2cmos tail resistor), so every run of the sweep started from no solution. The same
netlist had converged in a scratch run with a different include order.

**Cause.** Both loops of the bandgap (the Vbe/R loop and the VT ln 8 / R loop) also have a
zero-current solution, and every bias current in the chain hangs on them; gmin and source
stepping walk into the dead state and stall there.

**Fix.** The divider bench gives .nodeset hints on the bandgap's loop nodes (x, p, z, q, y, the
start-up sense nodes and the bias line). A hint only starts the Newton iteration; the transient
start-up from a supply ramp (benches/bgr.sp) shows that the start-up circuit finds the same point
unaided. Any deck that holds the bandgap (the closed loop too) needs the same hints.

**Run.** `signoff sim signoff/jetrelock.toml dividers --corner tt`, first attempt; rerun with the
hints converged.
