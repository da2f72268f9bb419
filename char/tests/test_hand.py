"""Measurements against hand calculations"""

import math
import os
import re
import shutil
import tempfile
import unittest

from zrs_char import run, waves

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

RC_DECK = """one RC driven by a fast edge
vin in 0 pwl(0 0.9 1n 0.9 1.001n 1.2 1 1.2)
r1 in out 15k
c1 out 0 10f
.control
set wr_singlescale
tran 0.5p 2n
wrdata rc.txt v(in) v(out)
quit
.endc
.end
"""


class SecondSimulation(unittest.TestCase):
    def test_an_rc_in_ngspice_gives_ln2_and_ln4_rc(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not installed, so this check cannot run")
        folder = tempfile.mkdtemp()
        run.run_deck(folder, RC_DECK, os.environ.get("PDK_ROOT", "/opt/pdk"))
        data = waves.read_table(os.path.join(folder, "rc.txt"), ["in", "out"])
        rc = 15e3 * 10e-15
        delay = waves.delay(data["time"], data["in"], data["out"], (0.9, 1.2))
        slew = waves.transition(data["time"], data["out"])
        print(f"  delay {delay * 1e12:.1f} ps against {math.log(2) * rc * 1e12:.1f}, "
              f"transition {slew * 1e12:.1f} ps against {math.log(4) * rc * 1e12:.1f}")
        self.assertAlmostEqual(delay, math.log(2) * rc, delta=0.03 * rc)
        self.assertAlmostEqual(slew, math.log(4) * rc, delta=0.03 * rc)


class Library(unittest.TestCase):
    def test_the_buffer_transition_at_full_load_is_ln4_times_its_load_rc(self):
        # The load resistance is the target swing over the target tail, 0.30 V / 20 uA.
        # The bounds catch a factor of 2 on either side, not the cell's own capacitance.
        path = os.path.join(ROOT, "lib", "zrs_typ_1p20V_25C.lib")
        with open(path) as handle:
            text = handle.read()
        cell = text[text.index("cell (scl_buf_x1)"):]
        arc = cell[cell.index('related_pin : "A"'):]
        for kind in ("rise_transition", "fall_transition"):
            block = arc[arc.index(kind):]
            rows = re.findall(r'"([^"]+)"', block[:block.index(");")])
            table = float(rows[0].split(",")[-1])
            hand = math.log(4) * (0.30 / 20e-6) * 25e-15 * 1e9
            print(f"  {kind} at 10 ps and 25 fF: {table:.3f} ns, hand {hand:.3f} ns")
            self.assertGreater(table / hand, 0.7)
            self.assertLess(table / hand, 1.4)


class FailedRun(unittest.TestCase):
    def test_a_deck_that_ngspice_refuses_fails(self):
        folder = tempfile.mkdtemp()
        with self.assertRaises(run.RunError):
            run.run_deck(folder, "broken deck\n.include /no/such/netlist.spice\n.end\n", os.environ.get("PDK_ROOT", "/opt/pdk"))

    def test_an_arc_whose_runs_wrote_nothing_fails(self):
        folder = tempfile.mkdtemp()
        arc = {"from": "A", "to": "Y", "sense": "positive"}
        columns = ["A", "A_N", "Y", "Y_N", "i_A", "i_A_N"]
        with self.assertRaisesRegex(run.RunError, "No such file"):
            run.measure_arc(folder, arc, columns, [("0.9", "1e-11", "1e-15")], 0.9, 1.2)


def bench_figures(path):
    """Figures of one `signoff sim` summary line, such as 'scl_swing tt: swing_v=0.3, tail_ua=20'."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) != 1 or ":" not in lines[0]:
        raise ValueError(f"{path}: expected one summary line")
    figures = {}
    for field in lines[0].split(":", 1)[1].split(","):
        name, _, value = field.strip().partition("=")
        figures[name] = float(value)
    return figures


class Swing(unittest.TestCase):
    def test_the_buffer_swing_is_its_tail_times_the_load_resistance(self):
        # The loads were sized for 0.30 V at 20 uA, so one load is 15 kOhm by design
        figures = bench_figures(os.path.join(ROOT, "tests", "cases", "swing", "tt.txt"))
        hand = figures["tail_ua"] * 1e-6 * (0.30 / 20e-6)
        print(f"  swing {figures['swing_v']:.4f} V, tail times load {hand:.4f} V")
        self.assertGreater(figures["swing_v"] / hand, 0.8)
        self.assertLess(figures["swing_v"] / hand, 1.25)

    def test_a_garbled_summary_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("scl_swing tt: swing_v=lots, tail_ua=20\n")
        with self.assertRaises(ValueError):
            bench_figures(handle.name)
        with self.assertRaises(OSError):
            bench_figures("/no/such/tt.txt")
