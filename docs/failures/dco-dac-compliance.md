# dco_dac: steering switches and the mirror diode voltage

**Seen.** The DAC's cells steer their current with a PMOS pair, one gate on the 1.2 V bit and one on
vmid (about 0.75 V). With the dco's first tail mirrors (2 um / 1 um hv NMOS, diode nodes at 1.6 to
2.0 V) the split went wrong at the slow corner: band 7 code 255 gave itune 259 uA and ineg 180 uA
(expected about 430 and 9 uA); on the tuning deck the slow corner spanned only 0.87 to 1.19 GHz
(hand run of benches/tuning.sp, bands 0 and 7, codes 0 and 255, schematic).

**Cause.** A PMOS steering pair with 1.2 V logic on one gate has little room: with the bit low the
conducting side's source sits just above the output node, and the vmid side must stay off there;
with the bit high the vmid side's source (vmid + Vsg) must stay below the bit level + Vth. Both
hold only when the output node (the dco's mirror diode) is low, about 1.2 V or less at the slow
corner. The narrow hv NMOS diodes were at 1.6 to 2.0 V, so both switches conducted.

**Fix.** Low diode voltages in the dco: an npn13G2 diode with 0.2 to 0.3 V of degeneration for
itune, a wide hv NMOS diode (about 0.85 V) for ineg; later (see the note on the DAC's settling)
complementary switch gates, which leave the off switch a negative Vsg. A DC check of dco_dac with
the dco (scratch, schematic) then gives the designed split at tt, slow and fast alike: itune share
0.5165 at band 0 code 0 (designed 1850/3584 = 0.5162) and 2.01% left on ineg at band 7 code 255
(designed 72/3584), with the diode nodes at 0.59 to 1.10 V.
