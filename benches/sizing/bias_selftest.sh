#!/usr/bin/env bash
# scl_bias figure check self-test
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/benches/sizing/bias_figures.sh"
cases_dir="$root/tests/cases/sizing_bias"
source "$root/benches/expect.sh"

# Run one case against the expected outcome
# A case is named EXPECT_KIND_CORNER_WHAT.txt, for example fail_loop_ff_margin_low.txt.
run_case() {
    local name kind corner
    name=$(basename "$1" .txt)
    IFS=_ read -r _ kind corner _ <<< "$name"
    expect "$name" "$2" "$check" "$kind" "$1" "$corner"
}

shopt -s nullglob
cases=("$cases_dir"/*.txt)
if [ "${#cases[@]}" -eq 0 ]; then
    echo "bias: no cases in tests/cases/sizing_bias"
    exit 1
fi
for log in "$cases_dir"/pass_*.txt; do run_case "$log" pass; done
for log in "$cases_dir"/fail_*.txt; do run_case "$log" fail; done
run_case "$cases_dir/fail_op_tt_no_such_case.txt" fail

echo "bias: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
