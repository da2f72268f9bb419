#!/usr/bin/env bash
# Loop-test subcircuit from an ngspice netlist
set -u
netlist=$1
subckt=$2
device=$3
out=$4

[ -r "$netlist" ] || { echo "loop_netlist: no netlist $netlist"; exit 1; }

# Copy SUBCKT as SUBCKT_open, with the gate of DEVICE brought out on a new port GATE
# A copy of DEVICE keeps its gate on the old node, so that node carries the same gate
# load. An ideal source holds the copy's drain at the drain of DEVICE, so the copy adds
# no current to any node of the cell.
rm -f "$out"
awk -v netlist="$netlist" -v subckt="$subckt" -v device="$device" '
    function fail(message) {
        printf "loop_netlist: %s: %s\n", netlist, message > "/dev/stderr"
        failed = 1
        exit 1
    }
    toupper($1) == ".SUBCKT" && tolower($2) == tolower(subckt) {
        if (found_subckt) fail("subcircuit " subckt " is defined twice")
        found_subckt = 1
        inside = 1
        header_line = FNR
        ports = ""
        for (k = 3; k <= NF; k++) {
            ports = ports " " $k
            node[toupper($k)] = 1
        }
        next
    }
    !inside { next }
    /^\+/ {
        if (FNR == header_line + 1) fail("line " FNR " continues the header of " subckt ", which is not read")
        if (previous_is_device) fail("line " FNR " continues " device ", which must stand on one line")
        body = body $0 "\n"
        next
    }
    toupper($1) == ".ENDS" {
        inside = 0
        next
    }
    {
        previous_is_device = 0
        if (/^[ \t]*$/ || /^\*/) { body = body $0 "\n"; next }
        for (k = 2; k <= NF && $k !~ /=/; k++) node[toupper($k)] = 1
        if (toupper($1) != toupper(device)) { body = body $0 "\n"; next }
        if (found_device) fail("line " FNR ": " device " is defined twice in " subckt)
        found_device = 1
        previous_is_device = 1
        if (NF < 6) fail("line " FNR ": " device " needs drain, gate, source, bulk and a model")
        drain = $2; gate = $3; source = $4
        rest = ""
        for (k = 5; k <= NF; k++) rest = rest " " $k
        body = body $1 " " drain " GATE " source rest "\n"
        body = body $1 "_LOAD " drain "_LOAD " gate " " source rest "\n"
        body = body "E" substr($1, 2) "_LOAD " drain "_LOAD " source " " drain " " source " 1\n"
    }
    END {
        if (failed) exit 1
        if (!found_subckt) fail("no subcircuit " subckt)
        if (inside) fail("subcircuit " subckt " has no .ENDS")
        if (!found_device) fail("no device " device " in " subckt)
        if ("GATE" in node) fail(subckt " already has a node GATE")
        if (toupper(drain "_LOAD") in node) fail(subckt " already has a node " drain "_LOAD")
        printf ".SUBCKT %s_open%s GATE\n%s.ENDS\n", subckt, ports, body
    }
' "$netlist" > "$out.part" || { rm -f "$out.part"; exit 1; }

# Write the netlist whole
mv "$out.part" "$out"
