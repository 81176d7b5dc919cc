# Tuning bench: the supply-pushing point left the supply range at the slow corner

**Seen.** In the CI script's run on a clean clone of 37e3d50 (2026-12-19), the tuning bench at
the slow corner failed: "Transient op failed, timestep too small" at the pushing point at
vcc = 2.325 V ("trouble with xbg.xq3"), so its run was void and the range rows had no figure
there.

**Cause.** The pushing points were vcc - 50 mV and vcc + 50 mV about the corner's own supply;
the slow corner is already at the specification's lowest vcc, 2.375 V, so the lower point was
outside the range in which the blocks are designed (the bandgap's operating point failed there).
The fast corner's upper point, 2.675 V, was outside it too.

**Fix.** The two points are vcc - 25 mV and vcc + 25 mV, each kept within 2.375 to 2.625 V: 2.375
and 2.400 V at slow, 2.475 and 2.525 V at tt, 2.600 and 2.625 V at fast.
