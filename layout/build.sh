#!/bin/bash
# Draws the DCO (layout/dco.tcl) into build/layout/: dco.gds, the top cell dco with all its
# subcells, and the .mag files; then the netlist that the whole IP's benches simulate for the
# dco, build/layout/dco_merged.spice: Magic's extraction of dco.gds (capacitance only, with the
# schematic's net names, through the sign-off tool's extract command on signoff/dco.toml) with
# its parallel MOSFET fingers merged (layout/merge_fingers.tcl: 106 MOSFETs into 52).
# Run from any directory; nothing is written into the source tree. The checks are the sign-off
# tool's (drc, lvs, extraction on build/layout/dco.gds; the merged netlist is checked against
# the schematic and against Magic's capacitance where signoff/jetrelock.toml names it).
set -euo pipefail
cd "$(dirname "$0")/.."
rc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
rm -rf build/layout
mkdir -p build/layout
start=$SECONDS
magic -dnull -noconsole -rcfile "$rc" layout/dco.tcl > build/layout/magic.log 2>&1 || true
grep -q "^DCO LAYOUT DONE" build/layout/magic.log ||
    { echo "magic did not finish: see build/layout/magic.log"; tail -5 build/layout/magic.log; exit 2; }
echo "drawn in $((SECONDS - start)) s: build/layout/dco.gds"
start=$SECONDS
signoff extract signoff/dco.toml dco --out build/layout/signoff --to build/layout/extracted \
    > build/layout/extract.log 2>&1 ||
    { echo "the extraction failed: see build/layout/extract.log"; tail -5 build/layout/extract.log; exit 2; }
tclsh layout/merge_fingers.tcl build/layout/extracted/dco.spice build/layout/dco_merged.spice
echo "extracted and merged in $((SECONDS - start)) s: build/layout/dco_merged.spice"
