#!/usr/bin/env bash
# cnt73_mv block current check self-test
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/benches/sizing/block_figures.sh"
cases_dir="$root/tests/cases/sizing_block"
source "$root/benches/expect.sh"

shopt -s nullglob
cases=("$cases_dir"/*.txt)
if [ "${#cases[@]}" -eq 0 ]; then
    echo "block: no cases in tests/cases/sizing_block"
    exit 1
fi
for log in "$cases_dir"/pass_*.txt; do expect_figures "$check" "$log" pass; done
for log in "$cases_dir"/fail_*.txt; do expect_figures "$check" "$log" fail; done
expect_figures "$check" "$cases_dir/fail_block_tt_no_such_case.txt" fail
expect "wrong kind on a nominal log" fail "$check" nokind "$cases_dir/pass_block_tt_nominal.txt" tt

# Check an unmet budget against the pending list that the sizing run names
over="$cases_dir/fail_block_tt_over_in_last_state.txt"
expect "over budget, row in the pending list" pass env BLOCK_PENDING="$cases_dir/pending_listed.list" "$check" block "$over" tt
expect "over budget, row not in the pending list" fail env BLOCK_PENDING="$cases_dir/pending_unlisted.list" "$check" block "$over" tt
expect "over budget, pending list missing" fail env BLOCK_PENDING="$cases_dir/no_such_list.list" "$check" block "$over" tt
expect "tails too high, row in the pending list" fail env BLOCK_PENDING="$cases_dir/pending_listed.list" "$check" block "$cases_dir/fail_block_tt_tails_high.txt" tt

echo "block: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
