#!/usr/bin/env bash
# mv_sum7 and mv_ref3 figure check self-test
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/benches/sizing/mv_figures.sh"
convert="$root/benches/sizing/cdl_netlist.sh"
cases_dir="$root/tests/cases/sizing_mv"
source "$root/benches/expect.sh"

# Run one figure case against the expected outcome
# A case is named EXPECT_KIND_CORNER_WHAT.txt, for example fail_sum_ss_step_vi_low.txt.
run_case() {
    local name kind corner
    name=$(basename "$1" .txt)
    IFS=_ read -r _ kind corner _ <<< "$name"
    expect "$name" "$2" "$check" "$kind" "$1" "$corner"
}

# Convert one schematic case and compare the netlist with the expected one
# A case EXPECT_WHAT.cdl that should pass has its netlist beside it as EXPECT_WHAT.spice.
convert_case() {
    local cdl=$1 out
    out="$root/build/sizing/mv_selftest/$(basename "$cdl" .cdl).spice"
    mkdir -p "$(dirname "$out")"
    rm -f "$out"
    "$convert" "$cdl" "$out" || return 1
    cmp -s "$out" "${cdl%.cdl}.spice"
}

# Refuse a converter that leaves a netlist behind after a failure
convert_leaves_nothing() {
    local out="$root/build/sizing/mv_selftest/$(basename "$1" .cdl).spice"
    mkdir -p "$(dirname "$out")"
    echo "stale" > "$out"
    "$convert" "$1" "$out"
    [ ! -e "$out" ] && [ ! -e "$out.part" ]
}

shopt -s nullglob
cases=("$cases_dir"/*.txt)
schematics=("$cases_dir"/*.cdl)
if [ "${#cases[@]}" -eq 0 ] || [ "${#schematics[@]}" -eq 0 ]; then
    echo "mv: no cases in tests/cases/sizing_mv"
    exit 1
fi
for log in "$cases_dir"/pass_*.txt; do run_case "$log" pass; done
for log in "$cases_dir"/fail_*.txt; do run_case "$log" fail; done
run_case "$cases_dir/fail_sum_tt_no_such_case.txt" fail
run_case "$cases_dir/fail_ref_tt_no_such_case.txt" fail

for cdl in "$cases_dir"/pass_*.cdl; do expect "$(basename "$cdl")" pass convert_case "$cdl"; done
for cdl in "$cases_dir"/fail_*.cdl; do
    expect "$(basename "$cdl")" fail convert_case "$cdl"
    expect "$(basename "$cdl") leaves no netlist" pass convert_leaves_nothing "$cdl"
done
expect "no_such_schematic.cdl" fail convert_case "$cases_dir/no_such_schematic.cdl"

echo "mv: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
