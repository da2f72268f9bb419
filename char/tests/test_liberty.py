"""Liberty and Verilog writers"""

import os
import re
import tempfile
import unittest

from zrs_char import liberty, verilog

CONFIG = {
    "library": {"slews_ns": [0.01, 0.1], "loads_pf": [0.001, 0.01]},
    "cell": [{
        "name": "buf", "input_levels": ["vdd - 0.3", "vdd"], "output_levels": ["vdd - 0.2", "vdd - 0.05"], "output_floor": 0.7,
        "inputs": [{"pin": "A", "complement": "A_N"}, {"pin": "A_N", "complement": "A"}], "bias": ["VBN"],
        "outputs": [{"pin": "Y", "function": "A"}],
        "arcs": [{"from": "A", "to": "Y", "sense": "positive"}],
    }],
}
CORNER = {"name": "tt", "library": "lib_tt", "vdd": 1.2, "temp": 25}
RAMPS = ["1e-11", "1e-10"]
LOADS = ["1e-15", "1e-14"]
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
STATES = [({"A": 1, "A_N": 0}, 20e-6), ({"A": 0, "A_N": 1}, 30e-6)]


def grid(order, scale=1e-9):
    """A table whose entries are inserted in the given order; value = 1 a slew step plus 0.1 a load step."""
    keys = [(r, c) for r in RAMPS for c in LOADS]
    if order == "reversed":
        keys.reverse()
    return {key: (RAMPS.index(key[0]) + 0.1 * LOADS.index(key[1])) * scale for key in keys}


def results(order, states=STATES):
    """Delays of 0 to 1.1 ns, transitions of a tenth of that, under max_transition, and energies of 0 to 1.1 pJ."""
    scales = {"power": 1e-12, "transition": 1e-10}
    tables = {kind: grid(order, next((scale for word, scale in scales.items() if word in kind), 1e-9))
              for kind in KINDS}
    return {"buf": {"arcs": {("A", "Y"): tables}, "capacitance": {"A": [3e-15, 5e-15], "A_N": [3e-15, 5e-15]},
                    "leakage": list(states)}}


def write(found):
    return liberty.write(CONFIG, CORNER, found, {"buf": 1.0}, "test")


def group(text, head):
    """The text of the first group that begins with head, up to its closing brace."""
    start = text.index(head)
    depth = 0
    for at in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0 and text[at] == "}":
            return text[start:at + 1]
    raise AssertionError(f"{head} is not closed")


class Liberty(unittest.TestCase):
    def test_tables_run_by_slew_then_load_in_either_order(self):
        forward = write(results("forward"))
        backward = write(results("reversed"))
        self.assertEqual(forward, backward)
        self.assertIn('"0, 0.1"', forward)
        self.assertIn('"1, 1.1"', forward)

    def test_pins_state_levels_pairs_and_bias(self):
        text = write(results("forward"))
        self.assertIn('complementary_pin : "A_N";', text)
        self.assertIn("input_voltage : scl;", text)
        self.assertIn("vol : 1;", text)
        self.assertIn("voh : 1.15;", text)
        self.assertIn("vomin : 0.7;", text)
        self.assertIn("is_analog : true;", text)
        self.assertIn("capacitance : 0.004;", text)

    def test_pins_outside_the_scl_group_take_their_own_groups(self):
        grouped = dict(CONFIG, cell=[dict(CONFIG["cell"][0], **{
            "groups": {"A": "sum", "A_N": "sum", "Y": "lower"},
            "group_levels": {"input": {"sum": ["vdd - 0.21", "vdd - 0.17"]}, "output": {"lower": ["0.4 * vdd", "0.55 * vdd"]}},
        })])
        text = liberty.write(grouped, CORNER, results("forward"), {"buf": 1.0}, "test")
        self.assertIn("input_voltage : sum;", group(text, "pin (A)"))
        self.assertIn("output_voltage : lower;", group(text, "pin (Y)"))
        inputs = group(text, "input_voltage (sum)")
        for line in ("vil : 0.99;", "vih : 1.03;", "vimin : 0;", "vimax : 1.2;"):
            self.assertIn(line, inputs)
        outputs = group(text, "output_voltage (lower)")
        for line in ("vol : 0.48;", "voh : 0.66;", "vomin : 0;", "vomax : 1.2;"):
            self.assertIn(line, outputs)
        self.assertNotIn("output_voltage (sum)", text)
        self.assertNotIn("input_voltage (lower)", text)
        self.assertIn("vol : 1;", group(text, "output_voltage (scl)"))

    def test_a_missing_capacitance_fails(self):
        broken = results("forward")
        broken["buf"]["capacitance"] = {}
        with self.assertRaises(ValueError):
            write(broken)

    def test_area_from_lef(self):
        with tempfile.NamedTemporaryFile("w", suffix=".lef", delete=False) as handle:
            handle.write("MACRO buf\n  SIZE 6.24 BY 7.56 ;\nEND buf\n")
        self.assertAlmostEqual(liberty.lef_area(handle.name), 47.1744)
        with open(handle.name, "w") as broken:
            broken.write("MACRO buf\nEND buf\n")
        with self.assertRaises(ValueError):
            liberty.lef_area(handle.name)
        os.unlink(handle.name)


class Leakage(unittest.TestCase):
    def test_each_state_in_nw_and_the_cell_figure_is_their_mean_in_either_order(self):
        for states in (STATES, STATES[::-1]):
            text = write(results("forward", states))
            self.assertIn("cell_leakage_power : 25000;", text)
            self.assertIn('when : "A & !A_N";\n      value : 20000;', text)
            self.assertIn('when : "!A & A_N";\n      value : 30000;', text)
        self.assertIn('leakage_power_unit : "1nW";', text)

    def test_a_cell_without_inputs_has_the_cell_figure_alone(self):
        text = write(results("forward", [({}, 87.9e-6)]))
        self.assertIn("cell_leakage_power : 87900;", text)
        self.assertNotIn("leakage_power ()", text)

    def test_a_missing_leakage_fails(self):
        with self.assertRaisesRegex(ValueError, "no leakage"):
            write(results("forward", []))


class InternalPower(unittest.TestCase):
    def test_both_edges_in_pj_on_the_output_related_to_the_input(self):
        text = write(results("forward"))
        power = group(text, "internal_power ()")
        self.assertIn('related_pin : "A";', power)
        for kind in ("rise_power", "fall_power"):
            self.assertIn(f"{kind} (power_2x2)", power)
        self.assertIn('"1, 1.1"', group(power, "fall_power"))
        template = group(text, "power_lut_template (power_2x2)")
        self.assertIn("variable_1 : input_transition_time;", template)
        self.assertIn('index_1 ("0.01, 0.1");', template)
        self.assertIn('index_2 ("0.001, 0.01");', template)
        self.assertIn('capacitive_load_unit (1, pf);', text)
        self.assertIn('voltage_unit : "1V";', text)

    def test_a_missing_energy_table_fails(self):
        broken = results("forward")
        del broken["buf"]["arcs"][("A", "Y")]["fall_power"]
        with self.assertRaises(KeyError):
            write(broken)


LOADS_PF = [1.0, 3.0, 6.0, 12.0, 25.0]


class MaxCapacitance(unittest.TestCase):
    def test_between_loads_is_linear(self):
        self.assertAlmostEqual(liberty.limit_load(LOADS_PF, [0.1, 0.2, 0.3, 0.4, 0.7], 0.5), 12 + 13 / 3)
        self.assertAlmostEqual(liberty.limit_load(LOADS_PF, [0.1, 0.2, 0.5, 0.6, 0.7], 0.5), 6.0)

    def test_a_limit_past_the_last_load_gives_the_last_load(self):
        self.assertEqual(liberty.limit_load(LOADS_PF, [0.1, 0.2, 0.3, 0.4, 0.499], 0.5), 25.0)
        self.assertAlmostEqual(liberty.limit_load(LOADS_PF, [0.1, 0.2, 0.3, 0.4, 0.501], 0.5), 25 - 13 / 101)

    def test_a_limit_under_the_first_load_fails(self):
        self.assertAlmostEqual(liberty.limit_load(LOADS_PF, [0.499, 0.501, 0.6, 0.7, 0.8], 0.5), 2.0)
        self.assertEqual(liberty.limit_load(LOADS_PF, [0.5, 0.6, 0.7, 0.8, 0.9], 0.5), 1.0)
        with self.assertRaisesRegex(ValueError, "lightest load"):
            liberty.limit_load(LOADS_PF, [0.501, 0.6, 0.7, 0.8, 0.9], 0.5)

    def test_a_row_of_the_wrong_length_fails(self):
        with self.assertRaises(ValueError):
            liberty.limit_load(LOADS_PF, [0.1, 0.2, 0.3, 0.4], 0.5)

    def arc(self, rise, fall):
        """Transition tables over two slews and two loads (1 and 11 pF); each row is given at both loads."""
        def table(rows):
            return {(ramp, load): rows[r][c] for r, ramp in enumerate(["1e-11", "1e-10"])
                    for c, load in enumerate(["1", "11"])}
        return {"rise_transition": table(rise), "fall_transition": table(fall)}

    def test_the_larger_edge_sets_it_in_either_order(self):
        slow, fast = [[0.0, 1.0], [0.0, 1.0]], [[0.0, 0.5], [0.0, 0.5]]
        self.assertAlmostEqual(liberty.max_capacitance([self.arc(slow, fast)], 0.5), 6.0)
        self.assertAlmostEqual(liberty.max_capacitance([self.arc(fast, slow)], 0.5), 6.0)

    def test_the_least_load_over_slews_and_arcs_sets_it_in_either_order(self):
        light, heavy = [[0.0, 1.0], [0.0, 0.5]], [[0.0, 0.5], [0.0, 1.0]]
        self.assertAlmostEqual(liberty.max_capacitance([self.arc(light, light)], 0.5), 6.0)
        self.assertAlmostEqual(liberty.max_capacitance([self.arc(heavy, heavy)], 0.5), 6.0)
        early, late = self.arc([[0.0, 1.0], [0.0, 1.0]], [[0.0, 1.0], [0.0, 1.0]]), self.arc(
            [[0.0, 0.25], [0.0, 0.25]], [[0.0, 0.25], [0.0, 0.25]])
        self.assertAlmostEqual(liberty.max_capacitance([early, late], 0.5), 6.0)
        self.assertAlmostEqual(liberty.max_capacitance([late, early], 0.5), 6.0)

    def test_tables_that_do_not_match_fail(self):
        broken = self.arc([[0.0, 1.0], [0.0, 1.0]], [[0.0, 1.0], [0.0, 1.0]])
        del broken["fall_transition"][("1e-10", "11")]
        with self.assertRaisesRegex(ValueError, "different points"):
            liberty.max_capacitance([broken], 0.5)
        with self.assertRaisesRegex(ValueError, "no transition table"):
            liberty.max_capacitance([], 0.5)

    def test_the_output_pin_carries_it_in_pf(self):
        found = results("forward")
        tables = found["buf"]["arcs"][("A", "Y")]
        tables["fall_transition"] = {key: value * 0.3 for key, value in tables["fall_transition"].items()}
        tables["rise_transition"] = {("1e-11", "1e-15"): 0.1e-9, ("1e-11", "1e-14"): 0.3e-9,
                                     ("1e-10", "1e-15"): 0.1e-9, ("1e-10", "1e-14"): 0.9e-9}
        text = write(found)
        # The slow row reaches max_transition, 2 x 0.1 ns, an eighth of the way from 1 to 10 fF
        self.assertRegex(group(text, "pin (Y)"), r"max_capacitance : 0\.002125;")
        self.assertIn("default_max_transition : 0.2;", text)

    def test_a_cell_over_max_transition_at_its_lightest_load_names_its_pin(self):
        found = results("forward")
        tables = found["buf"]["arcs"][("A", "Y")]
        tables["fall_transition"] = {key: 0.3e-9 for key in tables["fall_transition"]}
        with self.assertRaisesRegex(ValueError, r"buf pin Y: max_capacitance .*lightest load"):
            write(found)

    def test_a_cell_with_its_reason_goes_without_it_and_says_why(self):
        found = results("forward")
        tables = found["buf"]["arcs"][("A", "Y")]
        tables["fall_transition"] = {key: 0.3e-9 for key in tables["fall_transition"]}
        slow = dict(CONFIG, cell=[dict(CONFIG["cell"][0], no_max_capacitance="slower than every table")])
        pin = group(liberty.write(slow, CORNER, found, {"buf": 1.0}, "test"), "pin (Y)")
        self.assertNotIn("max_capacitance :", pin)
        self.assertIn("/* no max_capacitance: slower than every table */", pin)

        # Under the limit, the reason changes nothing
        pin = group(liberty.write(slow, CORNER, results("forward"), {"buf": 1.0}, "test"), "pin (Y)")
        self.assertRegex(pin, r"max_capacitance : [0-9.]+;")


SOURCE = "`timescale 1ns/10ps\nmodule buf (Y, A);\n\toutput Y;\n\tinput A;\n\tassign Y = A;\nendmodule\n"


class Verilog(unittest.TestCase):
    def test_specify_takes_the_middle_entry_of_both_edges(self):
        tables = results("forward")["buf"]["arcs"]
        tables[("A", "Y")]["cell_fall"] = {key: value * 2 for key, value in tables[("A", "Y")]["cell_fall"].items()}
        text = verilog.write(SOURCE, CONFIG["cell"][0], tables, "generated")
        self.assertTrue(text.startswith("// generated\n"))
        self.assertIn("(A => Y) = (1.100, 2.200);", text)
        self.assertLess(text.index("specify"), text.index("endmodule"))

    def test_a_model_with_two_modules_or_a_specify_fails(self):
        tables = results("forward")["buf"]["arcs"]
        with self.assertRaises(ValueError):
            verilog.write(SOURCE + SOURCE, CONFIG["cell"][0], tables, "generated")
        with self.assertRaises(ValueError):
            verilog.write(SOURCE.replace("assign", "specify endspecify\n\tassign"), CONFIG["cell"][0], tables, "g")


class Committed(unittest.TestCase):
    def test_every_liberty_file_has_power_and_load_limits_on_every_cell(self):
        for name in ("zrs_typ_1p20V_25C.lib", "zrs_slow_1p08V_125C.lib"):
            with open(os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))),
                                   "lib", name)) as handle:
                text = handle.read()
            for cell in ("scl_buf_x1", "scl_bias"):
                self.assertRegex(group(text, f"cell ({cell})"), r"cell_leakage_power : [0-9.]+;", f"{name} {cell}")
            buffer = group(text, "cell (scl_buf_x1)")
            for pin in ("Y", "Y_N"):
                self.assertRegex(group(buffer, f"pin ({pin})"), r"max_capacitance : [0-9.]+;")
                self.assertIn("internal_power ()", group(buffer, f"pin ({pin})"))
            self.assertEqual(len(re.findall(r"leakage_power \(\)", buffer)), 2)
