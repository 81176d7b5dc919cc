# dco: the buffers' capacitor fault is caught by its nets, not by its size

**Seen.** The planted fault tests/faults/dco_buf_cap.patch (the buffers' cap_cmim drawn 5 um
square instead of 6 um) said that the LVS check of signoff/dco.toml catches it by comparing the
capacitors' sizes. The fault stage of `signoff run signoff/dco.toml` reports something else: 91
nets in the layout against 83 in the schematic, the eight buffers' g nets split, each capacitor's
bottom plate alone on a net of its own. The layout script as it was before its rewrite to 349
lines, patched with the old fault, draws the same GDS as the rewritten one patched with the new
fault (`layout/xor_check.py`: XOR empty), so the fault was caught this way before the rewrite too.

**Cause.** In the buffer, g's Via4 sits at a fixed 3.28 um from the capacitor's centre. That is
inside the 7.2 um Metal5 bottom plate of the 6 um capacitor. The 5 um capacitor's plate is only
6.2 um wide, so the via (3.18 to 3.38 um out) lands beside it, and g is cut off from the
capacitor before any size is compared.

**Fix.** The fault keeps the same slip and is still caught, by lvs; its header now says how.
Beside g's via, the layout script notes that the via belongs to the 6 um capacitor, so a design
with another capacitor must move it. A slip in size alone is caught as well: with the capacitor
drawn 5.8 um square, the via stays on its plate, and `signoff run signoff/dco.toml --only lvs`
fails on the capacitors' areas (36 in the schematic, 33.64 um2 in the layout). That slip was run
once and is not kept as a fault.

**Run.** 2026-12-21: `signoff run signoff/dco.toml` gives SIGNOFF PASS; its fault stage, faults
1 of 1, shows "caught by lvs" with the split g nets above. The 5.8 um drawing was run with
`--only lvs`.
