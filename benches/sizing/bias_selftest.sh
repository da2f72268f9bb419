#!/usr/bin/env bash
# scl_bias figure check self-test
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/benches/sizing/bias_figures.sh"
open_loop="$root/benches/sizing/loop_netlist.sh"
cases_dir="$root/tests/cases/sizing_bias"
source "$root/benches/expect.sh"

# Open the loop in one netlist case and compare the result with the expected one
# A case open_EXPECT_WHAT.spice that should pass has its result beside it as open_EXPECT_WHAT.expect.
open_case() {
    local netlist=$1 out
    out="$root/build/sizing/bias_selftest/$(basename "$netlist" .spice).open.spice"
    mkdir -p "$(dirname "$out")"
    rm -f "$out"
    "$open_loop" "$netlist" cell XTAIL "$out" || return 1
    cmp -s "$out" "${netlist%.spice}.expect"
}

# Refuse a loop opener that leaves a netlist behind after a failure
open_leaves_nothing() {
    local out="$root/build/sizing/bias_selftest/$(basename "$1" .spice).open.spice"
    mkdir -p "$(dirname "$out")"
    echo "stale" > "$out"
    "$open_loop" "$1" cell XTAIL "$out"
    [ ! -e "$out" ] && [ ! -e "$out.part" ]
}

shopt -s nullglob
cases=("$cases_dir"/*.txt)
netlists=("$cases_dir"/open_*.spice)
if [ "${#cases[@]}" -eq 0 ] || [ "${#netlists[@]}" -eq 0 ]; then
    echo "bias: no cases in tests/cases/sizing_bias"
    exit 1
fi
for log in "$cases_dir"/pass_*.txt; do expect_figures "$check" "$log" pass; done
for log in "$cases_dir"/fail_*.txt; do expect_figures "$check" "$log" fail; done
expect_figures "$check" "$cases_dir/fail_op_tt_no_such_case.txt" fail

for netlist in "$cases_dir"/open_pass_*.spice; do expect "$(basename "$netlist")" pass open_case "$netlist"; done
for netlist in "$cases_dir"/open_fail_*.spice; do
    expect "$(basename "$netlist")" fail open_case "$netlist"
    expect "$(basename "$netlist") leaves no netlist" pass open_leaves_nothing "$netlist"
done
expect "open_no_such_netlist.spice" fail open_case "$cases_dir/open_no_such_netlist.spice"

echo "bias: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
