#!/usr/bin/env bash
# Stand-in for slicegen whose router report has no number of expansions
echo "slicegen: probe routed 3 nets, 1200 nm of wire, 2 vias, many node expansions, 0 rip-ups"
