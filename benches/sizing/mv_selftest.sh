#!/usr/bin/env bash
# mv_sum7 and mv_ref3 figure check self-test
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/benches/sizing/mv_figures.sh"
cases_dir="$root/tests/cases/sizing_mv"
source "$root/benches/expect.sh"

shopt -s nullglob
cases=("$cases_dir"/*.txt)
if [ "${#cases[@]}" -eq 0 ]; then
    echo "mv: no cases in tests/cases/sizing_mv"
    exit 1
fi
for log in "$cases_dir"/pass_*.txt; do expect_figures "$check" "$log" pass; done
for log in "$cases_dir"/fail_*.txt; do expect_figures "$check" "$log" fail; done
expect_figures "$check" "$cases_dir/fail_sum_tt_no_such_case.txt" fail
expect_figures "$check" "$cases_dir/fail_ref_tt_no_such_case.txt" fail

echo "mv: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
