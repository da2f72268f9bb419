"""Helpers of the count tests"""

import glob
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
CASES = os.path.join("tests", "cases", "count")
TRANSISTORS = os.path.join(ROOT, "benches", "count", "transistors.py")
LEVELS = os.path.join(ROOT, "benches", "count", "levels.py")
NO_BLOCK = os.path.join(CASES, "no_such_block.cdl")


def case(name):
    return os.path.join(CASES, name)


def cell_netlists():
    """The project's own cell schematics, without any block."""
    return sorted(path for path in glob.glob(os.path.join("cells", "*", "*.cdl"))
                  if not os.path.basename(path).startswith("cnt"))


def run(script, *arguments, environment=None):
    """Exit status, output and error output of one script run from the project's root."""
    settings = dict(os.environ)
    settings.pop("SIGNOFF_NETLIST", None)
    settings.update(environment or {})
    result = subprocess.run([sys.executable, script, *arguments], cwd=ROOT, env=settings,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def cell_table(output):
    """The rows of the cell table, as name: [total, pairs, loads, tails, gain, followers, other]."""
    rows = {}
    lines = output.splitlines()
    if not lines or not lines[0].startswith("cell "):
        return rows
    for line in lines[1:]:
        if not line.strip():
            break
        fields = line.split()
        rows[fields[0]] = [int(field) for field in fields[1:]]
    return rows
