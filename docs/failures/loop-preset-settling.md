# Closed loop: the DCO's frequency at the preset keeps moving for tens of nanoseconds

**Seen.** In the loop bench at tt, the DCO's frequency at one preset code, read three ways:
1.974 GHz from the divider output pair between 16 and 32 ns (the bench's frequency run), 1.995
GHz from the feedback period between 50 and 70 ns (an earlier pre-run), both at fine code 149.
Corrected from the first reading, the preset (176) then gave 2.023 GHz, 1.1% above 2.0 GHz
instead of the 0.3% that the lock row starts from. An older hand run showed the same rise,
1.946 GHz over 6 to 12 ns and 1.976 GHz over 30 to 70 ns at one code. The tuning deck, which reads
2 to 6 ns after its start, misses the loop's frequency by about 0.5% at tt for the same reason.

**Cause (proven).** At the operating point the logic's outputs are 0, so the DCO and its DAC start
disabled. The DAC's enable then shunted itune and ineg to vss, and the dco's own enable pulled the
same two lines down through thin-oxide devices: the DAC's 3,600 hv-PMOS source units sat in
triode with 2.5 V across them. On enable their drains fell to the ring's mirror level within a
nanosecond, and their gate-drain capacitance kicked the shared gate line (about 3,845 unit gates,
about 25 pF by an AC run) that only the reference diode restores: with the bandgap's 50 uA its gm
is about 0.53 mS, a time constant of 48 ns (AC run of the ib node at tt). A probe of the tail
currents at tt found the total at 88.9 % of its final value 16 ns after enable, 94.4 % at 50 ns
and 98.7 % at 120 ns. The settle deck (benches/dco_settle.sp, enable from the disabled operating
point, then a 64-code step up and down in band 2) run at tt with the former DAC, dco and bandgap
shows it on the frequency: 5.5 % low 2 ns after enable, still 0.86 % low at 18 to 22 ns and
0.19 % at 42 to 46 ns against the reading 55 to 60 ns after enable, still drifting there (the
settle measure rejects that final window as unsettled); the code steps too left 0.25 % (up) and
0.07 % (down) 20 ns after the step, as each step moves the mirror lines and so the sources'
drains.

**Fix.** In the circuits: the dco stops its ring with lv switches in its eight tail legs (gate en)
and has the same switch, always on, in each mirror diode's leg; dco_dac has no enable and no
output shunts, and keeps sourcing itune and ineg into the two mirror diodes in every state, so
its sources stay in saturation and nothing in the DAC moves on enable. The gate line is four
times faster still: unit devices W=0.5u L=1u (a quarter of the gate area at the same overdrive)
and a 150 uA reference from the bandgap into a 783-unit diode, a time constant of 3.9 to 7.1 ns
over the codes and corners. Now, with the same deck and measure: the frequency is within 0.05 %
of its final value (the mean over 50 to 60 ns after each event) from 20 ns after enable and
after each 64-code step, at tt, slow and fast (see the dco header; at tt the largest error from
20 ns on is 0.018 %, the single periods' time-step spread). The loop bench's preset no longer
depends on when the frequency is read, beyond the first few nanoseconds after enable.

**Run.** The loop bench inside the CI script on a clean clone (tt and slow), an earlier
`signoff sim signoff/jetrelock.toml loop --corner tt` stopped after its pre-runs, and hand runs
of the pre-run; proof and fix: benches/dco_settle.sp by hand at tt with the former circuits and at
tt, slow and fast with the new ones, `python3 -m measure.settle`; AC runs of the ib node with
each DAC.
