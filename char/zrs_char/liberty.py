"""Liberty writer."""

import re

from .config import SCL_GROUP, level
from .deck import when


def lef_area(path):
    """Cell area in um2 from the SIZE statement of its LEF."""
    with open(path) as handle:
        match = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", handle.read())
    if not match:
        raise ValueError(f"{path}: no SIZE statement")
    return float(match.group(1)) * float(match.group(2))


def numbers(values, scale=1.0):
    return ", ".join(f"{v * scale:.6g}" for v in values)


def table(name, template, rows):
    lines = [f"        {name} ({template}) {{", "          values ( \\"]
    lines += [f'            "{numbers(row)}"{"," if k < len(rows) - 1 else ""} \\' for k, row in enumerate(rows)]
    lines += ["          );", "        }"]
    return lines


def limit_load(loads, transitions, limit):
    """The load at which a row of transitions, one at each rising load, first reaches the limit, linear between
    loads. A row that stays under the limit gives its last load: the table says nothing beyond it."""
    if len(loads) != len(transitions) or len(loads) < 2:
        raise ValueError(f"{len(loads)} loads and {len(transitions)} transitions do not make a row")
    if transitions[0] > limit:
        raise ValueError(f"the transition at the lightest load, {loads[0]:.4g}, is {transitions[0]:.4g}, "
                         f"already over the limit of {limit:.4g}")
    for k in range(1, len(loads)):
        if transitions[k] >= limit:
            share = (limit - transitions[k - 1]) / (transitions[k] - transitions[k - 1])
            return loads[k - 1] + share * (loads[k] - loads[k - 1])
    return loads[-1]


def max_capacitance(arcs, limit):
    """The least load, over every arc into a pin and every input slew of its tables, at which the larger of
    its rise and fall transitions reaches the limit."""
    found = []
    for tables in arcs:
        rise, fall = tables["rise_transition"], tables["fall_transition"]
        if set(rise) != set(fall):
            raise ValueError("the rise and fall transition tables have different points")
        for ramp in ramps_of(rise):
            keys = sorted_row(rise, ramp)
            loads = [float(load) for _, load in keys]
            found.append(limit_load(loads, [max(rise[key], fall[key]) for key in keys], limit))
    if not found:
        raise ValueError("no transition table to take max_capacitance from")
    return min(found)


def group_of(cell, pin):
    return cell.get("groups", {}).get(pin, SCL_GROUP)


def voltage_groups(cells, vdd):
    """The voltage groups other than scl, each from the levels of its pins: an input group from the levels that
    the decks drive, an output group from the highest 0 and the lowest 1. Their floor is VSS."""
    found = {}
    for cell in cells:
        for kind in ("input", "output"):
            for group, levels in cell.get("group_levels", {}).get(kind, {}).items():
                if group != SCL_GROUP:
                    found.setdefault((kind, group), levels)
    out = []
    for (kind, group), (low, high) in found.items():
        short = kind[0]
        out += [f"  {kind}_voltage ({group}) {{", f"    v{short}l : {level(low, vdd):.4g};",
                f"    v{short}h : {level(high, vdd):.4g};", f"    v{short}min : 0;", f"    v{short}max : {vdd:.4g};",
                "  }"]
    return out


def write(config, corner, results, areas, generator):
    """The whole Liberty text of one corner."""
    library = config["library"]
    vdd = corner["vdd"]
    slews = library["slews_ns"]
    loads = library["loads_pf"]
    name = corner["library"]
    template = f"delay_{len(slews)}x{len(loads)}"
    power_template = f"power_{len(slews)}x{len(loads)}"
    max_transition = 2 * slews[-1]
    out = [f"/* {generator} */", f"library ({name}) {{",
           "  delay_model : table_lookup;", '  time_unit : "1ns";', '  voltage_unit : "1V";',
           '  current_unit : "1uA";', '  pulling_resistance_unit : "1kohm";', '  leakage_power_unit : "1nW";',
           "  capacitive_load_unit (1, pf);", "  nom_process : 1;",
           f"  nom_temperature : {corner['temp']};", f"  nom_voltage : {vdd};",
           "  in_place_swap_mode : match_footprint;"]
    for edge in ("rise", "fall"):
        out += [f"  input_threshold_pct_{edge} : 50;", f"  output_threshold_pct_{edge} : 50;",
                f"  slew_lower_threshold_pct_{edge} : 20;", f"  slew_upper_threshold_pct_{edge} : 80;"]
    out += ["  slew_derate_from_library : 1;", f"  default_max_transition : {max_transition:.6g};",
            f"  operating_conditions ({corner['name']}) {{", "    process : 1;",
            f"    temperature : {corner['temp']};", f"    voltage : {vdd};", "  }",
            f"  default_operating_conditions : {corner['name']};",
            f"  voltage_map (VDD, {vdd});", "  voltage_map (VSS, 0);"]

    # SCL levels: each cell's outputs drive the next cell's inputs
    scl = [c for c in config["cell"] if "output_levels" in c]
    if scl:
        low0, high1 = scl[0]["output_levels"]
        floor = level(scl[0]["output_floor"], vdd)
        out += ["  input_voltage (scl) {", f"    vil : {level(low0, vdd):.4g};", f"    vih : {level(high1, vdd):.4g};",
                f"    vimin : {floor:.4g};", f"    vimax : {vdd:.4g};", "  }",
                "  output_voltage (scl) {", f"    vol : {level(low0, vdd):.4g};", f"    voh : {level(high1, vdd):.4g};",
                f"    vomin : {floor:.4g};", f"    vomax : {vdd:.4g};", "  }"]
    out += voltage_groups(config["cell"], vdd)
    out += [f"  lu_table_template ({template}) {{", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{numbers(slews)}");', f'    index_2 ("{numbers(loads)}");', "  }",
            f"  power_lut_template ({power_template}) {{", "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{numbers(slews)}");', f'    index_2 ("{numbers(loads)}");', "  }"]

    for cell in config["cell"]:
        result = results.get(cell["name"], {"arcs": {}, "capacitance": {}, "leakage": []})
        leakage = result.get("leakage", [])
        if not leakage:
            raise ValueError(f"{cell['name']}: no leakage measured")
        mean = sum(watts for _, watts in leakage) / len(leakage)
        out += [f"  cell ({cell['name']}) {{", f"    area : {areas[cell['name']]:.4f};",
                f"    cell_leakage_power : {mean * 1e9:.6g};",
                "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
                "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
        for state, watts in leakage:
            if state:
                out += ["    leakage_power () {", f'      when : "{when(state)}";', f"      value : {watts * 1e9:.6g};",
                        "    }"]
        for pin in cell.get("inputs", []):
            value = result["capacitance"].get(pin["pin"])
            if value is None:
                raise ValueError(f"{cell['name']}: no capacitance measured for {pin['pin']}")
            mean = sum(value) / len(value)
            out += [f"    pin ({pin['pin']}) {{", "      direction : input;",
                    f"      input_voltage : {group_of(cell, pin['pin'])};",
                    f'      complementary_pin : "{pin["complement"]}";',
                    f"      capacitance : {mean * 1e12:.6g};", "      related_power_pin : VDD;",
                    "      related_ground_pin : VSS;", "    }"]
        for pin in cell.get("bias", []):
            out += [f"    pin ({pin}) {{", "      direction : input;", "      is_analog : true;",
                    "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]
        for pin in cell.get("bias_outputs", []):
            out += [f"    pin ({pin}) {{", "      direction : output;", "      is_analog : true;",
                    "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]
        for output in cell.get("outputs", []):
            arcs = [a for a in cell.get("arcs", []) if a["to"] == output["pin"]]
            out += [f"    pin ({output['pin']}) {{", "      direction : output;",
                    f"      output_voltage : {group_of(cell, output['pin'])};",
                    f'      function : "{output["function"]}";', "      related_power_pin : VDD;",
                    "      related_ground_pin : VSS;"]
            if arcs:
                try:
                    limit = max_capacitance([result["arcs"][(a["from"], a["to"])] for a in arcs],
                                            max_transition * 1e-9)
                    out += [f"      max_capacitance : {limit * 1e12:.6g};"]
                except ValueError as error:
                    if "no_max_capacitance" not in cell or "lightest load" not in str(error):
                        raise ValueError(f"{cell['name']} pin {output['pin']}: max_capacitance (loads in F, "
                                         f"transitions in s): {error}") from None
                    out += [f"      /* no max_capacitance: {cell['no_max_capacitance']} */"]
            for arc in arcs:
                tables = result["arcs"][(arc["from"], arc["to"])]
                out += ["      timing () {", f'        related_pin : "{arc["from"]}";',
                        f"        timing_sense : {arc['sense']}_unate;"]
                for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    out += table(kind, template, rows_of(tables[kind], 1e9))
                out += ["      }"]
            for arc in arcs:
                tables = result["arcs"][(arc["from"], arc["to"])]
                out += ["      internal_power () {", f'        related_pin : "{arc["from"]}";']
                for kind in ("rise_power", "fall_power"):
                    out += table(kind, power_template, rows_of(tables[kind], 1e12))
                out += ["      }"]
            out += ["    }"]
        out += ["  }"]
    out += ["}", ""]
    return "\n".join(out)


def rows_of(grid, scale):
    """A table's values by slew, then by load, in the library's units."""
    return [[grid[key] * scale for key in sorted_row(grid, ramp)] for ramp in ramps_of(grid)]


def ramps_of(grid):
    return sorted({ramp for ramp, _ in grid}, key=float)


def sorted_row(grid, ramp):
    return sorted((key for key in grid if key[0] == ramp), key=lambda key: float(key[1]))
