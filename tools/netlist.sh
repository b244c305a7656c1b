#!/usr/bin/env bash
# Netlist the xschem leaf cells
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/netlist"
rcfile="$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"
mkdir -p "$out" "$root/build/xschem_home/.xschem"

# Netlist each leaf as a subcircuit
for sch in "$root"/design/*.sch; do
    cell=$(basename "$sch" .sch)
    echo "netlist: $cell"
    rm -f "$out/$cell.spice"
    HOME="$root/build/xschem_home" xschem -n -s -q -x \
        --tcl 'set top_is_subckt 1; set undo_type memory' \
        --rcfile "$rcfile" -o "$out" "$sch" > "$out/$cell.log" 2>&1 || {
        cat "$out/$cell.log"; echo "netlist: xschem failed on $cell"; exit 1; }

    # Refuse a netlist that is cut off or empty
    if ! grep -q "^\.subckt $cell " "$out/$cell.spice" || ! grep -q "^\.ends" "$out/$cell.spice"; then
        echo "netlist: $cell.spice has no complete subcircuit"; exit 1
    fi
done

# Write the load-free core for LVS and extraction. LVS refuses ideal
# capacitors, so the estimated wire loads (every Cw_ instance) are left out.
core="$out/core.spice"
echo "netlist: core (load-free)"
{
    cat "$root/design/core.spice"
    for cell in csa shaper1; do
        echo
        grep -v -i '^Cw_' "$out/$cell.spice"
    done
} > "$core"

# Refuse any ideal capacitor that is left
if grep -n -i '^C' "$core"; then
    echo "netlist: core.spice still holds an ideal capacitor"; exit 1
fi
