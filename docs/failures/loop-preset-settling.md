# Closed loop: the DCO's frequency at the preset keeps moving for tens of nanoseconds

**Seen.** In the loop bench at tt, the DCO's frequency at one preset code, read three ways:
1.974 GHz from the divider output pair between 16 and 32 ns (the bench's frequency run), 1.995
GHz from the feedback period between 50 and 70 ns (an earlier pre-run), both at fine code 149.
Corrected from the first reading, the preset (176) then gave 2.023 GHz, 1.1% above 2.0 GHz
instead of the 0.3% that the lock row starts from. An older hand run showed the same rise,
1.946 GHz over 6 to 12 ns and 1.976 GHz over 30 to 70 ns at one code. The tuning deck, which reads
2 to 6 ns after its start, misses the loop's frequency by about 0.5% at tt for the same reason.

**Cause (the likely one, not yet proven by a probe).** At the operating point the logic's
outputs are 0, so the DAC is disabled: its output shunts hold itune and ineg at vss, and its
3,600 hv-PMOS source units sit in triode with 2.5 V across them. On enable their drains fall to
the ring's mirror level within a nanosecond, and the gate-drain capacitance of all those units
kicks the shared gate line, which only the bandgap's 50 uA restores: a settling of tens of
nanoseconds, in which the tail currents, and so the frequency, creep up by about 1.5%.

**Fix (to do).** In the circuit, a disabled state that keeps the DAC's sources in saturation
(shunt to a level near the ring's mirror level instead of vss), or a stiffer reference line; in
the bench, the frequency read over the same window as the run, after the creep has settled.
The loop bench of this landing reads it too early (the frequency run), so its preset at tt is
1.1% off rather than 0.3%.

**Run.** The loop bench inside the CI script on a clean clone (tt and slow), an earlier
`signoff sim signoff/jetrelock.toml loop --corner tt` stopped after its pre-runs, and hand runs
of the pre-run.
