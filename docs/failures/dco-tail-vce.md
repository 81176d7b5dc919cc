# dco: main-tail Vce over 1.6 V at the fast corner

**Seen.** With 1.6 kOhm of emitter degeneration on the npn13G2 main-pair tails, the tail's Vce
reached 1.66 V at the fast corner (band 0, code 0, largest value over the cycle) and 1.58 V at tt
(hand runs of the tuning deck with extra measures, schematic).

**Cause.** The tail's collector is the main pair's common emitter, one Vbe under the base high
level, i.e. one Vbe under vcc: about 1.68 V at the fast corner (vcc 2.625 V, Vbe about 0.95 V at
-40 C), plus the ripple at twice the ring frequency. At the lowest itune share (band 0, code 0)
the degeneration dropped only 0.14 V.

**Fix.** Degeneration doubled to about 3.2 kOhm (rppd w=1u l=12u; the Nx=4 diode's to a quarter):
0.28 V at the least current. Largest tail Vce is then 1.53 V (fast), 1.44 V (tt), 1.36 V (slow);
the mirror diode rises to at most about 1.5 V, still inside the DAC's compliance, and the
frequencies did not move.
