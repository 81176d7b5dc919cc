#!/bin/bash
# The netlist that the whole IP's benches simulate for the drawn dco, build/layout/dco_merged.spice
# (`make extract`, after `make layout`): Magic's extraction of build/layout/dco.gds (capacitance
# only, with the schematic's net names, through the sign-off tool's extract command on
# signoff/dco.toml) with its parallel MOSFET fingers merged (layout/merge_fingers.tcl: 106
# MOSFETs into 52). The merged netlist is checked against the schematic and against Magic's
# capacitance by the sign-off where signoff/jetrelock.toml names it (`extracted`).
set -euo pipefail
cd "$(dirname "$0")/.."
[ -f build/layout/dco.gds ] || { echo "no build/layout/dco.gds: run make layout first"; exit 2; }
start=$SECONDS
signoff extract signoff/dco.toml dco --out build/layout/signoff --to build/layout/extracted \
    > build/layout/extract.log 2>&1 ||
    { echo "the extraction failed: see build/layout/extract.log"; tail -5 build/layout/extract.log; exit 2; }
tclsh layout/merge_fingers.tcl build/layout/extracted/dco.spice build/layout/dco_merged.spice
echo "extracted and merged in $((SECONDS - start)) s: build/layout/dco_merged.spice"
