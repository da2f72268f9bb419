#!/usr/bin/env bash
# Schematic converter self-test
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
convert="$root/benches/sizing/cdl_netlist.sh"
cases_dir="$root/tests/cases/cdl"
out_dir="$root/build/sizing/cdl_selftest"
source "$root/benches/expect.sh"

# Convert one schematic and check the netlist
# A passing case must give an X call for every M line, and where an expected netlist
# CASE.spice stands beside it, exactly that netlist.
convert_case() {
    local cdl=$1 out
    out="$out_dir/$(basename "$cdl" .cdl).spice"
    mkdir -p "$out_dir"
    rm -f "$out"
    "$convert" "$cdl" "$out" || return 1
    # Count only the X calls made from M lines, since an instance may be named XM... already
    [ "$(grep -c '^[Mm]' "$cdl")" -eq "$(( $(grep -c '^X[Mm]' "$out") - $(grep -c '^X[Mm]' "$cdl") ))" ] || return 1
    [ ! -e "${cdl%.cdl}.spice" ] || cmp -s "$out" "${cdl%.cdl}.spice"
}

# Refuse a converter that leaves a netlist behind after a failure
convert_leaves_nothing() {
    local out="$out_dir/$(basename "$1" .cdl).spice"
    mkdir -p "$out_dir"
    echo "stale" > "$out"
    "$convert" "$1" "$out"
    [ ! -e "$out" ] && [ ! -e "$out.part" ]
}

shopt -s nullglob
cases=("$cases_dir"/*.cdl)
if [ "${#cases[@]}" -eq 0 ]; then
    echo "cdl: no cases in tests/cases/cdl"
    exit 1
fi
for cdl in "$cases_dir"/pass_*.cdl "$root"/cells/*/*.cdl; do expect "$(basename "$cdl")" pass convert_case "$cdl"; done
for cdl in "$cases_dir"/fail_*.cdl; do
    expect "$(basename "$cdl")" fail convert_case "$cdl"
    expect "$(basename "$cdl") leaves no netlist" pass convert_leaves_nothing "$cdl"
done
expect "no_such_schematic.cdl" fail convert_case "$cases_dir/no_such_schematic.cdl"

echo "cdl: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
