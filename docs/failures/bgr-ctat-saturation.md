# bgr: the Vbe/R loop ran away at 125 C

**Seen.** After the start-up fix, with the CTAT resistor shortened to flatten the current over
temperature, the 125 C operating point came out with Q3's collector at 24 mV and ib_div at
668 uA, while -40 and 27 C were right (DC, typical corner).

**Cause.** A 14 kohm rppd in series with Q3's collector (put there to keep its Vce under 1.6 V at
-40 C, where y is two Vbe, about 1.67 V) dropped more than the headroom at the loop's current.
With Q3 saturated the loop loses its negative feedback and the current runs up to what the
start-up and mirrors allow: a second operating point.

**Fix.** The series resistor is 7 kohm (13.5 squares of 0.5 um rppd). Q3's Vce is now 1.40 V at
-40 C and 1.08 V at 125 C, and the loop holds at every temperature.

**Run.** Scratch DC operating points of the bandgap at -40, 27 and 125 C, typical corner.
