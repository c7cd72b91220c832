#!/usr/bin/env bash
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/xschem}
mkdir -p "$out"
out=$(cd "$out" && pwd)

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# make the user folder first, xschem writes no netlist when it cannot find or create it
mkdir -p "$HOME/.xschem"

# run the cells one at a time with undo kept in memory, as many xschem starts within one second can fail
for cell in pixel3t column_load sample_hold pmos_follower test_levels bias_switch eclipse_clamp clamp_reference reset_drain; do
  xschem -n -s -q -x \
    --rcfile "$root/xschem/xschemrc" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$out" -N "$cell.spice" \
    "$root/xschem/$cell.sch"
  grep -q "^\.subckt $cell " "$out/$cell.spice"
done
