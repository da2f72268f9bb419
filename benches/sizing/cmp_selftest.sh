#!/usr/bin/env bash
# Comparator figure check self-test
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/benches/sizing/cmp_figures.sh"
source "$root/benches/expect.sh"

# Run one pick case of the sign-off benches against the expected outcome
# A case is named KIND_EXPECT_WHAT.txt, for example margin_fail_past_1uv.txt.
run_pick() {
    expect "pick $(basename "$1" .txt)" "$2" "$root/benches/sizing/bench_pick_check.sh" "$1"
}

shopt -s nullglob
for folder in sizing_cmp bench_pick; do
    found=("$root"/tests/cases/$folder/*)
    if [ "${#found[@]}" -eq 0 ]; then
        echo "comparators: no cases in tests/cases/$folder"
        exit 1
    fi
done

for log in "$root"/tests/cases/sizing_cmp/pass_*.txt; do expect_figures "$check" "$log" pass; done
for log in "$root"/tests/cases/sizing_cmp/fail_*.txt; do expect_figures "$check" "$log" fail; done
expect_figures "$check" "$root/tests/cases/sizing_cmp/fail_msb_tt_no_such_case.txt" fail
expect_figures "$check" "$root/tests/cases/sizing_cmp/pass_nokind_tt_nominal.txt" fail

for pick in "$root"/tests/cases/bench_pick/*_pass_*.txt; do run_pick "$pick" pass; done
for pick in "$root"/tests/cases/bench_pick/*_fail_*.txt; do run_pick "$pick" fail; done
run_pick "$root/tests/cases/bench_pick/margin_fail_no_such_case.txt" fail

echo "comparators: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
