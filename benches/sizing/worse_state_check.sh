#!/usr/bin/env bash
# Worse-state pick check
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
case_file=$1
name=$(basename "$case_file" .txt)

[ -r "$case_file" ] || { echo "$name: no case $case_file"; exit 1; }

# Read the two states and the expected picks
# A level given as none is left out of the deck, as when its operating point fails.
declare -A value
source "$root/benches/sizing/read_figures.sh"
states=()
for level in high1 low1 high2 low2; do
    if grep -qE "^$level = none$" "$case_file"; then
        echo "$name $level left out"
    else
        read_figures "$case_file" "$name" "$level" || exit 1
        states+=("set $level = ${value[$level]}")
    fi
done
read_figures "$case_file" "$name" swing_v voh_v vol_v || exit 1
declare -A expected
for figure in swing_v voh_v vol_v; do
    expected[$figure]=${value[$figure]}
    unset "value[$figure]"
done

# Run the test deck on the two states in a fresh folder
run="$root/build/sizing/worse_state/$name"
rm -rf "$run"
mkdir -p "$run"
printf '%s\n' "${states[@]}" > "$run/states.inc"
if ! (cd "$run" && ngspice -b "$root/benches/sizing/worse_state_test.sp" > worse_state.log 2>&1); then
    echo "$name: ngspice failed, see $run/worse_state.log"
    exit 1
fi

# Refuse a run in which ngspice reported anything
if grep -qiE "error|warning|worse_state:" "$run/worse_state.log"; then
    echo "$name: ngspice reported a problem, see $run/worse_state.log"
    exit 1
fi

# Compare each pick with the expected one to within 1 uV
read_figures "$run/worse_state.log" "$name picked" swing_v voh_v vol_v || exit 1
status=0
for figure in swing_v voh_v vol_v; do
    if ! awk -v picked="${value[$figure]}" -v wanted="${expected[$figure]}" \
        'BEGIN { exit !(picked - wanted <= 1e-6 && wanted - picked <= 1e-6) }'; then
        echo "$name: $figure picked ${value[$figure]}, expected ${expected[$figure]}"
        status=1
    fi
done
exit $status
