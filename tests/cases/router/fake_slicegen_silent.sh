#!/usr/bin/env bash
# Stand-in for slicegen that draws the cell but prints no router report
echo "slicegen: probe is 8 sites, 3.84 x 7.56 um, 90 shapes"
