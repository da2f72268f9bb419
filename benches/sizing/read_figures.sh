# Sizing figure reader
#
# Sourced by the figure checks. read_figures LOG CORNER FIGURE... stores each figure
# of the log in the array `value`, prints it, and returns 1 at the first figure that
# is missing or not a number. It also fills the array `pairs` with awk -v name=value
# options of the figures read.
read_figures() {
    local log=$1 corner=$2 figure line number
    shift 2
    pairs=()
    for figure in "$@"; do
        line=$(grep -E "^$figure = " "$log" | tail -n 1)
        number=${line#"$figure = "}
        if ! [[ "$number" =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; then
            echo "$corner: $figure is missing or not a number in $log"
            return 1
        fi
        value[$figure]=$number
        pairs+=(-v "$figure=$number")
        echo "$corner $figure = $number"
    done
}


# refuse_errors LOG CORNER prints the first line of the log that names an error and
# returns 1, or returns 0 when there is none. A failed operating point leaves the levels
# of the one before it in place, so a log with any error must not be read.
refuse_errors() {
    local log=$1 corner=$2 line
    if line=$(grep -n -i -m 1 'error' "$log"); then
        echo "$corner: ngspice reported an error in $log, line ${line%%:*}: ${line#*:}"
        return 1
    fi
}
