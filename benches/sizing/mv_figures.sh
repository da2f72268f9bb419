#!/usr/bin/env bash
# mv_sum7 and mv_ref3 sizing figures
set -u
kind=$1
log=$2
corner=$3

[ -r "$log" ] || { echo "$corner: no log $log"; exit 1; }

# Refuse a run in which ngspice reported an error
# A failed operating point leaves the levels of the one before it to be printed again.
if line=$(grep -n -i -m 1 'error' "$log"); then
    echo "$corner: ngspice reported an error in $log, line ${line%%:*}: ${line#*:}"
    exit 1
fi

# Name the figures of each deck
levels=""
for sum in 0 1 2 3 4 5 6 7; do
    levels="$levels vi_v_$sum vi_n_v_$sum"
done
case $kind in
    sum)
        figures="vdd_v replica_ua i0_ua supply_ua $levels"
        for sum in 0 1 2 3 4 5 6 7; do
            figures="$figures check_v_$sum"
        done
        ;;
    ref)
        figures="vdd_v i0_ua ref_ua v1_v v2_v v3_v $levels check_v_1 check_v_2 check_v_3"
        ;;
    *)
        echo "$corner: unknown deck kind $kind"
        exit 1
        ;;
esac

# Read every figure as a number
declare -A value
source "$(dirname "$0")/read_figures.sh"
read_figures "$log" "$corner" $figures || exit 1

# Check the summing stage
# Steps are taken on VI from sum 0 to 4 and on VI_N from sum 7 to 3, and drops at
# 7 I0 on VI at sum 7 and on VI_N at sum 0. ICHECK feeds one load alone with
# multiples of the measured I0, so its smallest step and its drop at 7 I0 must
# match those of the stage.
if [ "$kind" = sum ]; then
    awk -v corner="$corner" "${pairs[@]}" 'BEGIN {
        status = 0
        split(vi_v_0 " " vi_v_1 " " vi_v_2 " " vi_v_3 " " vi_v_4, vi, " ")
        split(vi_n_v_7 " " vi_n_v_6 " " vi_n_v_5 " " vi_n_v_4 " " vi_n_v_3, vi_n, " ")
        split(check_v_0 " " check_v_1 " " check_v_2 " " check_v_3 " " check_v_4, check, " ")
        step_min = check_min = 1e9
        for (k = 1; k <= 4; k++) {
            step = (vi[k] - vi[k + 1]) * 1e3
            if (step < step_min) { step_min = step; where = sprintf("VI from sum %d to %d", k - 1, k) }
            step = (vi_n[k] - vi_n[k + 1]) * 1e3
            if (step < step_min) { step_min = step; where = sprintf("VI_N from sum %d to %d", 8 - k, 7 - k) }
            step = (check[k] - check[k + 1]) * 1e3
            if (step < check_min) check_min = step
        }
        drop_vi = vdd_v - vi_v_7
        drop_vi_n = vdd_v - vi_n_v_0
        drop_max = drop_vi > drop_vi_n ? drop_vi : drop_vi_n
        check_drop = vdd_v - check_v_7
        ratio = replica_ua > 0 ? i0_ua / replica_ua : 0
        printf "%s step_min_mv = %.4f (%s)\n", corner, step_min, where
        printf "%s drop_max_v = %.5f (VI %.5f, VI_N %.5f)\n", corner, drop_max, drop_vi, drop_vi_n
        printf "%s check_step_min_mv = %.4f\n", corner, check_min
        printf "%s check_drop_v = %.5f\n", corner, check_drop
        printf "%s i0_replica_ratio = %.4f\n", corner, ratio
        if (step_min < 40) {
            printf "%s: smallest step %.2f mV, on %s, is under 40 mV\n", corner, step_min, where
            status = 1
        }
        if (drop_max > 0.50) {
            printf "%s: drop at 7 I0 %.4f V is over 0.50 V\n", corner, drop_max
            status = 1
        }
        if (ratio < 0.475 || ratio > 0.525) {
            printf "%s: I0 %.3f uA is not half the replica tail %.3f uA within 5%%\n", corner, i0_ua, replica_ua
            status = 1
        }
        if (corner == "tt" && (i0_ua < 9 || i0_ua > 11)) {
            printf "%s: I0 %.3f uA is more than 10%% from 10 uA\n", corner, i0_ua
            status = 1
        }
        if (check_drop <= 0 || drop_max / check_drop < 0.98 || drop_max / check_drop > 1.02) {
            printf "%s: one load alone at 7 I0 drops %.4f V against %.4f V in the stage\n", corner, check_drop, drop_max
            status = 1
        }
        if (check_min <= 0 || step_min / check_min < 0.95 || step_min / check_min > 1.05) {
            printf "%s: one load alone gives a smallest step of %.2f mV against %.2f mV in the stage\n", corner, check_min, step_min
            status = 1
        }
        exit status
    }'
    exit $?
fi

# Check the references
# V(k) is placed in steps below VI at sum k - 1 towards VI at sum k, and below
# VI_N at sum 8 - k towards VI_N at sum 7 - k. ICHECK feeds one load alone with
# k - 0.5 times the measured I0, so its level must sit where V(k) sits.
awk -v corner="$corner" "${pairs[@]}" 'BEGIN {
    status = 0
    split(vi_v_0 " " vi_v_1 " " vi_v_2 " " vi_v_3, vi, " ")
    split(vi_n_v_7 " " vi_n_v_6 " " vi_n_v_5 " " vi_n_v_4, vi_n, " ")
    split(v1_v " " v2_v " " v3_v, ref, " ")
    split(check_v_1 " " check_v_2 " " check_v_3, check, " ")
    position_min = 1e9
    position_max = -1e9
    for (k = 1; k <= 3; k++) {
        if (vi[k] == vi[k + 1] || vi_n[k] == vi_n[k + 1]) {
            printf "%s: VI or VI_N does not move from %d to %d I0, so V%d has no position\n", corner, k - 1, k, k
            status = 1
            continue
        }
        position = (vi[k] - ref[k]) / (vi[k] - vi[k + 1])
        printf "%s V%d on VI: position_steps = %.4f\n", corner, k, position
        if (position < position_min) { position_min = position; low = sprintf("V%d on VI", k) }
        if (position > position_max) { position_max = position; high = sprintf("V%d on VI", k) }
        check_position = (vi[k] - check[k]) / (vi[k] - vi[k + 1])
        if (position - check_position > 0.05 || check_position - position > 0.05) {
            printf "%s: V%d lies at %.3f steps but one load alone at %.1f I0 lies at %.3f\n", corner, k, position, k - 0.5, check_position
            status = 1
        }
        position = (vi_n[k] - ref[k]) / (vi_n[k] - vi_n[k + 1])
        printf "%s V%d on VI_N: position_steps = %.4f\n", corner, k, position
        if (position < position_min) { position_min = position; low = sprintf("V%d on VI_N", k) }
        if (position > position_max) { position_max = position; high = sprintf("V%d on VI_N", k) }
    }
    if (status) exit status
    printf "%s position_min_steps = %.4f (%s)\n", corner, position_min, low
    printf "%s position_max_steps = %.4f (%s)\n", corner, position_max, high
    if (position_min < 0.3) {
        printf "%s: %s lies %.3f steps below its upper level, under 0.3\n", corner, low, position_min
        status = 1
    }
    if (position_max > 0.7) {
        printf "%s: %s lies %.3f steps below its upper level, over 0.7\n", corner, high, position_max
        status = 1
    }
    if (i0_ua <= 0 || ref_ua / (4.5 * i0_ua) < 0.98 || ref_ua / (4.5 * i0_ua) > 1.02) {
        printf "%s: the references draw %.3f uA against 4.5 I0 = %.3f uA\n", corner, ref_ua, 4.5 * i0_ua
        status = 1
    }
    exit status
}'
