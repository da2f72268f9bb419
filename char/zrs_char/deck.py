"""ngspice decks for one arc."""

from .config import level

# Ramp of a straight edge whose 20 to 80 % time is the table's slew
SLEW_SHARE = 0.6
EDGE_START_NS = 0.1


def ramp_ns(slew_ns):
    return slew_ns / SLEW_SHARE


def node(pin):
    return pin.lower()


def run_name(start, ramp, load):
    return f"run_{start}_{ramp}_{load}.txt"


def input_levels(cell, vdd):
    low, high = (level(value, vdd) for value in cell["input_levels"])
    return low, high


def arc_deck(cell, corner, library, models, netlists, arc):
    """One deck that runs the arc's whole table in one ngspice process: for each
    input edge, slew and load, one transient run written to its own file."""
    vdd = corner["vdd"]
    low, high = input_levels(cell, vdd)
    starts = [f"{low:.6g}", f"{high:.6g}"]
    source = arc["from"]
    complement = next(i["complement"] for i in cell["inputs"] if i["pin"] == source)
    outputs = [o["pin"] for o in cell["outputs"]]
    ramps = [f"{ramp_ns(s) * 1e-9:.6g}" for s in library["slews_ns"]]
    loads = [f"{c * 1e-12:.6g}" for c in library["loads_pf"]]
    settle = library["settle_ns"] * 1e-9
    probes = " ".join([f"v({node(source)})", f"v({node(complement)})"] + [f"v({node(o)})" for o in outputs]
                      + [f"i(v{node(source)})", f"i(v{node(complement)})"])

    lines = [f"{cell['name']} arc from {source} at {corner['name']}", ""]
    lines += [f".lib {models}/cornerMOSlv.lib {corner['mos']}", f".lib {models}/cornerRES.lib {corner['res']}",
              f".temp {corner['temp']}", f".param vdd={vdd}"]
    lines += [f'.include "{path}"' for path in netlists]
    lines += ["", "* cell with its supplies and fixture",
              f"xdut {' '.join(node(p) for p in cell['ports'])} {cell['name']}",
              f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += cell.get("fixture", [])
    lines += ["", "* inputs, switched by alter below, and one load on every output",
              f"v{node(source)} {node(source)} 0 pwl(0 {starts[0]} 1 {starts[0]})",
              f"v{node(complement)} {node(complement)} 0 pwl(0 {starts[1]} 1 {starts[1]})"]
    lines += [f"cload_{node(o)} {node(o)} 0 1f" for o in outputs]
    lines += ["", ".option method=gear reltol=1e-4", "", ".control", "set num_threads=1", "set wr_singlescale",
              f"save {probes}",
              f"foreach start {' '.join(starts)}",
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
    lines += [f"      alter cload_{node(o)} = $load" for o in outputs]
    lines += ["      tran $&step $&stop 0 10p",
              f"      wrdata run_{{$start}}_{{$ramp}}_{{$load}}.txt {probes}",
              "      destroy all",
              "    end", "  end", "end", "quit", ".endc", ".end", ""]
    columns = [source, complement] + outputs + [f"i_{source}", f"i_{complement}"]
    points = [(start, r, c) for start in starts for r in ramps for c in loads]
    return "\n".join(lines), columns, points
