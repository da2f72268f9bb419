"""CDL and SPICE netlist reader"""

import os
import re
from collections import deque
from dataclasses import dataclass, field

TRANSISTORS = {
    "sg13_lv_nmos": "nmos",
    "sg13_hv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "sg13_hv_pmos": "pmos",
}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}
VDD = "vdd"
VSS = "vss"
SUPPLIES = {VDD, VSS}

# VBR feeds the tails of the rppd cells, as VBN feeds every other SCL tail
BIAS = {"vbn", "vbr"}


class NetlistError(Exception):
    """A netlist that cannot be read or does not hold what was asked for."""


@dataclass
class Device:
    name: str
    kind: str
    nets: list
    model: str
    count: int
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    where: str
    devices: list = field(default_factory=list)
    calls: list = field(default_factory=list)


@dataclass
class Call:
    name: str
    nets: list
    cell: str
    count: int
    where: str


def key(name):
    return name.casefold()


def statements(path):
    """The logical lines of a file, each with the number of its first line."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from None

    joined = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue

        # Drop an inline comment
        text = re.sub(r"\s\$.*$", "", text).strip()
        if text.startswith("+"):
            if not joined:
                raise NetlistError(f"{path} line {number}: continuation line with nothing to continue")
            joined[-1][1] += " " + text[1:].strip()
            continue
        joined.append([number, text])
    return joined


def split_tokens(text):
    """Positional tokens and parameters of one statement."""
    text = re.sub(r"\s*=\s*", "=", text)
    positional = []
    params = {}
    for token in text.split():
        if "=" in token:
            name, _, value = token.partition("=")
            if not name or not value:
                return None, None
            params[name.casefold()] = value
        elif params:
            return None, None
        elif token != "/":
            positional.append(token)
    return positional, params


def multiplier(params, where):
    value = params.get("m", "1")
    try:
        number = float(value)
    except ValueError:
        raise NetlistError(f"{where}: m={value} is not a number") from None
    if number < 1 or number != int(number):
        raise NetlistError(f"{where}: m={value} is not a whole count of devices")
    return int(number)


def read_line(subckt, text, where):
    positional, params = split_tokens(text)
    if positional is None:
        raise NetlistError(f"{where}: cannot read the parameters of: {text}")
    name = positional[0]
    letter = name[0].upper()

    # Read a transistor from an M line
    if letter == "M":
        if len(positional) != 6:
            raise NetlistError(f"{where}: a MOS line needs drain, gate, source, bulk and model: {text}")
        model = positional[5]
        if key(model) not in TRANSISTORS:
            raise NetlistError(f"{where}: unknown MOS model {model}")
        subckt.devices.append(Device(name, TRANSISTORS[key(model)], positional[1:5], model,
                                     multiplier(params, where), where))
        return

    # Keep a resistor or capacitor, which counts as no transistor
    if letter in "RC":
        if len(positional) < 4:
            raise NetlistError(f"{where}: a resistor or capacitor needs two nets and a value: {text}")
        subckt.devices.append(Device(name, "passive", positional[1:3], positional[3],
                                     multiplier(params, where), where))
        return

    # Resolve an X line to a kit device or a subcircuit call
    if letter == "X":
        if len(positional) < 2:
            raise NetlistError(f"{where}: a subcircuit call needs a subcircuit name: {text}")
        cell = positional[-1]
        nets = positional[1:-1]
        count = multiplier(params, where)
        if key(cell) in TRANSISTORS:
            if len(nets) != 4:
                raise NetlistError(f"{where}: {cell} needs drain, gate, source and bulk: {text}")
            subckt.devices.append(Device(name, TRANSISTORS[key(cell)], nets, cell, count, where))
        elif key(cell) in PASSIVES:
            subckt.devices.append(Device(name, "passive", nets, cell, count, where))
        else:
            subckt.calls.append(Call(name, nets, cell, count, where))
        return

    raise NetlistError(f"{where}: not a device, subcircuit or comment line: {text}")


def read_file(path, library):
    """Add the subcircuits of one file to the library."""
    found = 0
    subckt = None
    for number, text in statements(path):
        where = f"{path} line {number}"
        word = text.split()[0].casefold()
        if word == ".subckt":
            if subckt is not None:
                raise NetlistError(f"{where}: .SUBCKT inside {subckt.name}, which has no .ENDS")
            fields = text.split()
            if len(fields) < 2:
                raise NetlistError(f"{where}: .SUBCKT without a name")
            ports = [token for token in fields[2:] if "=" not in token]
            subckt = Subckt(fields[1], ports, where)
            if key(subckt.name) in library:
                raise NetlistError(f"{where}: {subckt.name} is defined again, first at "
                                   f"{library[key(subckt.name)].where}")
        elif word == ".ends":
            if subckt is None:
                raise NetlistError(f"{where}: .ENDS without a .SUBCKT")
            library[key(subckt.name)] = subckt
            found += 1
            subckt = None
        elif word == ".end":
            break
        elif word.startswith("."):
            raise NetlistError(f"{where}: {text.split()[0]} is not read here")
        elif subckt is None:
            raise NetlistError(f"{where}: device outside a subcircuit: {text}")
        else:
            read_line(subckt, text, where)

    if subckt is not None:
        raise NetlistError(f"{subckt.where}: {subckt.name} has no .ENDS")
    if found == 0:
        raise NetlistError(f"{path}: holds no .SUBCKT")


def read_netlists(paths):
    """Every subcircuit of the files, each file read once, with every call resolved."""
    library = {}
    seen = set()
    for path in paths:
        if not os.path.isfile(path):
            raise NetlistError(f"{path}: no such netlist")
        real = os.path.realpath(path)
        if real in seen:
            continue
        seen.add(real)
        read_file(path, library)

    # Check every call against its subcircuit
    for subckt in library.values():
        for call in subckt.calls:
            callee = library.get(key(call.cell))
            if callee is None:
                raise NetlistError(f"{call.where}: {call.name} calls {call.cell}, which no netlist read defines")
            if len(call.nets) != len(callee.ports):
                raise NetlistError(f"{call.where}: {call.name} gives {len(call.nets)} nets to {callee.name}, "
                                   f"which has {len(callee.ports)} ports")
    for name in library:
        check_recursion(library, name, [], None)
    return library


def check_recursion(library, name, path, where):
    if name in path:
        chain = " -> ".join(library[item].name for item in path + [name])
        raise NetlistError(f"{where}: {library[name].name} calls itself ({chain})")
    for call in library[name].calls:
        check_recursion(library, key(call.cell), path + [name], call.where)


def flatten(library, name):
    """The devices of a subcircuit and of everything it calls, nets named from its own level."""
    devices = []

    def visit(subckt, prefix, mapping):
        def net(label):
            folded = key(label)
            if folded in mapping:
                return mapping[folded]
            if folded in SUPPLIES:
                return folded
            return prefix + folded

        for device in subckt.devices:
            devices.append(Device(prefix + device.name, device.kind, [net(item) for item in device.nets],
                                  device.model, device.count, device.where))
        for call in subckt.calls:
            callee = library[key(call.cell)]
            inner = {key(port): net(outer) for port, outer in zip(callee.ports, call.nets)}
            visit(callee, f"{prefix}{call.name}/", inner)

    top = library[key(name)]
    visit(top, "", {key(port): key(port) for port in top.ports})
    return devices


def mos_terminals(device):
    """Drain, gate, source and the set of both diffusions, in lower case."""
    drain, gate, source = (key(net) for net in device.nets[:3])
    return drain, gate, source, {drain, source}


def is_tail(device):
    if device.kind != "nmos":
        return False
    _, gate, _, diffusions = mos_terminals(device)
    return gate in BIAS and VSS in diffusions and not diffusions <= SUPPLIES


def tail_node(device):
    _, _, _, diffusions = mos_terminals(device)
    return (diffusions - {VSS}).pop()


@dataclass
class Stack:
    tails: list
    followers: list
    follower_tails: list
    levels: dict
    node_level: dict
    node_tail: dict


def find_stack(devices, where):
    """Tails, followers and the pair level of every NMOS above a tail.

    Drain and source are taken as one unordered pair of diffusions, because an
    extraction names either side the drain.
    """
    tails = [device for device in devices if is_tail(device)]
    tail_nodes = {tail_node(device) for device in tails}

    # Find the followers, NMOS from VDD to a node that a tail pulls down
    followers = []
    for device in devices:
        if device.kind != "nmos" or is_tail(device):
            continue
        _, _, _, diffusions = mos_terminals(device)
        if VDD in diffusions and len(diffusions) == 2 and (diffusions - {VDD}).pop() in tail_nodes:
            followers.append(device)

    # Collect the channels a level may climb, NMOS between two nodes that are not supplies
    climb = {}
    for device in devices:
        if device.kind != "nmos" or is_tail(device):
            continue
        _, _, _, diffusions = mos_terminals(device)
        if len(diffusions) == 2 and not diffusions & SUPPLIES:
            for node in diffusions:
                climb.setdefault(node, []).append(device)

    # Split the follower tails from the pair tails
    follower_nodes = {(mos_terminals(device)[3] - {VDD}).pop() for device in followers}
    pair_nodes = set()
    for node in sorted(tail_nodes):
        if climb.get(node):
            pair_nodes.add(node)
        elif node not in follower_nodes:
            raise NetlistError(f"{where}: the tail on net {node} feeds neither a pair nor a follower")
    follower_tails = [device for device in tails if tail_node(device) not in pair_nodes]
    pair_tails = [device for device in tails if tail_node(device) in pair_nodes]

    # Climb from every pair tail at once, one level a channel
    node_level = {node: 0 for node in pair_nodes}
    node_tail = {node: node for node in pair_nodes}
    queue = deque(sorted(pair_nodes))
    while queue:
        node = queue.popleft()
        for device in climb.get(node, []):
            _, _, _, diffusions = mos_terminals(device)
            other = (diffusions - {node}).pop()
            if other not in node_level:
                node_level[other] = node_level[node] + 1
                node_tail[other] = node_tail[node]
                queue.append(other)

    levels = {}
    for node, devices_here in climb.items():
        for device in devices_here:
            reached = [node_level[item] for item in mos_terminals(device)[3] if item in node_level]
            if reached:
                levels[device.name] = max(reached)
    return Stack(pair_tails, followers, follower_tails, levels, node_level, node_tail)


def stack_levels(devices, where):
    """The most pair levels above any tail."""
    stack = find_stack(devices, where)
    if not stack.tails:
        raise NetlistError(f"{where}: no pair tail (an NMOS from VSS with its gate on VBN or VBR)")
    return max(stack.levels.values(), default=0)
