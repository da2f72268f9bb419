"""Characterisation settings."""

import ast
import json
import math
import os
import re
import tomllib


class ConfigError(Exception):
    """A settings file that cannot be used."""


# Corner and cell names become run folder names, and those folders are emptied before each run,
# so a name may hold no path separator.
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")

# Settling time after the input edge. The upper limit catches a time given in ps.
SETTLE_NS = (0.0, 500.0)

LEAST_INDEX_ENTRIES = 2
SUPPLY_PINS = ("VDD", "VSS")
SENSES = ("positive", "negative")
FUNCTION = re.compile(r"[A-Za-z0-9_!'&|^*+() ]+\Z")

# The span of the kit's own standard-cell Liberty corners
VDD_V = (1.08, 1.65)
TEMP_C = (-40.0, 125.0)

MODEL_FILES = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib"}

LIBRARY_KEYS = {"name", "netlist", "lef", "slews_ns", "loads_pf", "settle_ns"}
LIBRARY_OPTIONAL = {"levels_from"}
CORNER_KEYS = {"name", "library", "mos", "res", "vdd", "temp"}
CELL_KEYS = {"name", "ports"}
CELL_OPTIONAL = {"fixture", "netlists", "output_floor", "bias", "bias_outputs", "inputs", "outputs", "arcs", "groups",
                 "settle_ns", "no_max_capacitance"}
LOGIC_KEYS = ("output_floor",)

# Keys that load() adds to each logic cell from the levels file
LEVEL_KEYS = ("input_levels", "output_levels")

# The voltage group of every pin that the settings' groups do not name
SCL_GROUP = "scl"


def literal(value):
    """A value as it would be written in the settings file."""
    try:
        return json.dumps(value)
    except (TypeError, ValueError):
        return repr(value)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


class Table:
    """One table of the settings, which names the file and itself in every message."""

    def __init__(self, path, where, values, prefix=""):
        self.path = path
        self.where = where
        self.values = values
        self.prefix = prefix

    def fail(self, key, message):
        raise ConfigError(f"{self.path}: {self.where}: {self.prefix}{key}: {message}")

    def keys(self, required, optional=frozenset()):
        known = required | optional
        for key in self.values:
            if key not in known:
                self.fail(key, f"unknown key (known keys: {', '.join(sorted(known))})")
        for key in sorted(required):
            if key not in self.values:
                self.fail(key, "missing")

    def string(self, key, pattern=None, what="a string"):
        value = self.values[key]
        if not isinstance(value, str) or (pattern and not pattern.match(value)):
            self.fail(key, f"must be {what}, not {literal(value)}")
        return value

    def name(self, key):
        return self.string(key, NAME, "a name of letters, digits and _ that begins with a letter")

    def number(self, key, low, high, unit, above_low=False):
        value = self.values[key]
        span = f"above {low:g} and at most {high:g}" if above_low else f"from {low:g} to {high:g}"
        if not is_number(value) or value < low or value > high or (above_low and value == low):
            self.fail(key, f"must be a number of {unit} {span}, not {literal(value)}")
        return value

    def path_template(self, key):
        value = self.string(key)
        try:
            value.format(cell="x")
        except (KeyError, IndexError, ValueError):
            self.fail(key, f"may hold only {{cell}} in braces, not {literal(value)}")
        if "{cell}" not in value:
            self.fail(key, f"must hold {{cell}}, not {literal(value)}")
        return value

    def index(self, key, unit):
        value = self.values[key]
        if (not isinstance(value, list) or len(value) < LEAST_INDEX_ENTRIES
                or not all(is_number(entry) for entry in value)):
            self.fail(key, f"must be a list of at least {LEAST_INDEX_ENTRIES} numbers in {unit}, "
                      f"not {literal(value)}")
        if value[0] <= 0 or any(b <= a for a, b in zip(value, value[1:])):
            self.fail(key, f"must rise from a positive first value, not {literal(value)}")
        return value

    def list_of(self, key, kind, what):
        value = self.values.get(key, [])
        if not isinstance(value, list) or not all(isinstance(entry, kind) for entry in value):
            self.fail(key, f"must be a list of {what}, not {literal(value)}")
        return value

    def names(self, key, unique=True):
        value = self.list_of(key, str, "names")
        for entry in value:
            if not NAME.match(entry):
                self.fail(key, f"{literal(entry)} is not a name of letters, digits and _ that begins with a letter")
        if unique:
            seen = set()
            for entry in value:
                if entry.lower() in seen:
                    self.fail(key, f"{literal(entry)} is named twice")
                seen.add(entry.lower())
        return value

    def pins(self, key, ports):
        value = self.names(key)
        for pin in value:
            if pin not in ports:
                self.fail(key, f"{literal(pin)} is not one of the cell's ports {literal(ports)}")
        return value

    def level(self, key):
        value = self.values[key]
        try:
            parse_level(value)
        except ConfigError as error:
            self.fail(key, str(error))
        return value

    def levels(self, key):
        value = self.values[key]
        if not isinstance(value, list) or len(value) != 2:
            self.fail(key, f"must be a list of a low and a high level, not {literal(value)}")
        for entry in value:
            try:
                parse_level(entry)
            except ConfigError as error:
                self.fail(key, str(error))
        return value

    def level_at(self, key, expression, vdd):
        try:
            return level(expression, vdd)
        except ConfigError as error:
            self.fail(key, f"at vdd {vdd:g} V, {error}")

    def tables(self, key, required, optional=frozenset()):
        """Inline tables of a list, each checked for its keys, with their own labels."""
        value = self.values.get(key, [])
        if not isinstance(value, list) or not all(isinstance(entry, dict) for entry in value):
            self.fail(key, f"must be a list of inline tables, not {literal(value)}")
        entries = [Table(self.path, self.where, entry, f"{self.prefix}{key}[{number}].")
                   for number, entry in enumerate(value)]
        for entry in entries:
            entry.keys(required, optional)
        return entries


def model_sections(path):
    """Section names of an ngspice library file, from its .LIB NAME lines."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from error
    sections = set()
    for line in lines:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".lib":
            sections.add(fields[1])
    if not sections:
        raise ConfigError(f"{path}: no .LIB sections")
    return sections


def quoted_line(path, message):
    """The text of the line that a TOML error names, to show beside it."""
    match = re.search(r"\(at line (\d+),", message)
    if not match:
        return ""
    with open(path, errors="replace") as handle:
        lines = handle.read().splitlines()
    number = int(match.group(1))
    return f": {lines[number - 1].strip()}" if 0 < number <= len(lines) else ""


def models_folder(pdk_root):
    return os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")


def load(path, pdk_root, root=None):
    """Read the settings and check every key, so that a bad one stops the run before ngspice starts.
    Paths in the settings are relative to root, the project folder (default: the working folder)."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}{quoted_line(path, str(error))}") from error

    # Check the tables, then the keys of each
    top = Table(path, "top level", config)
    top.keys({"library", "corner", "cell"})
    if not isinstance(config["library"], dict):
        top.fail("library", "must be one [library] table")
    for key in ("corner", "cell"):
        if not isinstance(config[key], list) or not config[key] or not all(isinstance(c, dict) for c in config[key]):
            top.fail(key, f"must be one or more [[{key}]] tables")

    library = Table(path, "[library]", config["library"])
    check_library(library)
    corners = [Table(path, label("corner", number, values), values) for number, values in enumerate(config["corner"])]
    for corner in corners:
        check_corner(corner, pdk_root)
    unique(corners, ("name", "library"))
    cells = [Table(path, label("cell", number, values), values) for number, values in enumerate(config["cell"])]
    names = [check_cell_name(cell) for cell in cells]
    unique(cells, ("name",))
    for cell in cells:
        check_cell(cell, names)

    # Take the SCL levels of the logic cells from the levels file
    logic = [cell for cell in cells if is_logic(cell.values)]
    if logic and "levels_from" not in library.values:
        library.fail("levels_from", f"missing, and {logic[0].values['name']} has inputs, outputs or arcs, "
                     f"whose levels it names")
    if "levels_from" in library.values:
        found = levels_file(library, os.getcwd() if root is None else root)
        for cell in logic:
            cell_levels(cell, found, config["corner"])
    for cell in cells:
        check_cell_levels(cell, config["corner"])
    check_one_level_group(cells)
    return config


def is_logic(values):
    return any(values.get(key) for key in ("inputs", "outputs", "arcs"))


def levels_file(library, root):
    """The levels file's name as written and its [[cell]] tables by name."""
    written = library.string("levels_from")
    path = os.path.join(root, written)
    try:
        with open(path, "rb") as handle:
            values = tomllib.load(handle)
    except OSError as error:
        library.fail("levels_from", f"{written}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        library.fail("levels_from", f"{written}: {error}{quoted_line(path, str(error))}")
    cells = values.get("cell")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, dict) for cell in cells):
        library.fail("levels_from", f"{written} holds no [[cell]] tables")
    return written, {cell["name"]: cell for cell in cells if isinstance(cell.get("name"), str)}


def cell_levels(table, found, corners):
    """Each input and output pin's levels from the levels file. Every input must take the same levels, since a
    deck drives all of them between one low and one high level. Outputs must agree within their voltage group.
    Adds input_levels, output_levels (those of the outputs in the library's scl group) and group_levels."""
    written, tables = found
    name = table.values["name"]
    if name not in tables:
        table.fail("levels", f"{written} has no [[cell]] named {name}")
    source = Table(written, f"[[cell]] {name}", tables[name])
    try:
        levels = source.values.get("levels")
        if levels is None:
            source.fail("levels", "missing, and the characteriser takes the cell's SCL levels from it")
        if not isinstance(levels, dict):
            source.fail("levels", f"must be a table of pins and their levels, not {literal(levels)}")
        pins = Table(written, f"[[cell]] {name}", levels, "levels.")
        inputs = [entry["pin"] for entry in table.values.get("inputs", [])]
        outputs = [entry["pin"] for entry in table.values.get("outputs", [])]
        groups = table.values.get("groups", {})
        for pin in levels:
            if pin not in inputs + outputs:
                pins.fail(pin, f"{literal(pin)} is neither an input nor an output of {name} in the characteriser's "
                          f"settings {literal(inputs + outputs)}")

        # Inputs as one set, outputs by their voltage group
        sets = [("input", inputs)]
        for group in dict.fromkeys(groups.get(pin, SCL_GROUP) for pin in outputs):
            sets.append(("output", [pin for pin in outputs if groups.get(pin, SCL_GROUP) == group]))
        for kind, group in sets:
            for pin in group:
                if pin not in levels:
                    pins.fail(pin, f"missing, and {pin} is an {kind} of {name}")
                pins.levels(pin)
            for corner in corners:
                vdd = corner["vdd"]
                at = f"at corner {corner['name']} (vdd {vdd:g} V)"
                values = {pin: [pins.level_at(pin, entry, vdd) for entry in levels[pin]] for pin in group}
                for pin, (low, high) in values.items():
                    if not 0 <= low < high <= vdd:
                        pins.fail(pin, f"{at} the levels are {low:.4g} V and {high:.4g} V, "
                                  f"and they must rise within 0 V to vdd")
                for pin, (low, high) in values.items():
                    first_low, first_high = values[group[0]]
                    if max(abs(low - first_low), abs(high - first_high)) > 1e-9:
                        pins.fail(pin, f"{at} the levels are {low:.4g} V and {high:.4g} V, and they differ from "
                                  f"those of {group[0]}, {first_low:.4g} V and {first_high:.4g} V")
    except ConfigError as error:
        table.fail("levels", str(error))

    if inputs:
        table.values["input_levels"] = list(levels[inputs[0]])
    scl_outputs = [pin for pin in outputs if groups.get(pin, SCL_GROUP) == SCL_GROUP]
    if scl_outputs:
        table.values["output_levels"] = list(levels[scl_outputs[0]])
    table.values["group_levels"] = {
        "input": {groups.get(pin, SCL_GROUP): list(levels[pin]) for pin in inputs},
        "output": {groups.get(pin, SCL_GROUP): list(levels[pin]) for pin in outputs},
    }


def label(kind, number, values):
    name = values.get("name")
    if isinstance(name, str) and NAME.match(name):
        return f"[[{kind}]] {name}"
    return f"[[{kind}]] {number + 1}"


def unique(tables, keys):
    for key in keys:
        seen = set()
        for table in tables:
            value = table.values[key]
            if value in seen:
                table.fail(key, f"{literal(value)} is used by an earlier table as well")
            seen.add(value)


def check_library(table):
    table.keys(LIBRARY_KEYS, LIBRARY_OPTIONAL)
    table.name("name")
    table.path_template("netlist")
    table.path_template("lef")
    table.index("slews_ns", "ns")
    table.index("loads_pf", "pF")
    table.number("settle_ns", *SETTLE_NS, "ns", above_low=True)


def check_corner(table, pdk_root):
    table.keys(CORNER_KEYS)
    table.name("name")
    table.name("library")
    for key, file in MODEL_FILES.items():
        section = table.string(key)
        model_path = os.path.join(models_folder(pdk_root), file)
        try:
            sections = model_sections(model_path)
        except ConfigError as error:
            table.fail(key, f"the kit's sections cannot be read: {error}")
        if section not in sections:
            known = ", ".join(sorted(sections))
            table.fail(key, f"{literal(section)} is not a section of {model_path} (its sections: {known})")
    table.number("vdd", *VDD_V, "V")
    table.number("temp", *TEMP_C, "degrees C")


def check_cell_name(table):
    table.keys(CELL_KEYS, CELL_OPTIONAL)
    return table.name("name")


def check_cell(table, cells):
    values = table.values

    # Check ports, fixture and netlists
    ports = table.names("ports")
    for pin in SUPPLY_PINS:
        if pin not in ports:
            table.fail("ports", f"must hold {pin}, not only {literal(ports)}")
    for line in table.list_of("fixture", str, "SPICE lines"):
        if "\n" in line or not line.strip():
            table.fail("fixture", f"{literal(line)} is not one SPICE line")
    for name in table.names("netlists"):
        if name not in cells or name == values["name"]:
            table.fail("netlists", f"{literal(name)} is not another [[cell]] of the settings")

    # A slow cell's own settling time, and its reason to go without max_capacitance
    if "settle_ns" in values:
        table.number("settle_ns", *SETTLE_NS, "ns", above_low=True)
    if "no_max_capacitance" in values and not table.string("no_max_capacitance").strip():
        table.fail("no_max_capacitance", "must give its reason")

    # Give every pin exactly one role
    bias = table.pins("bias", ports)
    bias_outputs = table.pins("bias_outputs", ports)
    inputs = table.tables("inputs", {"pin", "complement"})
    outputs = table.tables("outputs", {"pin", "function"}, {"complement"})
    arcs = table.tables("arcs", {"from", "to", "sense"}, {"sides"})
    input_pins = [entry.values["pin"] for entry in inputs]
    output_pins = [entry.values["pin"] for entry in outputs]
    check_pins(inputs, ports, "pin", "complement")
    check_pins(outputs, ports, "pin")
    roles = {"inputs": input_pins, "outputs": output_pins, "bias": bias, "bias_outputs": bias_outputs}
    owner = {}
    for role, pins in roles.items():
        for pin in pins:
            if pin in owner:
                where = "twice" if owner[pin] == role else f"in {owner[pin]} as well"
                table.fail(role, f"{literal(pin)} is listed {where}")
            owner[pin] = role
    for pin in ports:
        if pin not in owner and pin not in SUPPLY_PINS:
            table.fail("ports", f"{literal(pin)} is in none of inputs, outputs, bias and bias_outputs")

    # Pair the complementary inputs
    for entry in inputs:
        if entry.values["complement"] == entry.values["pin"]:
            entry.fail("complement", f"{literal(entry.values['pin'])} cannot be its own complement")
    for entry in inputs:
        pin, complement = entry.values["pin"], entry.values["complement"]
        partner = next((other for other in inputs if other.values["pin"] == complement), None)
        if partner is None or partner.values["complement"] != pin:
            entry.fail("complement", f"{literal(complement)} must be an input whose complement is {literal(pin)}")
    for entry in outputs:
        complement = entry.values.get("complement")
        if complement is not None and (complement not in output_pins or complement == entry.values["pin"]):
            entry.fail("complement", f"{literal(complement)} is not another of the cell's outputs")
        function = entry.string("function", FUNCTION, "a Liberty function of the cell's inputs")
        for word in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function):
            if word not in input_pins:
                entry.fail("function", f"{literal(word)} is not one of the cell's inputs {literal(input_pins)}")

    # Name each pair's voltage group, where it is not the library's scl group
    groups = values.get("groups", {})
    if not isinstance(groups, dict):
        table.fail("groups", f"must be a table of pins and their voltage groups, not {literal(groups)}")
    named = Table(table.path, table.where, groups, "groups.")
    for pin in groups:
        if pin not in input_pins + output_pins:
            named.fail(pin, f"{literal(pin)} is neither an input nor an output {literal(input_pins + output_pins)}")
        group = named.name(pin)
        if group == SCL_GROUP:
            named.fail(pin, f"{SCL_GROUP} is the library's group, which every pin outside groups takes")
    pairs = [(e.values["pin"], e.values["complement"]) for e in inputs]
    pairs += [(e.values["pin"], e.values["complement"]) for e in outputs if "complement" in e.values]
    for pin, complement in pairs:
        if groups.get(pin, SCL_GROUP) != groups.get(complement, SCL_GROUP):
            named.fail(pin, f"{pin} is in group {groups.get(pin, SCL_GROUP)} and its complement {complement} in "
                       f"{groups.get(complement, SCL_GROUP)}, and a pair shares one group")

    # Check arcs against the pins
    seen = set()
    for entry in arcs:
        source = entry.string("from")
        target = entry.string("to")
        if source not in input_pins:
            entry.fail("from", f"{literal(source)} is not one of the cell's inputs {literal(input_pins)}")
        if target not in output_pins:
            entry.fail("to", f"{literal(target)} is not one of the cell's outputs {literal(output_pins)}")
        if entry.values["sense"] not in SENSES:
            entry.fail("sense", f"must be one of {literal(list(SENSES))}, not {literal(entry.values['sense'])}")
        if (source, target) in seen:
            entry.fail("to", f"the arc from {source} to {target} is listed twice")
        seen.add((source, target))
        check_sides(entry, inputs)

    # Give every arc from one input the same side states, since one deck runs them all
    first = {}
    for entry in arcs:
        source = entry.values["from"]
        states = sorted(sorted(side_state(side, inputs).items()) for side in entry.values.get("sides", []))
        other, expected = first.setdefault(source, (entry.values["to"], states))
        if states != expected:
            entry.fail("sides", f"differ from those of the arc from {source} to {other}, and one deck runs every "
                       f"arc from {source}")

    # Require the output floor on logic cells alone
    if inputs or outputs or arcs:
        for key in LOGIC_KEYS:
            if key not in values:
                table.fail(key, "missing, and a cell with inputs, outputs or arcs needs it")
    else:
        for key in LOGIC_KEYS:
            if key in values:
                table.fail(key, "set on a cell without inputs, outputs or arcs")
    if "output_floor" in values:
        table.level("output_floor")


def check_sides(entry, inputs):
    """Side states of an arc: each sets one pin of every input pair but the arc's own to 0 or 1, and a cell
    with more than one pair gives at least one, since its other pairs must sit still for the arc to switch."""
    source = entry.values["from"]
    own = next(i.values["complement"] for i in inputs if i.values["pin"] == source)
    pairs = []
    for item in inputs:
        pair = {item.values["pin"], item.values["complement"]}
        if source not in pair and pair not in pairs:
            pairs.append(pair)
    sides = entry.values.get("sides")
    if sides is None:
        if pairs:
            entry.fail("sides", f"missing, and the arc from {source} needs a state of every other input pair")
        return
    if not isinstance(sides, list) or not sides or not all(isinstance(side, dict) for side in sides):
        entry.fail("sides", f"must be a list of one or more inline tables of pins and 0 or 1, not {literal(sides)}")
    seen = []
    for number, side in enumerate(sides):
        where = f"sides[{number}]"
        for pin, value in side.items():
            if pin in (source, own):
                entry.fail(where, f"{literal(pin)} belongs to the arc's own pair")
            if not any(pin in pair for pair in pairs):
                entry.fail(where, f"{literal(pin)} is not an input of the cell")
            if isinstance(value, bool) or value not in (0, 1):
                entry.fail(where, f"{pin} must be 0 or 1, not {literal(value)}")
        for pair in pairs:
            named = sorted(pin for pin in side if pin in pair)
            if len(named) != 1:
                entry.fail(where, f"must set exactly one of {' and '.join(sorted(pair))}, not {literal(named)}")
        state = side_state(side, inputs)
        if state in seen:
            entry.fail(where, f"repeats an earlier side state {literal(side)}")
        seen.append(state)


def side_state(side, inputs):
    """A side state as {pin: 0 or 1} over both pins of each pair it sets."""
    complements = {i.values["pin"]: i.values["complement"] for i in inputs}
    state = {}
    for pin, value in side.items():
        state[pin], state[complements[pin]] = value, 1 - value
    return state


def check_pins(entries, ports, *keys):
    for entry in entries:
        for key in keys:
            pin = entry.string(key)
            if pin not in ports:
                entry.fail(key, f"{literal(pin)} is not one of the cell's ports {literal(ports)}")


def check_cell_levels(table, corners):
    """The output floor lies from 0 V to under the output's low level at every corner."""
    values = table.values
    if "output_floor" not in values or "output_levels" not in values:
        return
    for corner in corners:
        vdd = corner["vdd"]
        at = f"at corner {corner['name']} (vdd {vdd:g} V)"
        floor = table.level_at("output_floor", values["output_floor"], vdd)
        low = level(values["output_levels"][0], vdd)
        if not 0 <= floor < low:
            table.fail("output_floor", f"{at} the floor is {floor:.4g} V, and it must lie from 0 V to under "
                       f"the output low level of {low:.4g} V")


def check_one_level_group(cells):
    """Every logic cell shares the one scl voltage group, and every other group has one set of levels in the
    library, since the Liberty file writes each group once."""
    logic = [cell for cell in cells if "group_levels" in cell.values]
    shared = [(cell, key) for cell in logic for key in LEVEL_KEYS + LOGIC_KEYS
              if key in cell.values and (key != "input_levels" or SCL_GROUP in cell.values["group_levels"]["input"])]
    for key in LEVEL_KEYS + LOGIC_KEYS:
        holders = [cell for cell, held in shared if held == key]
        for cell in holders[1:]:
            first = holders[0].values
            if cell.values[key] != first[key]:
                where = "levels" if key in LEVEL_KEYS else key
                cell.fail(where, f"{key} {literal(cell.values[key])} differs from {literal(first[key])} of "
                          f"{first['name']}, and the library has one scl level group")
    seen = {}
    for cell in logic:
        for kind in ("input", "output"):
            for group, levels in cell.values["group_levels"][kind].items():
                if group == SCL_GROUP:
                    continue
                first = seen.setdefault((kind, group), (cell.values["name"], levels))
                if levels != first[1]:
                    cell.fail("groups", f"the {kind} levels {literal(levels)} of group {group} differ from "
                              f"{literal(first[1])} of {first[0]}, and the library writes each group once")


OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


def parse_level(expression):
    """The syntax tree of a level, a number or an expression in vdd such as 'vdd - 0.3'."""
    if is_number(expression):
        return ast.Constant(float(expression))
    if not isinstance(expression, str):
        raise ConfigError(f"a level must be a number or an expression in vdd, not {literal(expression)}")
    try:
        tree = ast.parse(expression.strip(), mode="eval").body
        check_level(tree)
    except (SyntaxError, ValueError):
        raise ConfigError(f"level {literal(expression)} may hold only vdd, numbers, + - * / and parentheses") from None
    return tree


def check_level(node):
    if isinstance(node, ast.Constant) and is_number(node.value):
        return
    if isinstance(node, ast.Name) and node.id == "vdd":
        return
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        return check_level(node.operand)
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        check_level(node.left)
        return check_level(node.right)
    raise ValueError("not a level")


def level(expression, vdd):
    """The value of a level at one supply."""
    try:
        value = evaluate(parse_level(expression), float(vdd))
    except ZeroDivisionError:
        raise ConfigError(f"level {literal(expression)} divides by zero") from None
    if not math.isfinite(value):
        raise ConfigError(f"level {literal(expression)} is not a finite number")
    return value


def evaluate(node, vdd):
    if isinstance(node, ast.Constant):
        return float(node.value)
    if isinstance(node, ast.Name):
        return vdd
    if isinstance(node, ast.UnaryOp):
        value = evaluate(node.operand, vdd)
        return -value if isinstance(node.op, ast.USub) else value
    return OPERATORS[type(node.op)](evaluate(node.left, vdd), evaluate(node.right, vdd))
