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

**Later.** With the start-up as it now stands (sense devices that turn the start-up off at 10
to 50 mV, cap_cmim on the sense nodes, on y and on ib_div; see "bgr: start-up circuit that never
turned off"), the operating point converges without any hint: the bandgap design deck at tt,
slow and fast, each at -40, 27 and 125 C (ngspice's dynamic gmin stepping, currents equal to
those found with the hints), and the dividers bench's transient operating point at tt, slow and
fast, with the first pass's divider cells and with the present ones. In the zero-current state
the start-up device conducts (its gate is pulled to vcc), so that state is no solution of the
DC equations; the first failure came from an earlier start-up. No circuit change was needed;
the dividers bench and the bandgap design deck carry no hints now. A plain `op` of the dividers
bench at the slow corner still fails, for another reason: the bench's two recovery counters
have their clock low at t = 0, so their dynamic state nodes float in DC; the bench's transient
sets those nodes with .ic and converges.

**Run (later).** Scratch copies of the bandgap design deck without the .nodeset line at the
three corners; scratch transient operating points of the dividers bench without hints at the
three corners.
