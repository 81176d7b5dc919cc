# bgr: start-up circuit that never turned off

**Seen.** In the first cut of the bandgap the start-up sense nodes s1 and s2 sat at 1.1 to 2.1 V
with both loops running, so the start-up devices kept injecting current: ib_div came out at
229 to 358 uA over -40 to 125 C instead of 150 uA (DC operating point, typical corner, three
reference diodes as the load).

**Cause.** Each sense device was an sg13_hv_nmos W=2u L=1u with its gate on a node one Vbe above
vss (0.64 to 0.83 V). At that gate voltage the thick-oxide device carries only a few microamps,
less than the 12 uA of its 200 kohm rhigh pull-up, so the sense node never fell. Also the hv-PMOS
mirrors (W=8u L=2u) needed 1.7 V of Vsg at 30 uA, leaving little headroom.

**Fix.** The CTAT loop's sense device now takes its gate from y (two Vbe, 1.3 to 1.7 V); the PTAT
loop's is W=20u L=0.45u; the pull-ups are 400 kohm; the mirrors are W=20u L=1u (Vsg about 1 V).
The sense nodes now sit at 10 to 50 mV and ib_div is 148 to 152 uA over -40 to 125 C.

**Run.** Scratch DC operating points of the bandgap with three reference diodes at -40, 27 and
125 C, typical corner (the deck that became benches/bgr.sp).
