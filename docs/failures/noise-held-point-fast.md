# Noise budget: a held operating point failed at the fast corner on the extracted ring

**Seen.** In the CI script's run on a clean clone of 37e3d50 (2026-12-19), the model bench at the
fast corner stopped in its noise stage: "Transient op failed, timestep too small" in the noise
deck (benches/dco_noise.sp), at the eighth of its sixteen held phases; the bandgap's XQ3 was
named. The same deck had converged at every phase and corner on the schematic ring.

**Cause.** At each phase the eight ring nodes are held at the transient's voltages and the rest
of the circuit is solved for its operating point from scratch. The drawn block's extraction
carries floating resistor-body nets (Magic writes each rppd and rhigh body as a net of its own,
tied to ground through 1e15 Ohm) and HBTs with self-heating; at that phase dynamic and true gmin
stepping and source stepping all failed (a hand run of that phase alone repeated it).

**Fix.** `.options rshunt=1e12` in the noise deck: 1 TOhm from every node to ground. The held
phase then converged by dynamic gmin stepping (hand run of the same phase). Its noise is about
nine decades under the devices' at p1, and the devices still add up to the total within 1 %.

**Later.** The held points now run as fresh circuits, one deck each, started from the
transient's node voltages (design-failure note on the fourth DCO's held points); rshunt stays.
