#!/usr/bin/env bash
# Comparator sizing figures
set -u
kind=$1
log=$2
corner=$3

[ -r "$log" ] || { echo "$corner: no log $log"; exit 1; }

# Refuse a log in which ngspice reported an error
if grep -qiE "^error|error:" "$log"; then
    echo "$corner: ngspice reported an error in $log"
    exit 1
fi

# Name the states of each cell and the sign that Y - Y_N must have in each
# scl_cmp_msb must hold the SCL levels in all its states and S - S_N in the first two
# (sums 3 and 4). scl_cmp_level must hold the levels in its first two states, the ends of
# the compared range, and the gain in the four that follow, half a step from the reference,
# where no summing level comes.
case $kind in
    msb)
        states="sum3 sum4 sum0 sum7"
        signs="-1 1 -1 1"
        levels=4
        decisive=2
        figures="vdd_v step_mv supply_ua tail_ua load_ua trip_up_v trip_down_v reference_v follower_high_v follower_low_v"
        for state in $states; do
            figures="$figures y_v_$state y_n_v_$state s_v_$state s_n_v_$state z_v_$state z_n_v_$state"
        done
        ;;
    level)
        states="low_top low_bottom low_below low_above high_above high_below"
        signs="-1 1 1 -1 1 -1"
        levels=2
        decisive=4
        figures="vdd_v step_mv supply_ua tail_ua load_ua reference_v trip_up_v_low trip_down_v_low trip_up_v_high trip_down_v_high"
        for state in $states; do
            figures="$figures y_v_$state y_n_v_$state"
        done
        ;;
    *)
        echo "$corner: unknown comparator $kind"
        exit 1
        ;;
esac

# Read every figure as a number
declare -A value
source "$(dirname "$0")/read_figures.sh"
read_figures "$log" "$corner" $figures || exit 1

# Pick the worst state of each figure and check the limits
# The SCL levels, the split and the gain hold at tt and ss only, and the hysteresis and
# the hand checks at every corner.
for figure in $figures; do
    echo "$figure ${value[$figure]}"
done | awk -v corner="$corner" -v kind="$kind" -v states="$states" -v signs="$signs" -v levels="$levels" -v decisive="$decisive" '
function fail(text) {
    printf "%s: %s\n", corner, text
    status = 1
}
function show(name, number, where) {
    printf "%s %s = %.4f%s\n", corner, name, number, where == "" ? "" : " (" where ")"
}
{ v[$1] = $2 }
END {
    status = 0
    vdd = v["vdd_v"]
    count = split(states, state, " ")
    split(signs, sign, " ")

    # swing and levels, each output on the side where it must be
    for (i = 1; i <= levels; i++) {
        name = state[i]
        swing = sign[i] * (v["y_v_" name] - v["y_n_v_" name])
        high = sign[i] > 0 ? v["y_v_" name] : v["y_n_v_" name]
        low = sign[i] > 0 ? v["y_n_v_" name] : v["y_v_" name]
        if (i == 1 || swing < swing_min) { swing_min = swing; swing_min_at = name }
        if (i == 1 || swing > swing_max) { swing_max = swing; swing_max_at = name }
        if (i == 1 || high < high_min) { high_min = high; high_min_at = name }
        if (i == 1 || low > low_max) { low_max = low; low_max_at = name }
        if (i == 1 || low < low_min) { low_min = low; low_min_at = name }
    }
    show("swing_v", swing_min, swing_min_at)
    show("swing_max_v", swing_max, swing_max_at)
    show("voh_v", high_min, high_min_at)
    show("vol_v", low_max, low_max_at)
    show("vol_min_v", low_min, low_min_at)
    scl = corner == "tt" || corner == "ss"
    if (scl && swing_min < 0.25) fail(sprintf("swing %.4f V in %s is under 0.25 V", swing_min, swing_min_at))
    if (scl && swing_max > 0.36) fail(sprintf("swing %.4f V in %s is over 0.36 V", swing_max, swing_max_at))
    if (scl && high_min < vdd - 0.05) fail(sprintf("output high %.4f V in %s is under VDD - 0.05 V", high_min, high_min_at))
    if (scl && low_max > vdd - 0.20) fail(sprintf("output low %.4f V in %s is over VDD - 0.20 V", low_max, low_max_at))
    if (scl && low_min < 0.70) fail(sprintf("output low %.4f V in %s is under 0.70 V", low_min, low_min_at))

    # S - S_N at sums 3 and 4, and one follower alone at the Z levels of sum 0
    if (kind == "msb") {
        for (i = 1; i <= decisive; i++) {
            name = state[i]
            split_v = sign[i] * (v["s_v_" name] - v["s_n_v_" name])
            if (i == 1 || split_v < split_min) { split_min = split_v; split_min_at = name }
        }
        show("split_v", split_min, split_min_at)
        if (scl && split_min < 0.25) fail(sprintf("S - S_N %.4f V in %s is under 0.25 V", split_min, split_min_at))
        alone = v["follower_high_v"] - v["follower_low_v"]
        followed = v["s_n_v_sum0"] - v["s_v_sum0"]
        if (followed <= 0 || alone / followed < 0.97 || alone / followed > 1.03)
            fail(sprintf("one follower alone moves %.4f V against an S - S_N of %.4f V at sum 0", alone, followed))
    }

    # gain from half a step to the output, with S at 0 and at 1
    # No output can swing further from half a step than from the ends of the range.
    if (kind == "level") {
        half = v["step_mv"] / 2000
        for (i = levels + 1; i <= levels + decisive; i++) {
            name = state[i]
            gain = half > 0 ? sign[i] * (v["y_v_" name] - v["y_n_v_" name]) / half : 0
            if (i == levels + 1 || gain < gain_min) { gain_min = gain; gain_min_at = name }
            if (i == levels + 1 || gain > gain_max) { gain_max = gain; gain_max_at = name }
        }
        show("gain", gain_min, gain_min_at)
        if (scl && gain_min < 12) fail(sprintf("gain %.2f in %s is under 12", gain_min, gain_min_at))
        if (gain_max * half > 1.02 * swing_max)
            fail(sprintf("%s swings %.4f V from half a step, more than the %.4f V from the ends of the range", gain_max_at, gain_max * half, swing_max))
    }

    # hysteresis and offset of each compared pair, against a quarter of a step
    sides = kind == "msb" ? 1 : 2
    for (i = 1; i <= sides; i++) {
        suffix = kind == "msb" ? "" : (i == 1 ? "_low" : "_high")
        up = v["trip_up_v" suffix]
        down = v["trip_down_v" suffix]
        hysteresis = (up > down ? up - down : down - up) * 1000
        offset = ((up + down) / 2 - v["reference_v"]) * 1000
        if (i == 1 || hysteresis > hysteresis_max) hysteresis_max = hysteresis
        show("offset_mv" suffix, offset, "")
    }
    show("hysteresis_mv", hysteresis_max, "")
    show("hysteresis_steps", hysteresis_max / v["step_mv"], "")
    if (v["step_mv"] <= 0 || hysteresis_max >= 0.25 * v["step_mv"])
        fail(sprintf("hysteresis %.3f mV is not under a quarter of a %.1f mV step", hysteresis_max, v["step_mv"]))

    # supply current against 2.5 tails, and one load alone at the output low against a tail
    tail = v["tail_ua"]
    if (tail <= 0 || v["supply_ua"] / tail < 2.25 || v["supply_ua"] / tail > 2.75)
        fail(sprintf("supply current %.2f uA is not 2.5 tails of %.2f uA within 10 %%", v["supply_ua"], tail))
    if (tail <= 0 || v["load_ua"] / tail < 0.8 || v["load_ua"] / tail > 1.25)
        fail(sprintf("one load at the output low carries %.2f uA against a %.2f uA tail", v["load_ua"], tail))
    exit status
}'
