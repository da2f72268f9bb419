#!/usr/bin/env python3
"""Stacked pair levels of the SCL cells"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

HELP = """\
A tail is an NMOS with one diffusion on VSS, its gate on VBN (or VBR) and its
other diffusion on a node that is not a supply. From every tail node the
count climbs through NMOS channels, one level a device, and stops at nodes
reached only through PMOS loads or VDD. Drain and source are taken as one
unordered pair, because an extraction names either side the drain, and a
node's level is its least count of channels from any tail. A source follower
(an NMOS from VDD to a tail's node) is no level, and a tail that feeds only
followers is no pair tail. Every cell must hold a pair tail, and every tail
must feed a pair or a follower.

Each cell is printed with its count and the file it was read from, and the
last line is the greatest count over every cell as "levels = N".
"""


def main():
    parser = argparse.ArgumentParser(
        description="Count the pair levels stacked above a tail in each SCL cell.",
        epilog=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlists", nargs="*",
                        help="netlists holding the cells (default: the file in $SIGNOFF_NETLIST)")
    parser.add_argument("--cells", default="",
                        help="cells that must be counted, separated by spaces, besides every cell that no other calls")
    parser.add_argument("--fallback", default="",
                        help="netlist of a listed cell that the netlists lack, with {cell} for its name")
    arguments = parser.parse_args()

    paths = arguments.netlists
    if not paths:
        if not os.environ.get("SIGNOFF_NETLIST"):
            print("levels: no netlist given and SIGNOFF_NETLIST is not set", file=sys.stderr)
            return 1
        paths = [os.environ["SIGNOFF_NETLIST"]]

    try:
        # Read the netlists, then each listed cell that they lack
        library = netlist.read_netlists(paths)
        wanted = arguments.cells.split()
        missing = [cell for cell in wanted if netlist.key(cell) not in library]
        if missing:
            if not arguments.fallback:
                raise netlist.NetlistError(f"{', '.join(paths)}: no subcircuit {', '.join(missing)}")
            extra = [arguments.fallback.replace("{cell}", cell) for cell in missing]
            for cell, path in zip(missing, extra):
                print(f"levels: {cell} is not in {', '.join(paths)}, so it is read from {path}")
            library = netlist.read_netlists(paths + extra)

        # Count every listed cell and every cell that no other calls, and keep the greatest
        called = {netlist.key(call.cell) for subckt in library.values() for call in subckt.calls}
        cells = sorted({netlist.key(name) for name in wanted} | (set(library) - called))
        greatest = 0
        for folded in cells:
            subckt = library[folded]
            count = netlist.stack_levels(netlist.flatten(library, folded), subckt.where)
            print(f"levels: {subckt.name} has {count} {'level' if count == 1 else 'levels'} ({subckt.where})")
            greatest = max(greatest, count)
    except netlist.NetlistError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1

    print(f"levels = {greatest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
