# DAC: a microsecond to wake from its enable

**Seen.** In the closed-loop deck at tt (benches/loop.tcl, pre-run), the logic's outputs are 0
at the operating point, before its first evaluation, so the DCO and its DAC start disabled and
are enabled 150 ps later by the logic's reset. After the enable, itune and ineg stayed near 0 V
for the whole 10 ns looked at, the ring's collectors sat at vcc and no feedback edge came.

**Cause.** The first-cut DAC disabled itself by pulling the gate line of all its hv-PMOS current
sources (about 3,600 units of 1 x 2 um, some 50 pF) to vcc. On enable, only the bandgap's 50 uA
pulls that line back down by about 0.8 V: about a microsecond. The loop could not start, and the
standby controller's relock within 0.5 us could never have been met either.

**Fix.** The gate line now stays biased by the reference at all times; en low shunts itune and
ineg to vss through two hv NMOS switches instead, so the ring gets no tail current. Waking then
only recharges the ring's mirror diodes, nanoseconds. The DAC's current flows into the shunts
while disabled (0.69 mA), which the standby work must revisit.

**Run.** Hand run of the loop deck's pre-run at tt with the ring and DAC nodes written out.
