# Tuning deck: KLU's operating point fails at tt, band 2 code 0, with the DAC's filter

**Seen.** `signoff sim signoff/jetrelock.toml tuning --corner tt` (2026-12-21, the bandgap with
its collector diodes and dco_dac with its gate-line filter, `XRf ib pg vss rppd ...`): the
points of bands 0 and 1 ran, then band 2 code 0 stopped in its operating point (dynamic and true
gmin stepping and source stepping failed under KLU, then the transient operating point, "timestep
too small ... trouble with xbg.xq3"), and the bench's three rows at tt were not measured. The same
point alone (the run's deck cut to that point) converged with the bandgap of before and the
filter, with the filter's DAC of before and the new bandgap, under Sparse with both, with a 1 Gohm
resistor added between pg and ib (no electrical change), and with XRf's terminals written the
other way round (`XRf pg ib vss rppd ...`); every one of these gave 1.70604 to 1.70607 GHz at
that point.

**Cause.** A numerical one: the gmin and source stepping of the disabled state under KLU is on
an edge at that point, and the device order and the two new blocks' nodes tip it. The circuit is
the same.

**Fix.** XRf is written `pg ib` (the same resistor). The tuning bench at tt then ran every
point (`signoff sim signoff/jetrelock.toml tuning --corner tt`, 2026-12-21, 195 s): fmin 1.0168
GHz, fmax 3.3832 GHz, least band overlap 21.41 %, kdco 1.512 MHz/LSB, pushing 4.07 MHz/V (the CI
script's run of e980194: 1.017, 3.388, 21.52 %). Not done: a bench that falls back to Sparse where KLU's
operating point fails (benches/tuning.sp is the tuning deck's own file; its solver paragraph
names the same failure at slow).
