# The dco's merged extraction: the noise budget's operating points fail

**Seen.** With `extracted = "build/layout/dco_merged.spice"` on the dco (its Magic extraction with
the parallel MOSFET fingers merged, 106 MOSFETs into 52, layout/merge_fingers.tcl), the CI
script's run of debd25f on a clean clone (2026-12-20) stopped the model bench at tt and slow in
the noise budget: "Transient op failed, timestep too small", the bandgap's xbg.xq3 the device
named, after "The temperature limiting function received NaN" (tt: the held-point noise deck;
slow: the period deck). The same period deck of that run at slow, by hand, with only the dco
subcircuit exchanged for the unmerged extraction (build/layout/extracted/dco.spice), found its
operating point by dynamic gmin stepping and ran. Before, the same bench at tt and slow had run
through on the unmerged extraction (hand runs of 2026-12-20).

**Cause.** Not found. The merged netlist keeps the nets, total widths, diffusion areas and all
capacitors, and the closed loop's pre-run agreed with the unmerged one within 124 ppm; the held
points of the noise decks start from `.nodeset` values on the bias lines and reach their
operating point only by gmin stepping, which failed with the merged devices.

**Fix.** The sign-off simulates the unmerged extraction again (signoff/jetrelock.toml), giving up
the 6 % it saved in the loop bench. `make extract` still writes the merged netlist for study; it
is not signed off.

**Run.** CI script on a clean clone of debd25f, 2026-12-20 (model bench, tt and slow); hand run of
its period deck at slow, merged against unmerged, the same day.
