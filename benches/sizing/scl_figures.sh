#!/usr/bin/env bash
# SCL gate sizing figures
set -u
kind=$1
log=$2
corner=$3

source "$(dirname "$0")/read_figures.sh"
[ -r "$log" ] || { echo "$corner: no log $log"; exit 1; }
refuse_errors "$log" "$corner" || exit 1

# Name the input vectors of each cell, with the value that Y must read in each
case $kind in
    ao21n)
        vectors="a0_b0_c0 a0_b0_c1 a0_b1_c0 a0_b1_c1 a1_b0_c0 a1_b0_c1 a1_b1_c0 a1_b1_c1"
        extra="vdd_v tail_ua stage1_ua stage2_ua followers_ua load_drop_v"
        ;;
    buffer)
        vectors="a0 a1"
        extra="vdd_v"
        ;;
    *)
        echo "$corner: unknown cell kind $kind"
        exit 1
        ;;
esac
expected=""
for vector in $vectors; do
    a=${vector:1:1}
    b=0
    c=0
    if [ "$kind" = ao21n ]; then
        b=${vector:4:1}
        c=${vector:7:1}
    fi
    expected="$expected $(( a | (b & (1 - c)) ))"
done

# Read every figure as a number
per_vector="y_v y_n_v swing_v voh_drop_v vol_drop_v vol_v supply_ua y"
[ "$kind" = buffer ] && per_vector="$per_vector x1_swing_v x1_supply_ua"
figures=$extra
for vector in $vectors; do
    for figure in $per_vector; do
        figures="$figures ${figure}_$vector"
    done
done
declare -A value
read_figures "$log" "$corner" $figures || exit 1

# Hand each per-vector figure to awk as a list in vector order
lists=()
for figure in $per_vector; do
    list=""
    for vector in $vectors; do
        list="$list ${value[${figure}_$vector]}"
    done
    lists+=(-v "$figure=$list")
done

# Check the function at every corner and the SCL levels at tt and ss
awk -v corner="$corner" -v kind="$kind" -v vectors="$vectors" -v expected="$expected" "${pairs[@]}" "${lists[@]}" '
function fail(text) {
    printf "%s: %s\n", corner, text
    status = 1
}
function show(name, number, where) {
    printf "%s %s = %.4f%s\n", corner, name, number, where == "" ? "" : " (" where ")"
}
BEGIN {
    status = 0
    count = split(vectors, vector, " ")
    split(expected, want, " ")
    split(y_v, level_y, " ")
    split(y_n_v, level_y_n, " ")
    split(swing_v, swing, " ")
    split(voh_drop_v, voh_drop, " ")
    split(vol_drop_v, vol_drop, " ")
    split(vol_v, vol, " ")
    split(supply_ua, supply, " ")
    split(y, read, " ")

    # output read against the function, and against the sign of Y - Y_N
    wrong = 0
    for (i = 1; i <= count; i++) {
        if (read[i] != 0 && read[i] != 1) {
            fail(sprintf("Y reads %s in %s, neither 0 nor 1", read[i], vector[i]))
            continue
        }
        if ((level_y[i] > level_y_n[i]) != read[i])
            fail(sprintf("Y reads %d in %s, but Y - Y_N is %.4f V", read[i], vector[i], level_y[i] - level_y_n[i]))
        if (read[i] != want[i]) {
            fail(sprintf("Y reads %d in %s, where the function gives %d", read[i], vector[i], want[i]))
            wrong++
        }
    }
    printf "%s vectors_correct = %d of %d\n", corner, count - wrong, count

    # worst of each level over the vectors
    for (i = 1; i <= count; i++) {
        if (i == 1 || swing[i] < swing_min) { swing_min = swing[i]; swing_min_at = vector[i] }
        if (i == 1 || swing[i] > swing_max) { swing_max = swing[i]; swing_max_at = vector[i] }
        if (i == 1 || voh_drop[i] > voh_drop_max) { voh_drop_max = voh_drop[i]; voh_drop_max_at = vector[i] }
        if (i == 1 || vol_drop[i] < vol_drop_min) { vol_drop_min = vol_drop[i]; vol_drop_min_at = vector[i] }
        if (i == 1 || vol[i] < vol_min) { vol_min = vol[i]; vol_min_at = vector[i] }
        if (i == 1 || supply[i] > supply_max) { supply_max = supply[i]; supply_max_at = vector[i] }
    }
    show("swing_v", swing_min, swing_min_at)
    show("swing_max_v", swing_max, swing_max_at)
    show("voh_drop_v", voh_drop_max, voh_drop_max_at)
    show("vol_drop_v", vol_drop_min, vol_drop_min_at)
    show("vol_v", vol_min, vol_min_at)
    show("supply_ua", supply_max, supply_max_at)
    scl = corner == "tt" || corner == "ss"
    if (scl && swing_min < 0.25) fail(sprintf("swing %.4f V in %s is under 0.25 V", swing_min, swing_min_at))
    if (scl && swing_max > 0.36) fail(sprintf("swing %.4f V in %s is over 0.36 V", swing_max, swing_max_at))
    if (scl && voh_drop_max > 0.05) fail(sprintf("output high %.4f V under VDD in %s is over 0.05 V", voh_drop_max, voh_drop_max_at))
    if (scl && vol_drop_min < 0.20) fail(sprintf("output low %.4f V under VDD in %s is under 0.20 V", vol_drop_min, vol_drop_min_at))
    if (scl && vol_min < 0.70) fail(sprintf("output low %.4f V in %s is under 0.70 V", vol_min, vol_min_at))

    # scl_ao21n: the vector of DR-4 against one load alone at the second stage tail,
    # and the cell current against its tails alone
    if (kind == "ao21n") {
        for (i = 1; i <= count; i++)
            if (vector[i] == "a0_b1_c0") at = i
        show("swing_v_" vector[at], swing[at], "")
        show("vol_v_" vector[at], vol[at], "")
        show("supply_ua_" vector[at], supply[at], "")
        parts = stage1_ua + stage2_ua + followers_ua
        show("tails_ua", parts, "two stage tails and four follower tails alone")
        show("supply_tails", tail_ua > 0 ? supply[at] / tail_ua : 0, "tails of scl_buf_x1")
        if (load_drop_v <= 0 || swing[at] / load_drop_v < 0.95 || swing[at] / load_drop_v > 1.05)
            fail(sprintf("swing %.4f V in %s against %.4f V from one load alone at the %.2f uA second stage tail", swing[at], vector[at], load_drop_v, stage2_ua))
        if (parts <= 0 || supply[at] / parts < 0.99 || supply[at] / parts > 1.01)
            fail(sprintf("supply current %.2f uA in %s against %.2f uA in its tails alone", supply[at], vector[at], parts))
    }

    # scl_buf_x2 against scl_buf_x1 in the same state: the same swing at twice the current
    if (kind == "buffer") {
        split(x1_swing_v, x1_swing, " ")
        split(x1_supply_ua, x1_supply, " ")
        for (i = 1; i <= count; i++) {
            if (x1_swing[i] <= 0 || swing[i] / x1_swing[i] < 0.99 || swing[i] / x1_swing[i] > 1.01)
                fail(sprintf("swing %.4f V in %s against %.4f V of scl_buf_x1", swing[i], vector[i], x1_swing[i]))
            if (x1_supply[i] <= 0 || supply[i] / x1_supply[i] < 1.98 || supply[i] / x1_supply[i] > 2.02)
                fail(sprintf("supply current %.2f uA in %s against %.2f uA of scl_buf_x1", supply[i], vector[i], x1_supply[i]))
        }
        show("supply_tails", x1_supply[1] > 0 ? supply[1] / x1_supply[1] : 0, "scl_buf_x1 in " vector[1])
    }
    exit status
}'
