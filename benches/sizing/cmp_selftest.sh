#!/usr/bin/env bash
# Comparator figure check self-test
set -u
root=$(cd "$(dirname "$0")/../.." && pwd)
source "$root/benches/expect.sh"

# Run one figure check case against the expected outcome
# A case is named EXPECT_KIND_CORNER_WHAT.txt, for example fail_level_tt_gain_low_low_above.txt.
run_figures() {
    local name kind corner
    name=$(basename "$1" .txt)
    IFS=_ read -r _ kind corner _ <<< "$name"
    expect "$name" "$2" "$root/benches/sizing/cmp_figures.sh" "$kind" "$1" "$corner"
}

# Run one pick case of the sign-off benches against the expected outcome
# A case is named KIND_EXPECT_WHAT.txt, for example margin_fail_past_1uv.txt.
run_pick() {
    expect "pick $(basename "$1" .txt)" "$2" "$root/benches/sizing/bench_pick_check.sh" "$1"
}

# Convert one schematic, which must give an X call for every M line when it passes
convert() {
    local out="$root/build/sizing/cdl_cases/$(basename "$1" .cdl).spice"
    mkdir -p "$(dirname "$out")"
    "$root/benches/sizing/cdl_netlist.sh" "$1" "$out" || return 1
    [ "$(grep -c '^M' "$1")" -eq "$(grep -c '^XM' "$out")" ]
}
run_cdl() {
    expect "cdl $(basename "$1" .cdl)" "$2" convert "$1"
}

shopt -s nullglob
for folder in sizing_cmp bench_pick cdl; do
    found=("$root"/tests/cases/$folder/*)
    if [ "${#found[@]}" -eq 0 ]; then
        echo "comparators: no cases in tests/cases/$folder"
        exit 1
    fi
done

for log in "$root"/tests/cases/sizing_cmp/pass_*.txt; do run_figures "$log" pass; done
for log in "$root"/tests/cases/sizing_cmp/fail_*.txt; do run_figures "$log" fail; done
run_figures "$root/tests/cases/sizing_cmp/fail_msb_tt_no_such_case.txt" fail
run_figures "$root/tests/cases/sizing_cmp/pass_nokind_tt_nominal.txt" fail

for pick in "$root"/tests/cases/bench_pick/*_pass_*.txt; do run_pick "$pick" pass; done
for pick in "$root"/tests/cases/bench_pick/*_fail_*.txt; do run_pick "$pick" fail; done
run_pick "$root/tests/cases/bench_pick/margin_fail_no_such_case.txt" fail

for cdl in "$root"/tests/cases/cdl/pass_*.cdl "$root"/cells/*/*.cdl; do run_cdl "$cdl" pass; done
for cdl in "$root"/tests/cases/cdl/fail_*.cdl; do run_cdl "$cdl" fail; done
run_cdl "$root/tests/cases/cdl/fail_no_such_case.cdl" fail

echo "comparators: $passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
