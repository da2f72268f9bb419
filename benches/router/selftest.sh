#!/usr/bin/env bash
# Router benchmark self-test
#
# The gate passes at exactly the budget and fails one expansion under it, and a
# failed, silent or garbled slicegen fails the benchmark.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
bench="$root/benches/router/bench.sh"
stick="$root/cells/scl_buf_x1/scl_buf_x1.stk"
source "$root/benches/expect.sh"

# Read the cell's own count, then run just at and just past it
count=$("$bench" "$stick" | awk '$1 == "scl_buf_x1" { print $2 }')
if ! [[ "$count" =~ ^[0-9]+$ ]]; then
    echo "router: no expansion count for scl_buf_x1"
    exit 1
fi
expect at_budget pass env ROUTER_EXPANSION_BUDGET="$count" "$bench" "$stick"
expect over_budget fail env ROUTER_EXPANSION_BUDGET=$((count - 1)) "$bench" "$stick"

# Broken generators
for fake in garbled silent fails; do
    expect "slicegen_$fake" fail env SLICEGEN="$root/tests/cases/router/fake_slicegen_$fake.sh" "$bench" "$stick"
done
expect missing_stick fail "$bench" "$root/tests/cases/router/no_such_cell.stk"

echo "router: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
