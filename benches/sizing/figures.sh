#!/usr/bin/env bash
# Sizing figures
#
# Prints the figures of one sizing log. It fails on a missing or garbled figure, on a
# tail current far from the 20 uA reference, or where one load alone, held at the
# measured output low, does not carry about the tail current (a swing off by a factor
# of 2, or a pair that steers the wrong way, shows here).
set -u
log=$1
corner=$2

[ -r "$log" ] || { echo "$corner: no log $log"; exit 1; }

# Read every figure as a number
declare -A value
source "$(dirname "$0")/read_figures.sh"
read_figures "$log" "$corner" swing_v voh_v vol_v tail_ua load_ua || exit 1

# Compare the load current with the tail and the tail with its reference
awk -v corner="$corner" -v load="${value[load_ua]}" -v tail="${value[tail_ua]}" 'BEGIN {
    status = 0
    if (tail <= 0 || load / tail < 0.8 || load / tail > 1.25) {
        printf "%s: one load at the output low carries %.2f uA against a %.2f uA tail\n", corner, load, tail
        status = 1
    }
    if (tail < 16 || tail > 24) {
        printf "%s: tail %.2f uA is far from the 20 uA reference\n", corner, tail
        status = 1
    }
    exit status
}'
