#!/usr/bin/env bash
# SCL gate figure check self-test
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/benches/sizing/scl_figures.sh"
cases_dir="$root/tests/cases/sizing_scl"
source "$root/benches/expect.sh"

shopt -s nullglob
cases=("$cases_dir"/*.txt)
if [ "${#cases[@]}" -eq 0 ]; then
    echo "scl: no cases in tests/cases/sizing_scl"
    exit 1
fi
for log in "$cases_dir"/pass_*.txt; do expect_figures "$check" "$log" pass; done
for log in "$cases_dir"/fail_*.txt; do expect_figures "$check" "$log" fail; done
expect_figures "$check" "$cases_dir/fail_ao21n_tt_no_such_case.txt" fail
expect_figures "$check" "$cases_dir/fail_buffer_tt_no_such_case.txt" fail

echo "scl: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
