# Noise budget: the jitter row missed at slow with the fourth DCO

**Seen.** Once the noise budget's held points converged (design-failure note on the fourth DCO's
held points), `signoff sim signoff/jetrelock.toml model --corner slow` (2026-12-21, the DCO
extracted, every other block schematic, model estimate) gave rj 13.25 ps, over the
specification's 10 ps: the DAC path 10.77 ps, the ring 7.47, the TDC 1.48, the modulator 1.25,
the reference 0.12. The third DCO gave 9.37 ps at slow (DAC path 3.71, ring 8.40). The bench's
other rows at slow were met: relock 0.213 us, cold start 5.842 us, bandwidth 3.088 MHz, peaking
0.252 dB, spur -36.64 dBc.

**Cause.** The DAC path's noise. Of its frequency noise at 1 MHz, 79.5 % comes from the bandgap
block's devices, whose noise moves itune and ineg together (dco_dac's reference mirror 8.4 %,
its other devices most of the rest). The DCO's sensitivities are now K_t +1.369 and K_n -5.308
MHz per uA (third DCO +2.327, -4.532): with itune 351 uA and ineg 252 uA at slow, a common
relative change of both currents moves the ring by K_t I_t + K_n I_n = -0.86 GHz per unit, so
the two no longer cancel much. The noise figures themselves are the same as in the run that
stopped (the spectra of the points that converged there agree within 1e-5 dB), so the aid to
the held points does not cause it. Not separated: which of the DCO's changes moved K_t and
K_n, and the third DCO's currents were not read for the same sum.

**Fix.** None in the noise budget (it measures; nothing in it is eased). The row stays missed at
slow with this DCO until the DAC path's noise or its sensitivity falls.

**Run.** `signoff sim signoff/jetrelock.toml model --corner slow --out build/sim/model_slow`
(2026-12-21, 419 s, one ngspice run at a time on each of two cores); the DAC path's split by
block from that run's dac_t, dac_n and dac_s spectra at 1 MHz.

**Outcome.** The fourth DCO is not kept in the tree: circuits/dco.spice and layout/dco.tcl are
the third design's, whose budget meets the row at slow (9.37 ps, docs/noise.md). What would let
the fourth ring in: itune's and ineg's sensitivities brought back into balance at the slow
corner's operating point (a common change of both currents leaving the frequency still), or
the bandgap's noise filtered before the DAC; either to be measured on the model bench at three
corners before it is drawn again.
