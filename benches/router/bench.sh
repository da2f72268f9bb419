#!/usr/bin/env bash
# Router benchmark
#
# Routes every cell and prints its node expansions, wire length and vias. The gate is
# a count: a cell whose search expands more nodes than its budget in budget.txt fails,
# and so does a cell with no budget. ROUTER_EXPANSION_BUDGET sets one budget for all.
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
slicegen="${SLICEGEN:-$root/target/release/slicegen}"
out="$root/build/bench-router"
budgets="$root/benches/router/budget.txt"
mkdir -p "$out"

status=0
printf '%-16s %10s %12s %6s %8s\n' cell expansions length_um vias rip_ups
for stick in "$@"; do
    cell=$(basename "$stick" .stk)

    # Route the cell and read the router's report line
    report=$("$slicegen" cell "$stick" --gds "$out/$cell.gds" --lef "$out/$cell.lef" 2>&1) || {
        echo "$report"
        echo "$cell: slicegen failed"
        status=1
        continue
    }
    line=$(echo "$report" | grep " routed ")
    if [ -z "$line" ]; then
        echo "$cell: no router report in slicegen's output"
        status=1
        continue
    fi
    read -r nets length vias expansions rip_ups < <(echo "$line" |
        sed -E 's/.* routed ([0-9]+) nets, ([0-9]+) nm of wire, ([0-9]+) vias, ([0-9]+) node expansions, ([0-9]+) rip-ups/\1 \2 \3 \4 \5/')
    if ! [[ "$expansions" =~ ^[0-9]+$ && "$length" =~ ^[0-9]+$ ]]; then
        echo "$cell: unreadable router report: $line"
        status=1
        continue
    fi
    awk -v c="$cell" -v e="$expansions" -v l="$length" -v v="$vias" -v r="$rip_ups" \
        'BEGIN { printf "%-16s %10d %12.2f %6d %8d\n", c, e, l / 1000, v, r }'

    # Gate on the count
    budget=${ROUTER_EXPANSION_BUDGET:-$(awk -v c="$cell" '$1 == c { print $2 }' "$budgets")}
    if ! [[ "$budget" =~ ^[0-9]+$ ]]; then
        echo "$cell: no expansion budget in $budgets"
        status=1
    elif [ "$expansions" -gt "$budget" ]; then
        echo "$cell: $expansions node expansions, over the budget of $budget"
        status=1
    fi
done
exit $status
