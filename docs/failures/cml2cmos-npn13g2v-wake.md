# Level shifter on npn13G2v: every HBT within its rating, and a wake 4 ns quicker that the sequencer was not built for

**Built.** circuits/cml2cmos.spice with its pair XQA, XQB on npn13G2v (le = 1 um, BVCEO 2.2 V
minimum by the kit's process specification) and without the common-mode resistor, which had
put the on device at 0.60 to 0.77 V of Vce, under npn13G2v's fitted range of 0.8 to 2.3 V.

**Measured (schematic, 2026-12-21).** The dividers bench passed at every point at tt, slow and
fast (fmax 3.4 / 2.8 / 4.2 GHz, chain delay 538.0 / 764.3 / 390.4 ps against 532.1 / 756.0 /
388.1); `make supply-ramps`, with en_div low until both supplies are up (the logic's product
build now resets it to 0), kept the pair within 1.781 V and the tail within 1.247 V at every ramp
in both orders. The resistor had also swallowed the first two 500 MHz edges after every enable;
without it the first fb edge after en_div came 5.62 ns after it at slow instead of 9.61 ns (the
model bench's chain deck, both versions). With the dividers' latch preset and the BB-PFD's clear
also in, the model bench's blocks stage gave the first fb edge 4.19 ns after en_div at slow and
3.76 ns at fast, and the model bench at fast (`signoff sim signoff/jetrelock.toml model --corner
fast`, 2026-12-21) missed two binding rows: relock from standby 0.533 us (limit 0.5) and cold
start 10.392 us (limit 10); at slow its noise deck found no operating point.

**Cause.** The sequencer's release (rtl/jetrelock_seq.sv, WAKE and WDIV, and its learning of the
restart's phase offset) was designed for a first fb edge 6.7 to 9.7 ns after en_div: near the
next reference edge, within a quarter period of it at tt and slow. At 3.8 to 4.2 ns the first
edge lies nearly half a period from the compared edge at every corner, the learning moves the
release to the other edge and learns again, and the pull-in after a wake starts further out.

**Withdrawn.** The level shifter is back as it was (npn13G2 pair, common-mode resistor), with its
ramp state open as before (signoff/pending, cml2cmos_vce_ramp). Taking the higher-voltage pair
needs the sequencer's release designed for the shorter wake at the same time (for example the
counter's release a reference cycle after the dividers', or the release edge chosen from the
measured twake), with the model bench at three corners on the result.
