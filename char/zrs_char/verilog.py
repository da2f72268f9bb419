"""Verilog models with specify delays taken from Liberty tables."""

import re


def middle(grid):
    """The table entry at the middle slew and middle load."""
    ramps = sorted({ramp for ramp, _ in grid}, key=float)
    ramp = ramps[len(ramps) // 2]
    loads = sorted((load for r, load in grid if r == ramp), key=float)
    return grid[(ramp, loads[len(loads) // 2])]


def specify(cell, tables):
    lines = ["", "\t// Delays from the typical Liberty file, at its middle slew and load", "\tspecify"]
    for arc in cell.get("arcs", []):
        grid = tables[(arc["from"], arc["to"])]
        rise = middle(grid["cell_rise"]) * 1e9
        fall = middle(grid["cell_fall"]) * 1e9
        lines.append(f"\t\t({arc['from']} => {arc['to']}) = ({rise:.3f}, {fall:.3f});")
    lines += ["\tendspecify", ""]
    return "\n".join(lines)


def write(source_text, cell, tables, generator):
    """The model with its specify block, headed by the line that names its generator."""
    body = source_text
    if cell.get("arcs"):
        if "specify" in body:
            raise ValueError(f"{cell['name']}: the source model has a specify block already")
        match = list(re.finditer(r"^\s*endmodule\b", body, re.MULTILINE))
        if len(match) != 1:
            raise ValueError(f"{cell['name']}: the source model must hold exactly one endmodule")
        at = match[0].start()
        body = body[:at] + specify(cell, tables) + "\n" + body[at:]
    return f"// {generator}\n{body}"
