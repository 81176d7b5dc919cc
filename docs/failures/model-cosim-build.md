# model: building the logic for d_cosim with vlnggen

Three traps met while building `tb/jetrelock_cosim.sv` with ngspice's vlnggen script:

1. Library name. vlnggen names the shared library after the first argument that ends in
   ".v"; with SystemVerilog sources (".sv") there is none and it wrote a hidden file named
   ".so" in the build folder. Fix: model/cosim.tcl builds in an empty folder and renames that
   file to jetrelock_cosim.so, failing if it is missing.
2. Parameter width. `-GKP_ACQ=80` into a `logic [7:0]` parameter is a 32-bit constant, and
   under `-Wall` Verilator stops on WIDTHTRUNC. Fix: the wrapper's parameters are plain `int`
   and are cast to the top's widths inside the wrapper.
3. Vector width. The shim sets and reads bits with `1 << bit` on an int, so a port vector wider
   than 31 bits would go wrong silently. The output vector is kept at 29 bits, leaving out
   `reg_rdata`, which no analog block reads.

Also checked: the flags the build passes (`-fpic`, Verilator's `-Os`) include no
machine-specific architecture option; the build runs at most two jobs.
