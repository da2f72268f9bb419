#!/usr/bin/env bash
# Stand-in for slicegen that starts its GDS and then stops, as a crash would
while [ $# -gt 0 ]; do
    if [ "$1" = "--gds" ]; then
        mkdir -p "$(dirname "$2")"
        printf 'part of a GDS\n' > "$2"
    fi
    shift
done
echo "fake slicegen: stopped after part of the GDS" >&2
exit 1
