#!/usr/bin/env python3
"""Transistor counts"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

ROLES = ["pairs", "loads", "tails", "gain", "followers", "other"]

# Parts of the counter with the paper's count for each (Section 4)
PARTS = [
    ("summing stage", "mv_sum7", 23),
    ("references", "mv_ref3", None),
    ("first comparator", "scl_cmp_msb", 7),
    ("output comparators", "scl_cmp_level", 27),
    ("and-or", "scl_ao21n", 9),
    ("output buffers", "scl_buf_x1", 15),
    ("bias", "scl_bias", None),
]
PAPER_CURRENT_MODE = 79
PAPER_FULL_ADDERS = 4
PAPER_FULL_ADDER = 28

HELP = """\
Every transistor is counted m times, through every level of the hierarchy.
Resistors and capacitors are not counted. Within each subcircuit, its own
transistors are sorted by topology, with drain and source taken as one
unordered pair:

  tails      NMOS with one diffusion on VSS, its gate on VBN (or VBR) and
             pair devices above it
  pairs      NMOS reached by climbing from a tail through NMOS channels,
             without passing VDD or VSS
  loads      PMOS joined through PMOS channels to the nodes of a stage
  followers  NMOS from VDD to a node pulled down by a tail, with that tail
  gain       every tail, pair and load of a gain stage, which is a stage
             whose pair gates are all nets inside the subcircuit
  other      every other transistor (the bias loop's mirrors, start-up
             and decoupling devices)

Stages that share a node are one stage. A stage fed from a port or a supply
is not a gain stage, so its tails, pairs and loads are counted as such.
"""


class Roles(dict):
    def __init__(self):
        super().__init__((role, 0) for role in ROLES)

    def add(self, other, times=1):
        for role in ROLES:
            self[role] += other[role] * times

    def total(self):
        return sum(self.values())


def own_roles(subckt):
    """The roles of a subcircuit's own transistors."""
    devices = [device for device in subckt.devices if device.kind in ("nmos", "pmos")]
    stack = netlist.find_stack(devices, subckt.where)
    ports = {netlist.key(port) for port in subckt.ports}

    # Join the stages that share a node
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    def join(first, second):
        parent[find(first)] = find(second)

    node_stage = dict(stack.node_tail)
    pair_devices = [device for device in devices if device.name in stack.levels]
    for device in pair_devices:
        stages = [node_stage[node] for node in netlist.mos_terminals(device)[3] if node in node_stage]
        for stage in stages[1:]:
            join(stages[0], stage)

    # Give each load the stage of the node it reaches
    loads = {}
    changed = True
    while changed:
        changed = False
        for device in devices:
            if device.kind != "pmos":
                continue
            nodes = netlist.mos_terminals(device)[3] - netlist.SUPPLIES
            stages = [node_stage[node] for node in nodes if node in node_stage]
            if not stages:
                continue
            if device.name not in loads:
                loads[device.name] = stages[0]
                changed = True
            for node in nodes:
                if node not in node_stage:
                    node_stage[node] = stages[0]
                    changed = True
                else:
                    join(stages[0], node_stage[node])

    def pair_stage(device):
        node = next(node for node in netlist.mos_terminals(device)[3] if node in stack.node_tail)
        return find(stack.node_tail[node])

    # Mark the gain stages, which take every pair gate from inside the subcircuit
    fed_inside = {}
    for device in pair_devices:
        gate = netlist.mos_terminals(device)[1]
        inside = gate not in ports and gate not in netlist.SUPPLIES
        stage = pair_stage(device)
        fed_inside[stage] = fed_inside.get(stage, True) and inside

    roles = Roles()
    follower_names = {device.name for device in stack.followers + stack.follower_tails}
    tail_names = {device.name for device in stack.tails}
    for device in devices:
        if device.name in follower_names:
            role = "followers"
        elif device.name in tail_names:
            role = "gain" if fed_inside.get(find(netlist.tail_node(device))) else "tails"
        elif device.name in stack.levels:
            role = "gain" if fed_inside.get(pair_stage(device)) else "pairs"
        elif device.name in loads:
            role = "gain" if fed_inside.get(find(loads[device.name])) else "loads"
        else:
            role = "other"
        roles[role] += device.count
    return roles


def cell_roles(library, name, memo):
    """The roles of a subcircuit and of everything it calls."""
    folded = netlist.key(name)
    if folded not in memo:
        subckt = library[folded]
        roles = own_roles(subckt)
        for call in subckt.calls:
            roles.add(cell_roles(library, call.cell, memo), call.count)
        memo[folded] = roles
    return memo[folded]


def print_cells(library, memo):
    width = max(len(subckt.name) for subckt in library.values())
    print(f"{'cell':<{width}}  {'total':>5}  " + "  ".join(f"{role:>9}" for role in ROLES))
    for folded in sorted(library):
        roles = cell_roles(library, folded, memo)
        print(f"{library[folded].name:<{width}}  {roles.total():>5}  "
              + "  ".join(f"{roles[role]:>9}" for role in ROLES))


def print_block(library, block, memo):
    subckt = library[netlist.key(block)]
    instances = {}
    for call in subckt.calls:
        folded = netlist.key(call.cell)
        instances[folded] = instances.get(folded, 0) + call.count

    print()
    print(f"{block} by part, beside the paper's current-mode counter")
    print(f"{'part':<20}  {'cell':<18}  {'each':>4}  {'count':>5}  {'paper':>5}")
    named = {netlist.key(cell) for _, cell, _ in PARTS}
    rows = [(part, cell, paper) for part, cell, paper in PARTS if netlist.key(cell) in instances]
    rows += [("other", library[folded].name, None) for folded in sorted(instances) if folded not in named]
    for part, cell, paper in rows:
        folded = netlist.key(cell)
        each = cell_roles(library, folded, memo).total()
        times = instances[folded]
        label = f"{times} x {library[folded].name}" if times > 1 else library[folded].name
        print(f"{part:<20}  {label:<18}  {each:>4}  {each * times:>5}  {'-' if paper is None else paper:>5}")
    missing = [f"{part} ({cell})" for part, cell, paper in PARTS if netlist.key(cell) not in instances]
    own = own_roles(subckt).total()
    if own:
        print(f"{'own transistors':<20}  {block:<18}  {'':>4}  {own:>5}  {'-':>5}")

    total = cell_roles(library, block, memo).total()
    adders = PAPER_FULL_ADDERS * PAPER_FULL_ADDER
    print(f"{'total':<20}  {'':<18}  {'':>4}  {total:>5}  {PAPER_CURRENT_MODE:>5}")
    print()
    print(f"{block}: {total} transistors, against {PAPER_CURRENT_MODE} in the paper's current-mode counter "
          f"and {adders} in its binary counter ({PAPER_FULL_ADDERS} full adders of {PAPER_FULL_ADDER})")
    for part in missing:
        print(f"{block}: holds no {part}")


def main():
    parser = argparse.ArgumentParser(
        description="Count the transistors of each cell and of the counter block.",
        epilog=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlists", nargs="+", help="CDL or SPICE netlists of the cells")
    parser.add_argument("--block", required=True, help="netlist of the counter block, split into its parts")
    arguments = parser.parse_args()

    # Count every cell, then the block by part
    have_block = os.path.isfile(arguments.block)
    block = os.path.splitext(os.path.basename(arguments.block))[0]
    try:
        library = netlist.read_netlists(arguments.netlists + ([arguments.block] if have_block else []))
        memo = {}
        print_cells(library, memo)
        if not have_block:
            raise netlist.NetlistError(f"the block netlist {arguments.block} is missing, so the counter has no count")
        if netlist.key(block) not in library:
            raise netlist.NetlistError(f"{arguments.block}: defines no subcircuit {block}")
        print_block(library, block, memo)
    except netlist.NetlistError as error:
        print(f"transistors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
