#!/usr/bin/env bash
# scl_bias sizing figures
set -u
kind=$1
log=$2
corner=$3

[ -r "$log" ] || { echo "$corner: no log $log"; exit 1; }

# Name the figures of each deck
case $kind in
    op)
        figures="vdd_v vbn_v vref_v replica_drop_v vsw_target_v tail_ua supply_ua divider_ua
            buffer_tail_ua startup_na buffer_swing_v buffer_voh_v buffer_vol_v check_drop_v"
        ;;
    loop)
        figures="loop_gain_db unity_gain_mhz phase_margin_deg"
        ;;
    startup)
        figures=""
        for ramp in 1ns 1ms; do
            figures="$figures vbn_settle_us_$ramp tail_settle_us_$ramp vbn_final_v_$ramp tail_final_ua_$ramp"
        done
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

# Check the operating point
# The buffer limits hold at tt and ss only, and the divider and cell current limits
# at tt only.
# The check load carries the replica tail current, so its drop must match the
# replica drop within a factor of 1.02.
if [ "$kind" = op ]; then
    awk -v corner="$corner" "${pairs[@]}" 'BEGIN {
        status = 0
        target = 0.25 * vdd_v
        if (replica_drop_v < 0.98 * target || replica_drop_v > 1.02 * target) {
            printf "%s: replica drop %.4f V is more than 2%% from 0.25 VDD (%.4f V)\n", corner, replica_drop_v, target
            status = 1
        }
        if (replica_drop_v <= 0 || check_drop_v <= 0 || check_drop_v / replica_drop_v > 1.02 || replica_drop_v / check_drop_v > 1.02) {
            printf "%s: one load alone at the replica tail current drops %.4f V against a replica drop of %.4f V\n", corner, check_drop_v, replica_drop_v
            status = 1
        }
        if (corner == "tt" || corner == "ss") {
            if (buffer_swing_v < 0.25 || buffer_swing_v > 0.36) {
                printf "%s: buffer swing %.4f V is outside 0.25 to 0.36 V\n", corner, buffer_swing_v
                status = 1
            }
            if (buffer_voh_v < vdd_v - 0.05) {
                printf "%s: buffer output high %.4f V is under VDD - 0.05 V\n", corner, buffer_voh_v
                status = 1
            }
            if (buffer_vol_v > vdd_v - 0.20 || buffer_vol_v < 0.70) {
                printf "%s: buffer output low %.4f V is outside 0.70 V to VDD - 0.20 V\n", corner, buffer_vol_v
                status = 1
            }
        }
        if (corner == "tt" && divider_ua > 40) {
            printf "%s: divider current %.2f uA is over 40 uA\n", corner, divider_ua
            status = 1
        }
        if (corner == "tt" && supply_ua > 45) {
            printf "%s: cell current %.2f uA is over 45 uA\n", corner, supply_ua
            status = 1
        }
        exit status
    }'
    exit $?
fi

# Check the loop
if [ "$kind" = loop ]; then
    awk -v corner="$corner" "${pairs[@]}" 'BEGIN {
        if (phase_margin_deg < 60) {
            printf "%s: phase margin %.1f deg is under 60 deg\n", corner, phase_margin_deg
            exit 1
        }
    }'
    exit $?
fi

# Check the start-up of each ramp
# The deck prints a settle time of -1 where the cell never settles.
status=0
for ramp in 1ns 1ms; do
    awk -v corner="$corner" -v ramp="$ramp" -v vbn="${value[vbn_settle_us_$ramp]}" \
        -v tail="${value[tail_settle_us_$ramp]}" -v current="${value[tail_final_ua_$ramp]}" 'BEGIN {
        status = 0
        if (current < 1) {
            printf "%s: ramp %s leaves the replica tail at %.4f uA, the zero-current state\n", corner, ramp, current
            status = 1
        }
        if (vbn < 0 || vbn > 2) {
            printf "%s: ramp %s gives a VBN settle time of %s us, not 0 to 2 us\n", corner, ramp, vbn
            status = 1
        }
        if (tail < 0 || tail > 2) {
            printf "%s: ramp %s gives a tail settle time of %s us, not 0 to 2 us\n", corner, ramp, tail
            status = 1
        }
        exit status
    }' || status=1
done
exit $status
