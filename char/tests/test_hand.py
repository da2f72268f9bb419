"""Measurements against hand calculations"""

import math
import os
import re
import shutil
import tempfile
import unittest

from zrs_char import deck, liberty, run, waves

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TYPICAL = os.path.join(ROOT, "lib", "zrs_typ_1p20V_25C.lib")
SLOW = os.path.join(ROOT, "lib", "zrs_slow_1p08V_125C.lib")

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
        columns = ["A", "A_N", "Y", "Y_N", "i_A", "i_A_N", "i_vdd"]
        with self.assertRaisesRegex(run.RunError, "No such file"):
            run.measure_arc(folder, arc, columns, [("0.9", "1e-11", "1e-15")], 0.9, 1.2, 1.2, 2)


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


def need_ngspice(test):
    if shutil.which("ngspice") is None:
        test.fail("ngspice is not installed, so this check cannot run")


def group(text, head):
    """The text of the first group that begins with head, up to its closing brace."""
    start = text.index(head)
    depth = 0
    for at in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0 and text[at] == "}":
            return text[start:at + 1]
    raise ValueError(f"{head} is not closed")


def cell_text(path, cell):
    with open(path) as handle:
        return group(handle.read(), f"cell ({cell})")


def attribute(text, name):
    return float(re.search(rf"\b{name} : ([-0-9.e+]+);", text).group(1))


def rows(text, kind):
    block = group(text, kind)
    return [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', block)]


# A cell of resistors and one controlled source: 100 uA from VDD, and 10 uS times V(A) more. The fixture draws
# 200 uA from VDD beside it and the input A feeds 1 kOhm, and neither may count.
DRAIN_CELL = """.subckt drain A A_N VDD VSS
r1 VDD VSS 12k
g1 VDD VSS A VSS 10u
r2 A VSS 1k
.ends
"""
DRAIN = {"name": "drain", "ports": ["A", "A_N", "VDD", "VSS"], "input_levels": ["vdd - 0.3", "vdd"],
         "fixture": ["rfix VDD VSS 6k"],
         "inputs": [{"pin": "A", "complement": "A_N"}, {"pin": "A_N", "complement": "A"}]}

# A buffer of ideal switches: VDD charges the load through 50 kOhm when A is high, and the load discharges
# to VSS when A_N is high. Nothing else stores charge. The switches close at once, and the resistance keeps
# the current step that follows short against the RC, so that the trapezoid rule stays within 1 %.
SWITCH_CELL = """.subckt switch A A_N Y VDD VSS
sup VDD Y A VSS closed
sdown Y VSS A_N VSS closed
.model closed sw vt=1.05 vh=0 ron=50k roff=1e12
.ends
"""
SWITCH = {"name": "switch", "ports": ["A", "A_N", "Y", "VDD", "VSS"], "input_levels": ["vdd - 0.3", "vdd"],
          "inputs": [{"pin": "A", "complement": "A_N"}, {"pin": "A_N", "complement": "A"}],
          "outputs": [{"pin": "Y", "function": "A"}], "arcs": [{"from": "A", "to": "Y", "sense": "positive"}]}
CORNER = {"name": "tt", "mos": "mos_tt", "res": "res_typ", "temp": 25, "vdd": 1.2}


def netlist(folder, text):
    path = os.path.join(folder, "cell.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return [path]


class LeakagePath(unittest.TestCase):
    def test_the_cell_own_current_in_each_state_by_hand(self):
        need_ngspice(self)
        folder = tempfile.mkdtemp()
        models = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
        text, states = deck.leakage_deck(DRAIN, CORNER, models, netlist(folder, DRAIN_CELL))
        run_folder = os.path.join(folder, "run")
        run.run_deck(run_folder, text, PDK_ROOT)
        found = run.measure_leakage(run_folder, states, 1.2)
        for (state, watts), volts in zip(found, (1.2, 0.9)):
            hand = 1.2 * (1.2 / 12e3 + 10e-6 * volts)
            print(f"  {deck.when(state)}: {watts * 1e6:.3f} uW, by hand {hand * 1e6:.3f} uW")
            self.assertAlmostEqual(watts, hand, delta=1e-3 * hand)


class EnergyPath(unittest.TestCase):
    def test_a_switched_load_draws_cv2_on_its_rise_and_nothing_on_its_fall(self):
        # Rising, VDD gives C VDD2, less the half that OpenSTA counts as switching: +C VDD2 / 2.
        # Falling, VDD gives nothing, less the same half: -C VDD2 / 2.
        need_ngspice(self)
        folder = tempfile.mkdtemp()
        models = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
        library = {"slews_ns": [0.01, 0.1], "loads_pf": [0.001, 0.01], "settle_ns": 5}
        arc = SWITCH["arcs"][0]
        text, columns, points = deck.arc_deck(SWITCH, CORNER, library, models, netlist(folder, SWITCH_CELL), arc)
        run_folder = os.path.join(folder, "run")
        run.run_deck(run_folder, text, PDK_ROOT)
        tables, _ = run.measure_arc(run_folder, arc, columns, points, 0.9, 1.2, 1.2, 1)
        for (ramp, load), energy in sorted(tables["rise_power"].items()):
            hand = 0.5 * float(load) * 1.2 ** 2
            print(f"  ramp {ramp} s, load {load} F: rise {energy * 1e15:+.4f} fJ, "
                  f"fall {tables['fall_power'][(ramp, load)] * 1e15:+.4f} fJ, by hand +-{hand * 1e15:.4f} fJ")
            self.assertAlmostEqual(energy, hand, delta=0.02 * hand)
            self.assertAlmostEqual(tables["fall_power"][(ramp, load)], -hand, delta=0.02 * hand)


class Leakage(unittest.TestCase):
    def test_the_buffer_leakage_is_its_tail_current_times_vdd(self):
        # The tail current of the saved scl_swing run at tt times 1.20 V. A supply of 1.08 V would be 10 % low.
        tail = bench_figures(os.path.join(ROOT, "tests", "cases", "swing", "tt.txt"))["tail_ua"] * 1e-6
        hand = tail * 1.2
        text = cell_text(TYPICAL, "scl_buf_x1")
        figures = [attribute(text, "cell_leakage_power")]
        figures += [float(value) for value in re.findall(r"leakage_power \(\) \{[^}]*value : ([-0-9.e+]+);", text)]
        self.assertEqual(len(figures), 3)
        for figure in figures:
            print(f"  {figure:.1f} nW, tail times vdd {hand * 1e9:.1f} nW")
            self.assertAlmostEqual(figure * 1e-9, hand, delta=0.03 * hand)

    def test_the_bias_leakage_matches_its_schematic_in_a_second_simulation(self):
        # The schematic's M lines become instances of the kit's MOS subcircuits
        need_ngspice(self)
        folder = tempfile.mkdtemp()
        with open(os.path.join(ROOT, "cells", "scl_bias", "scl_bias.cdl")) as handle:
            schematic = re.sub(r"^M", "XM", handle.read(), flags=re.MULTILINE)
        models = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
        for path, corner in ((TYPICAL, ("mos_tt", "res_typ", 25, 1.2)), (SLOW, ("mos_ss", "res_wcs", 125, 1.08))):
            mos, res, temp, vdd = corner
            text = "\n".join([
                "scl_bias schematic supply current", f".lib {models}/cornerMOSlv.lib {mos}",
                f".lib {models}/cornerRES.lib {res}", f".temp {temp}", schematic, "x1 vbn vdd 0 scl_bias",
                f"vvdd vdd 0 {vdd}", ".control", "set wr_singlescale", "op", "wrdata supply.txt -i(vvdd)", "quit",
                ".endc", ".end", ""])
            run_folder = os.path.join(folder, mos)
            run.run_deck(run_folder, text, PDK_ROOT)
            current = waves.read_table(os.path.join(run_folder, "supply.txt"), ["i"])["i"][0]
            stated = attribute(cell_text(path, "scl_bias"), "cell_leakage_power") * 1e-9
            print(f"  {mos}: Liberty {stated * 1e6:.2f} uW, schematic {vdd * current * 1e6:.2f} uW")
            self.assertAlmostEqual(stated, vdd * current, delta=0.05 * vdd * current)


class MaxCapacitance(unittest.TestCase):
    def test_the_buffer_limit_against_its_load_rc_and_its_table(self):
        # A transition of ln 4 R (C + C_own) reaches 0.5 ns at about 24.0 fF less the output's own 3.2 fF,
        # with R = 0.30 V / 20 uA; the bounds catch a factor of 2, not the cell's slower fall.
        hand = 0.5e-9 / (math.log(4) * 0.30 / 20e-6) - 3.2e-15
        text = cell_text(TYPICAL, "scl_buf_x1")
        pin = group(text, "pin (Y) {")
        limit = attribute(pin, "max_capacitance") * 1e-12
        print(f"  Y: {limit * 1e15:.2f} fF, load RC {hand * 1e15:.2f} fF")
        self.assertGreater(limit / hand, 0.7)
        self.assertLess(limit / hand, 1.4)

        # The fall at the fastest slew sets it, between 12 and 25 fF: read across that row by hand
        fall = rows(pin, "fall_transition")[0]
        across = 12 + 13 * (0.5 - fall[3]) / (fall[4] - fall[3])
        print(f"  Y: fall transition {fall[3]:.4f} ns at 12 fF and {fall[4]:.4f} ns at 25 fF, so 0.5 ns at "
              f"{across:.2f} fF")
        self.assertAlmostEqual(limit * 1e15, across, delta=0.01 * across)
