#!/usr/bin/env bash
# CDL schematic as an ngspice netlist
set -u
cdl=$1
out=$2

[ -r "$cdl" ] || { echo "cdl_netlist: no schematic $cdl"; exit 1; }

# Turn each M line into an X call and stop at any line of another kind
# The kit's MOS models are subcircuits, which ngspice calls only from X lines.
rm -f "$out"
awk -v cdl="$cdl" '
    /^[ \t]*$/ || /^\*/ || /^\+/ { print; next }
    toupper($1) == ".SUBCKT" || toupper($1) == ".ENDS" { print; next }
    /^[Mm]/ { print "X" $0; next }
    /^[Xx]/ { print; next }
    {
        printf "cdl_netlist: %s line %d is not a device, subcircuit or comment line: %s\n", cdl, NR, $0 > "/dev/stderr"
        failed = 1
        exit 1
    }
    END { exit failed }
' "$cdl" > "$out.part" || { rm -f "$out.part"; exit 1; }

# Refuse a schematic without a subcircuit
if ! grep -qi '^\.subckt' "$out.part"; then
    echo "cdl_netlist: $cdl holds no .SUBCKT"
    rm -f "$out.part"
    exit 1
fi

# Write the netlist whole
mv "$out.part" "$out"
