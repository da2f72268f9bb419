#!/usr/bin/env bash
# scl_bias_rppd and mv_sum7_rppd sizing figures
set -u
kind=$1
log=$2
corner=$3

[ -r "$log" ] || { echo "$corner: no log $log"; exit 1; }
[ "$kind" = pair ] || { echo "$corner: unknown deck kind $kind"; exit 1; }

# Refuse a run in which ngspice reported an error
source "$(dirname "$0")/read_figures.sh"
refuse_errors "$log" "$corner" || exit 1

# Read every figure as a number
figures="vdd_v vbr_v vref_v replica_drop_v replica_ua supply_ua cell_ua"
for sum in 0 1 2 3 4 5 6 7; do
    figures="$figures vi_v_$sum vi_n_v_$sum"
done
declare -A value
read_figures "$log" "$corner" $figures || exit 1

# Check the pair against the hand values
# The loop holds the replica drop at VREF, 0.35 VDD below VDD. Each load equals the
# replica's resistor and carries k I0 at sum k, so its drop at 7 I0 must match the
# replica drop and each of its steps must be a seventh of that drop. Both loads are
# held to the replica drop, since either may be the one that is off.
awk -v corner="$corner" "${pairs[@]}" 'BEGIN {
    status = 0
    split(vi_v_0 " " vi_v_1 " " vi_v_2 " " vi_v_3 " " vi_v_4, vi, " ")
    split(vi_n_v_7 " " vi_n_v_6 " " vi_n_v_5 " " vi_n_v_4 " " vi_n_v_3, vi_n, " ")
    drop_vi = vdd_v - vi_v_7
    drop_vi_n = vdd_v - vi_n_v_0
    drop_max = drop_vi > drop_vi_n ? drop_vi : drop_vi_n
    drop_min = drop_vi < drop_vi_n ? drop_vi : drop_vi_n
    if (drop_vi <= 0 || drop_vi_n <= 0) {
        printf "%s: a load does not drop at 7 I0 (VI %.4f V, VI_N %.4f V)\n", corner, drop_vi, drop_vi_n
        exit 1
    }

    # compare every step of each load with a seventh of its own drop
    step_min = ratio_min = 1e9
    ratio_max = -1e9
    for (k = 1; k <= 4; k++) {
        step = (vi[k] - vi[k + 1]) * 1e3
        ratio = step / (drop_vi * 1e3 / 7)
        label = sprintf("VI from sum %d to %d", k - 1, k)
        if (step < step_min) { step_min = step; where = label }
        if (ratio < ratio_min) { ratio_min = ratio; low = label }
        if (ratio > ratio_max) { ratio_max = ratio; high = label }
        step = (vi_n[k] - vi_n[k + 1]) * 1e3
        ratio = step / (drop_vi_n * 1e3 / 7)
        label = sprintf("VI_N from sum %d to %d", 8 - k, 7 - k)
        if (step < step_min) { step_min = step; where = label }
        if (ratio < ratio_min) { ratio_min = ratio; low = label }
        if (ratio > ratio_max) { ratio_max = ratio; high = label }
    }

    target = 0.35 * vdd_v
    i0_ua = supply_ua / 7
    printf "%s step_min_mv = %.4f (%s)\n", corner, step_min, where
    printf "%s drop_max_v = %.5f (VI %.5f, VI_N %.5f)\n", corner, drop_max, drop_vi, drop_vi_n
    printf "%s step_drop_ratio_min = %.4f (%s)\n", corner, ratio_min, low
    printf "%s step_drop_ratio_max = %.4f (%s)\n", corner, ratio_max, high
    printf "%s replica_target_ratio = %.4f\n", corner, replica_drop_v / target
    printf "%s i0_ua = %.4f\n", corner, i0_ua

    # apply the limits of the specification
    if (step_min < 40) {
        printf "%s: smallest step %.2f mV, on %s, is under 40 mV\n", corner, step_min, where
        status = 1
    }
    if (drop_max > 0.50) {
        printf "%s: drop at 7 I0 %.4f V is over 0.50 V\n", corner, drop_max
        status = 1
    }

    # compare with the hand values
    if (replica_drop_v < 0.95 * target || replica_drop_v > 1.05 * target) {
        printf "%s: replica drop %.4f V is more than 5%% from 0.35 VDD (%.4f V)\n", corner, replica_drop_v, target
        status = 1
    }
    if (vref_v < 0.99 * 0.65 * vdd_v || vref_v > 1.01 * 0.65 * vdd_v) {
        printf "%s: VREF %.4f V is more than 1%% from 0.65 VDD (%.4f V)\n", corner, vref_v, 0.65 * vdd_v
        status = 1
    }
    if (drop_max > 1.02 * replica_drop_v) {
        printf "%s: drop at 7 I0 %.4f V is more than 2%% over the replica drop %.4f V\n", corner, drop_max, replica_drop_v
        status = 1
    }
    if (drop_min < 0.98 * replica_drop_v) {
        printf "%s: drop at 7 I0 %.4f V is more than 2%% under the replica drop %.4f V\n", corner, drop_min, replica_drop_v
        status = 1
    }
    if (ratio_min < 0.95) {
        printf "%s: step %s is %.3f of a seventh of its drop, under 0.95\n", corner, low, ratio_min
        status = 1
    }
    if (ratio_max > 1.05) {
        printf "%s: step %s is %.3f of a seventh of its drop, over 1.05\n", corner, high, ratio_max
        status = 1
    }
    if (supply_ua <= 0 || replica_ua < 0.98 * supply_ua || replica_ua > 1.02 * supply_ua) {
        printf "%s: replica tail %.3f uA is more than 2%% from the stage current 7 I0 = %.3f uA\n", corner, replica_ua, supply_ua
        status = 1
    }
    exit status
}'
