"""ngspice decks for arcs and leakage."""

import itertools

from .config import level

# Ramp of a straight edge whose 20 to 80 % time is the table's slew
SLEW_SHARE = 0.6
EDGE_START_NS = 0.1

# Largest time step as a share of the settling time, 10 ps in 8 ns
STEPS_IN_SETTLE = 800

# Truncation error tolerance, tighter than ngspice's 7. The largest step grows with a cell's own
# settle_ns, and at 75 ps a 45 ps delay came out 4 ps long, so the step control must keep the edges fine.
TRUNCATION_TOLERANCE = 0.2

# A 0 V source in the cell's own VDD pin, so that a fixture's current is never counted as the cell's
SENSE = "vsense_vdd"
SUPPLY_COLUMN = "i_vdd"


def ramp_ns(slew_ns):
    return slew_ns / SLEW_SHARE


def node(pin):
    return pin.lower()


def run_name(start, ramp, load, side=None):
    if side is None:
        return f"run_{start}_{ramp}_{load}.txt"
    return f"run_s{side}_{start}_{ramp}_{load}.txt"


def side_states(cell, arc):
    """The arc's side states, each as {pin: 0 or 1} over both pins of every other pair; none for a single pair."""
    complements = {entry["pin"]: entry["complement"] for entry in cell.get("inputs", [])}
    states = []
    for side in arc.get("sides", []):
        state = {}
        for pin, value in side.items():
            state[pin], state[complements[pin]] = value, 1 - value
        states.append(state)
    return states


def state_name(number):
    return f"state_{number}.txt"


def input_levels(cell, vdd):
    low, high = (level(value, vdd) for value in cell["input_levels"])
    return low, high


def cell_lines(cell, corner, models, netlists):
    """Models, netlists, the cell with its own VDD sensed, the supplies and the fixture."""
    ports = ["vdd_cell" if pin == "VDD" else node(pin) for pin in cell["ports"]]
    lines = [f".lib {models}/cornerMOSlv.lib {corner['mos']}", f".lib {models}/cornerRES.lib {corner['res']}",
             f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f'.include "{path}"' for path in netlists]
    lines += ["", "* cell with its supplies and fixture",
              f"xdut {' '.join(ports)} {cell['name']}",
              f"{SENSE} vdd vdd_cell 0", f"vvdd vdd 0 {corner['vdd']}", "vvss vss 0 0"]
    return lines + cell.get("fixture", [])


def states(cell):
    """Every legal input state, each complementary pair at either level, as {pin: 0 or 1}."""
    pairs = []
    for entry in cell.get("inputs", []):
        if not any(entry["pin"] in pair for pair in pairs):
            pairs.append((entry["pin"], entry["complement"]))
    found = []
    for values in itertools.product((1, 0), repeat=len(pairs)):
        state = {}
        for (pin, complement), value in zip(pairs, values):
            state[pin], state[complement] = value, 1 - value
        found.append(state)
    return found


def when(state):
    """The Liberty condition of a state, such as 'A & !A_N'; empty for a cell without inputs."""
    return " & ".join(pin if value else f"!{pin}" for pin, value in state.items())


def leakage_deck(cell, corner, models, netlists):
    """One deck that finds the operating point of every legal input state and writes the cell's own VDD current."""
    found = states(cell)
    volts = input_levels(cell, corner["vdd"]) if cell.get("inputs") else ()
    lines = [f"{cell['name']} leakage at {corner['name']}", ""] + cell_lines(cell, corner, models, netlists)
    lines += ["", "* inputs of the first state, altered below"]
    lines += [f"v{node(pin)} {node(pin)} 0 {volts[value]:.6g}" for pin, value in found[0].items()]
    lines += ["", ".option reltol=1e-4", "", ".control", "set num_threads=1", "set wr_singlescale"]
    for number, state in enumerate(found):
        if number:
            lines += [f"alter v{node(pin)} dc = {volts[value]:.6g}" for pin, value in state.items()]
        lines += ["op", f"wrdata {state_name(number)} i({SENSE})", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), found


def arc_deck(cell, corner, library, models, netlists, arc):
    """One deck that runs the tables of every arc from the arc's input in one ngspice process: for each
    side state, input edge, slew and load, one transient run written to its own file. Every arc from one
    input gives the same side states, which the settings check."""
    vdd = corner["vdd"]
    low, high = input_levels(cell, vdd)
    starts = [f"{low:.6g}", f"{high:.6g}"]
    source = arc["from"]
    complement = next(i["complement"] for i in cell["inputs"] if i["pin"] == source)
    outputs = [o["pin"] for o in cell["outputs"]]
    ramps = [f"{ramp_ns(s) * 1e-9:.6g}" for s in library["slews_ns"]]
    loads = [f"{c * 1e-12:.6g}" for c in library["loads_pf"]]
    settle = cell.get("settle_ns", library["settle_ns"]) * 1e-9
    probes = " ".join([f"v({node(source)})", f"v({node(complement)})"] + [f"v({node(o)})" for o in outputs]
                      + [f"i(v{node(source)})", f"i(v{node(complement)})", f"i({SENSE})"])

    lines = [f"{cell['name']} arc from {source} at {corner['name']}", ""]
    lines += cell_lines(cell, corner, models, netlists)
    lines += ["", "* inputs, switched by alter below, and one load on every output",
              f"v{node(source)} {node(source)} 0 pwl(0 {starts[0]} 1 {starts[0]})",
              f"v{node(complement)} {node(complement)} 0 pwl(0 {starts[1]} 1 {starts[1]})"]
    lines += [f"cload_{node(o)} {node(o)} 0 1f" for o in outputs]
    sides = side_states(cell, arc)
    volts = (low, high)
    if sides:
        lines += ["", "* the other pairs, held in each side state by alter below"]
        lines += [f"v{node(pin)} {node(pin)} 0 {volts[value]:.6g}" for pin, value in sides[0].items()]
    lines += ["", f".option method=gear reltol=1e-4 trtol={TRUNCATION_TOLERANCE}", "", ".control", "set num_threads=1", "set wr_singlescale",
              f"save {probes}"]
    loop = [f"foreach start {' '.join(starts)}",
            f"  foreach ramp {' '.join(ramps)}",
            f"    foreach load {' '.join(loads)}",
            "      let a0 = $start",
            f"      let a1 = {low + high:.6g} - a0",
            f"      let t1 = {EDGE_START_NS * 1e-9}",
            "      let t2 = t1 + $ramp",
            f"      let stop = t2 + {settle}",
            "      let step = $ramp / 50",
            f"      alter @v{node(source)}[pwl] = [ 0 $&a0 $&t1 $&a0 $&t2 $&a1 1 $&a1 ]",
            f"      alter @v{node(complement)}[pwl] = [ 0 $&a1 $&t1 $&a1 $&t2 $&a0 1 $&a0 ]"]
    loop += [f"      alter cload_{node(o)} = $load" for o in outputs]
    loop += [f"      tran $&step $&stop 0 {settle / STEPS_IN_SETTLE:.6g}"]
    end = ["      destroy all", "    end", "  end", "end"]
    if not sides:
        lines += loop + [f"      wrdata run_{{$start}}_{{$ramp}}_{{$load}}.txt {probes}"] + end
    for number, state in enumerate(sides):
        lines += [f"* side state {number}: {when(state)}"]
        lines += [f"alter v{node(pin)} dc = {volts[value]:.6g}" for pin, value in state.items()]
        lines += loop + [f"      wrdata run_s{number}_{{$start}}_{{$ramp}}_{{$load}}.txt {probes}"] + end
    lines += ["quit", ".endc", ".end", ""]
    columns = [source, complement] + outputs + [f"i_{source}", f"i_{complement}", SUPPLY_COLUMN]
    points = [(start, r, c) for start in starts for r in ramps for c in loads]
    return "\n".join(lines), columns, points
