# dco: no room for a drawn ring's wiring, a supply-pushed share and unequal loads

**Seen.** A review of the first closed loop's ring (schematic, tuning bench at tt, slow and fast):
the bare schematic topped out at 2.46 GHz at the slow corner, against the 2.4 GHz that the
extracted DCO must reach there, and a drawn ring's wiring slows a ring by far more than 2.5 %.
fmax at slow over fmin at fast was 1.79. The cross-coupled tails (short hv NMOS, `w=20u l=0.5u`)
against npn main tails moved the itune share by about -0.045 per volt of vcc (about -200 MHz/V of
supply pushing at 2.0 GHz, the review's estimate) and gave the cross-coupled pairs about 11 % more
current than coded. Only stage 4 drove the divider; the other six followers carried a linear
cap_cmim for a switching input. The buffers' rhigh feedback (about 18 kOhm with 25 fF of
coupling) put the input's high-pass corner near 1 to 2 GHz.

**Cause.** The ring was RC-limited: rppd loads of about 2.4 kOhm against about 23 fF a node, at
0.17 mA a stage. The two tail mirrors were of different kinds, so their ratio followed vcc and
temperature. The loads of the ring nodes were alike in value, not in kind.

**Fix.** Loads of half the resistance at twice the current (rppd l = 4.5 um, 0.33 mA a stage; the
DCO's mirrors double the DAC's current); both tails and both mirror diodes npn13G2v (le = 1 um)
with the same rppd degeneration and switch; dco_dac's share span moved to 0.43 to 0.80 (the ring
tunes continuously through a share of 0.5); two identical emitter followers on every ring node,
one for its buffer and one for the divider (stage 4's) or a dummy; buffers with 55 fF of coupling
and about 82 kOhm of feedback (corner about 0.2 GHz) and two inversions; 6 fF of wire estimate a
ring node from a floorplan sketch (circuits/dco.spice header).

**Run.** Tuning bench (`signoff sim signoff/jetrelock.toml tuning --corner C`, schematic, wire
estimates in): fmin 1.252 / 1.154 / 1.271 GHz and fmax 4.255 / 3.269 / 5.371 GHz at tt / slow /
fast, least band overlap 21.4 / 21.4 / 21.2 %; supply pushing at 2.0 GHz -4.9 MHz/V at tt (the
tuning bench's pushing points). The price: 2.5 mW more at tt (benches/dco_alone.sp) and kdco of
1.31 / 2.01 / 2.94 MHz per LSB at 2.0 GHz, over the first-cut 1.5 MHz at tt and fast.
