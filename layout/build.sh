#!/bin/bash
# Draws the DCO (layout/dco.tcl) into build/layout/: dco.gds, the top cell dco with all its
# subcells, and the .mag files (`make layout`). The netlist that the whole IP's benches simulate
# is made from it by layout/extract.sh (`make extract`), apart, so that a drawing that no longer
# matches its schematic is refused by the sign-off's LVS, not by this build.
# Run from any directory; nothing is written into the source tree. The checks are the sign-off
# tool's (drc, lvs, extraction on build/layout/dco.gds).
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
