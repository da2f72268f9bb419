# Self-test outcomes
#
# Sourced by the self-tests. `expect NAME OUTCOME COMMAND...` runs the command, counts
# it as passed when its exit status matches OUTCOME (pass or fail), and prints a line.
passed=0
failed=0

expect() {
    local name=$1 outcome=$2 got
    shift 2
    if "$@" >/dev/null 2>&1; then got=pass; else got=fail; fi
    if [ "$got" = "$outcome" ]; then
        passed=$((passed + 1))
        echo "ok   $name ($got)"
    else
        failed=$((failed + 1))
        echo "FAIL $name: expected $outcome, got $got"
    fi
}

# expect_figures CHECK CASE OUTCOME runs a figure check on a saved log named
# EXPECT_KIND_CORNER_WHAT.txt, passing the kind and corner that the name gives.
expect_figures() {
    local check=$1 log=$2 outcome=$3 name kind corner
    name=$(basename "$log" .txt)
    IFS=_ read -r _ kind corner _ <<< "$name"
    expect "$name" "$outcome" "$check" "$kind" "$log" "$corner"
}
