# dco: wide main-pair tails narrowed the tuning range

**Seen.** The ring's main and cross-coupled tails were first 2 um / 1 um sg13_hv_nmos devices.
Their mirror diodes then sat at 1.6 to 2.0 V (Vgs of a narrow hv NMOS at 0.1 to 0.2 mA), far above
what the DAC's PMOS steering switches can leave as compliance. Widening every tail to
20 um / 0.5 um (Vgs about 0.85 V) fixed the compliance but the ring's tuning ratio (frequency at an
itune share of 0.98 over that at 0.52) fell from 2.6 to 2.0 at tt, with the tuning currents from
ideal bench sources (scratch runs, schematic, tt): 3.79 / 1.46 GHz became 4.19 / 2.09 GHz.

**Cause.** The drain capacitance of the wide tail on the main pair's common-emitter node. Runs
that changed one thing at a time: 2 kOhm rppd between tail and pair, no change; 150 fF and 940 fF on
the shared gate lines, no change; wide tail with its junction areas made tiny, part of the loss
back; narrow main tail with wide cross-coupled tail, the full ratio back (3.71 / 1.46 GHz);
wide main tail with narrow cross-coupled tail, the loss (4.24 / 2.03 GHz). The capacitance lets the
main pair draw more than its tail current during each transition, which the cross-coupled pair
can't match, so the slow end of the range moves up.

**Fix.** Main-pair tails are npn13G2 with rppd emitter degeneration (1.5 kOhm): little capacitance
on the common emitter, a diode node of Vbe + 0.2 to 0.3 V for the DAC, and the degeneration's drop
keeps the tail's Vce under 1.6 V at the fast corner. The cross-coupled tails stay wide hv NMOS.
