#!/usr/bin/env bash
# Sizing figure check self-test
#
# Every log copy in tests/cases/sizing named pass_* must pass figures.sh and every
# one named fail_* must fail it. The same holds for the pick cases of worse_state.inc
# in tests/cases/sizing_pick. A missing case must fail too.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
check="$root/benches/sizing/figures.sh"
source "$root/benches/expect.sh"

# Run one case against the expected outcome
run_case() {
    expect "$(basename "$1" .txt)" "$2" "$check" "$1" "$(basename "$1" .txt)"
}

shopt -s nullglob
cases=("$root"/tests/cases/sizing/*.txt)
if [ "${#cases[@]}" -eq 0 ]; then
    echo "sizing: no cases in tests/cases/sizing"
    exit 1
fi
for log in "$root"/tests/cases/sizing/pass_*.txt; do run_case "$log" pass; done
for log in "$root"/tests/cases/sizing/fail_*.txt; do run_case "$log" fail; done
run_case "$root/tests/cases/sizing/no_such_case.txt" fail

# Run one pick case of worse_state.inc against the expected outcome
run_pick() {
    expect "pick $(basename "$1" .txt)" "$2" "$root/benches/sizing/worse_state_check.sh" "$1"
}

picks=("$root"/tests/cases/sizing_pick/*.txt)
if [ "${#picks[@]}" -eq 0 ]; then
    echo "sizing: no cases in tests/cases/sizing_pick"
    exit 1
fi
for pick in "$root"/tests/cases/sizing_pick/pass_*.txt; do run_pick "$pick" pass; done
for pick in "$root"/tests/cases/sizing_pick/fail_*.txt; do run_pick "$pick" fail; done
run_pick "$root/tests/cases/sizing_pick/no_such_case.txt" fail

echo "sizing: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
