#!/usr/bin/env bash
# cnt73_mv block currents
set -u
kind=$1
log=$2
corner=$3

source "$(dirname "$0")/read_figures.sh"

[ -r "$log" ] || { echo "$corner: no log $log"; exit 1; }

# Refuse a log in which ngspice reported an error
refuse_errors "$log" "$corner" || exit 1

if [ "$kind" != block ]; then
    echo "$corner: unknown deck kind $kind"
    exit 1
fi

# Name the figures of every state
states="sum0 sum3 sum4 sum7"
blocks="bias sum ref msb level ao out"
figures="vdd_v tail_ua"
for state in $states; do
    figures="$figures s2_split_v_$state"
    for block in $blocks; do
        figures="$figures ${block}_ua_$state"
    done
done

# Read every figure as a number
declare -A value
read_figures "$log" "$corner" $figures || exit 1

# Find whether the budget row is open in the pending list, if one is named
# An unmet budget only fails the run when no pending row holds it.
pending=${BLOCK_PENDING:-}
listed=0
if [ -n "$pending" ]; then
    [ -r "$pending" ] || { echo "$corner: no pending list $pending"; exit 1; }
    grep -q '^plan:spec:block_current[[:space:]]' "$pending" && listed=1
fi

# Take each block's largest current over the states and check the budget
# The plan's budget covers the six blocks below and leaves out scl_bias, whose current is
# printed beside them. Only the total at tt is judged against it. Every tail is a copy of
# the tail of scl_buf_x1, so the six blocks must draw 21.5 such tails within 10 %:
# 3.5 in mv_sum7, 2.25 in mv_ref3, 2.5 in scl_cmp_msb and in each scl_cmp_level, 2.75 in
# scl_ao21n (two tails of 1.125 and four followers of 0.125) and 1 in each scl_buf_x1.
# The second tail of scl_ao21n has since grown to 1.19 tails, which the 10 % covers.
for figure in $figures; do
    echo "$figure ${value[$figure]}"
done | awk -v corner="$corner" -v states="$states" -v blocks="$blocks" -v listed="$listed" -v pending="$pending" '
{ v[$1] = $2 }
END {
    status = 0
    count = split(states, state, " ")
    split(blocks, block, " ")
    split("scl_bias mv_sum7 mv_ref3 scl_cmp_msb 3_x_scl_cmp_level scl_ao21n 3_x_scl_buf_x1", name, " ")
    split("0 70 45 50 150 50 60", budget, " ")
    split("0 3.5 2.25 2.5 7.5 2.75 3", tails, " ")
    split("-1 -1 1 1", sign, " ")
    tail = v["tail_ua"]

    # each state must be the sum that it names, read on S2
    for (k = 1; k <= count; k++) {
        split_v = v["s2_split_v_" state[k]]
        if (sign[k] * split_v <= 0) {
            printf "%s: S2 - S2_N is %.4f V in %s, on the wrong side\n", corner, split_v, state[k]
            status = 1
        }
    }

    # largest current of each block over the states
    total = 0
    for (b = 1; b <= 7; b++) {
        largest = v[block[b] "_ua_" state[1]]
        at = state[1]
        for (k = 2; k <= count; k++) {
            current = v[block[b] "_ua_" state[k]]
            if (current > largest) {
                largest = current
                at = state[k]
            }
        }
        if (b == 1) {
            bias = largest
            printf "%s %s_ua = %.3f (%s, not in the budget)\n", corner, name[b], largest, at
        } else {
            total += largest
            printf "%s %s_ua = %.3f (%s, budget %d at tt, design %.2f tails = %.3f)\n", corner, name[b], largest, at, budget[b], tails[b], tails[b] * tail
        }
    }
    printf "%s budgeted_total_ua = %.3f (budget 425 at tt)\n", corner, total
    printf "%s block_total_ua = %.3f (with scl_bias)\n", corner, total + bias
    if (corner == "tt" && total > 425) {
        if (listed) {
            printf "%s: the six budgeted blocks draw %.3f uA, over the 425 uA budget, as listed in %s\n", corner, total, pending
        } else {
            printf "%s: the six budgeted blocks draw %.3f uA, over the 425 uA budget\n", corner, total
            status = 1
        }
    }

    # the six blocks against the design tails
    ratio = tail > 0 ? total / (21.5 * tail) : 0
    printf "%s tails_ratio = %.4f (%.3f uA against 21.5 tails of %.3f uA)\n", corner, ratio, total, tail
    if (ratio < 0.9 || ratio > 1.1) {
        printf "%s: the budgeted blocks draw %.3f uA, not 21.5 tails of %.3f uA within 10 %%\n", corner, total, tail
        status = 1
    }
    exit status
}'
