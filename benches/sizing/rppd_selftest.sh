#!/usr/bin/env bash
# scl_bias_rppd figure check self-test
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/benches/sizing/rppd_figures.sh"
cases_dir="$root/tests/cases/sizing_rppd"
source "$root/benches/expect.sh"

shopt -s nullglob
cases=("$cases_dir"/*.txt)
if [ "${#cases[@]}" -eq 0 ]; then
    echo "rppd: no cases in tests/cases/sizing_rppd"
    exit 1
fi
for log in "$cases_dir"/pass_*.txt; do expect_figures "$check" "$log" pass; done
for log in "$cases_dir"/fail_*.txt; do expect_figures "$check" "$log" fail; done
expect_figures "$check" "$cases_dir/fail_pair_tt_no_such_case.txt" fail

echo "rppd: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
