# dco_dac: slow settling of cells that turn on

**Seen.** With each cell's steering pair driven by the bit on one gate and a fixed vmid (about
0.75 V) on the other, a fine-code step of +64 codes in band 3 took 2.4 ns to come within 10% of
its final frequency, and kept creeping for 3 ns (benches/dco_settle.sp, hand run, tt, schematic);
a step down settled in 1.5 ns. Doubling the DAC current (ineg/itune mirror ratio 4 in place of 2)
only brought the step up to 2.2 ns.

**Cause.** With a fixed vmid gate, the cell's common source node sits at the output node voltage
(about 1.0 V) while the bit side conducts and at vmid + Vsg (about 1.5 V) while the vmid side
conducts. Each turn-on must lift that node by about 0.5 V with the cell's own small current
(3 uA for a thermometer cell, 0.19 uA for the 1-unit LSB cell: several ns for the LSB), so the
output current lags; a turn-off discharges the node through the fully-on bit side, hence fast.

**Fix.** Complementary gates: each cell has an sg13_hv inverter on vdd (a `vdd` port added to
dco_dac) so one switch sees the bit and the other its complement, both swinging 0 to vdd. The
conducting side now always has its gate at 0 V and the common node stays near 1.0 V in both
states; the other side is off with a negative Vsg. The same step then settles in 0.80 ns up and
0.81 ns down, and the fixed vmid divider went away.
