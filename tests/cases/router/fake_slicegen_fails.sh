#!/usr/bin/env bash
# Stand-in for slicegen that stops on an unroutable net
echo "slicegen: error: probe.stk: routing: net A cannot be routed (after 8 rip-ups)" >&2
exit 1
