"""Liberty and Verilog writers"""

import os
import tempfile
import unittest

from zrs_char import liberty, verilog

CONFIG = {
    "library": {"slews_ns": [0.01, 0.1], "loads_pf": [0.001, 0.01]},
    "cell": [{
        "name": "buf", "input_levels": ["vdd - 0.3", "vdd"], "output_levels": ["vdd - 0.2", "vdd - 0.05"], "output_floor": 0.7,
        "inputs": [{"pin": "A", "complement": "A_N"}], "bias": ["VBN"],
        "outputs": [{"pin": "Y", "function": "A"}],
        "arcs": [{"from": "A", "to": "Y", "sense": "positive"}],
    }],
}
CORNER = {"name": "tt", "library": "lib_tt", "vdd": 1.2, "temp": 25}
RAMPS = ["1e-11", "1e-10"]
LOADS = ["1e-15", "1e-14"]


def grid(order):
    """A table whose entries are inserted in the given order; value = 1 ns a slew step plus 0.1 ns a load step."""
    keys = [(r, c) for r in RAMPS for c in LOADS]
    if order == "reversed":
        keys.reverse()
    return {key: (RAMPS.index(key[0]) + 0.1 * LOADS.index(key[1])) * 1e-9 for key in keys}


def results(order):
    tables = {kind: grid(order) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    return {"buf": {"arcs": {("A", "Y"): tables}, "capacitance": {"A": [3e-15, 5e-15]}}}


class Liberty(unittest.TestCase):
    def test_tables_run_by_slew_then_load_in_either_order(self):
        forward = liberty.write(CONFIG, CORNER, results("forward"), {"buf": 1.0}, "test")
        backward = liberty.write(CONFIG, CORNER, results("reversed"), {"buf": 1.0}, "test")
        self.assertEqual(forward, backward)
        self.assertIn('"0, 0.1"', forward)
        self.assertIn('"1, 1.1"', forward)

    def test_pins_state_levels_pairs_and_bias(self):
        text = liberty.write(CONFIG, CORNER, results("forward"), {"buf": 1.0}, "test")
        self.assertIn('complementary_pin : "A_N";', text)
        self.assertIn("input_voltage : scl;", text)
        self.assertIn("vol : 1;", text)
        self.assertIn("voh : 1.15;", text)
        self.assertIn("vomin : 0.7;", text)
        self.assertIn("is_analog : true;", text)
        self.assertIn("capacitance : 0.004;", text)

    def test_a_missing_capacitance_fails(self):
        broken = results("forward")
        broken["buf"]["capacitance"] = {}
        with self.assertRaises(ValueError):
            liberty.write(CONFIG, CORNER, broken, {"buf": 1.0}, "test")

    def test_area_from_lef(self):
        with tempfile.NamedTemporaryFile("w", suffix=".lef", delete=False) as handle:
            handle.write("MACRO buf\n  SIZE 6.24 BY 7.56 ;\nEND buf\n")
        self.assertAlmostEqual(liberty.lef_area(handle.name), 47.1744)
        with open(handle.name, "w") as broken:
            broken.write("MACRO buf\nEND buf\n")
        with self.assertRaises(ValueError):
            liberty.lef_area(handle.name)
        os.unlink(handle.name)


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
