#!/usr/bin/env bash
# Sign-off bench pick check
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
case_file=$1
name=$(basename "$case_file" .txt)

[ -r "$case_file" ] || { echo "$name: no case $case_file"; exit 1; }

# Name the inputs and the expected result of each pick
case $name in
    margin_*)
        deck=margin_side_test.sp
        inputs="side_levels side_below trip_up trip_down"
        result=side_margin
        ;;
    offset_*)
        deck=largest_offset_test.sp
        inputs="offsets"
        result=offset_pick
        ;;
    *)
        echo "$name: a case name starts with margin_ or offset_"
        exit 1
        ;;
esac

# Write each input as a vector, one element a number
# A list is written element by element, because ngspice reads "1 -2" in a list as 1 - 2.
number='^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$'
lines=()
for input in $inputs; do
    line=$(grep -E "^$input = " "$case_file" | tail -n 1)
    [ -n "$line" ] || { echo "$name: $input is missing"; exit 1; }
    read -r -a elements <<< "${line#"$input = "}"
    [ "${#elements[@]}" -gt 0 ] || { echo "$name: $input is empty"; exit 1; }
    lines+=("let $input = vector(${#elements[@]})")
    for index in "${!elements[@]}"; do
        [[ "${elements[$index]}" =~ $number ]] || { echo "$name: $input holds ${elements[$index]}, not a number"; exit 1; }
        lines+=("let $input[$index] = ${elements[$index]}")
    done
done
expected=$(grep -E "^$result = " "$case_file" | tail -n 1)
expected=${expected#"$result = "}
[[ "$expected" =~ $number ]] || { echo "$name: $result is missing or not a number"; exit 1; }

# Run the test deck in a fresh folder
run="$root/build/sizing/bench_pick/$name"
rm -rf "$run"
mkdir -p "$run"
printf '%s\n' "${lines[@]}" > "$run/values.inc"
if ! (cd "$run" && ngspice -b "$root/benches/sizing/$deck" > pick.log 2>&1); then
    echo "$name: ngspice failed, see $run/pick.log"
    exit 1
fi

# Refuse a run in which ngspice reported anything
if grep -qiE "error|warning" "$run/pick.log"; then
    echo "$name: ngspice reported a problem, see $run/pick.log"
    exit 1
fi

# Compare the pick with the expected one to within 1 uV (1 nV for an offset in mV)
picked=$(grep -E "^$result = " "$run/pick.log" | tail -n 1)
picked=${picked#"$result = "}
[[ "$picked" =~ $number ]] || { echo "$name: the deck printed no $result, see $run/pick.log"; exit 1; }
echo "$name $result = $picked"
if ! awk -v picked="$picked" -v wanted="$expected" 'BEGIN { exit !(picked - wanted <= 1e-6 && wanted - picked <= 1e-6) }'; then
    echo "$name: $result picked $picked, expected $expected"
    exit 1
fi
