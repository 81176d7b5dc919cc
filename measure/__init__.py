"""jetrelock measurement code: reads ngspice output and computes the figures the benches print."""
