"""Settings and level expressions"""

import os
import tempfile
import unittest

from zrs_char import config

GOOD = """
[library]
name = "zrs"
netlist = "build/extracted/{cell}.spice"
lef = "build/lef/{cell}.lef"
slews_ns = [0.01, 0.03]
loads_pf = [0.001, 0.003]
settle_ns = 8
[[corner]]
name = "tt"
[[cell]]
name = "x"
"""


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class Load(unittest.TestCase):
    def test_the_project_settings_load(self):
        here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        loaded = config.load(os.path.join(here, "zrs.toml"))
        self.assertEqual([c["name"] for c in loaded["corner"]], ["tt", "ss"])

    def test_a_good_file_loads(self):
        self.assertEqual(config.load(write(GOOD))["library"]["name"], "zrs")

    def test_a_missing_file_fails(self):
        with self.assertRaises(config.ConfigError):
            config.load("/no/such/zrs.toml")

    def test_garbled_toml_fails(self):
        with self.assertRaises(config.ConfigError):
            config.load(write("[library\n"))

    def test_a_missing_table_or_key_fails(self):
        with self.assertRaisesRegex(config.ConfigError, "cell"):
            config.load(write(GOOD.replace('[[cell]]\nname = "x"\n', "")))
        with self.assertRaisesRegex(config.ConfigError, "settle_ns"):
            config.load(write(GOOD.replace("settle_ns = 8\n", "")))

    def test_index_values_must_rise(self):
        with self.assertRaisesRegex(config.ConfigError, "slews_ns"):
            config.load(write(GOOD.replace("[0.01, 0.03]", "[0.03, 0.01]")))
        with self.assertRaisesRegex(config.ConfigError, "loads_pf"):
            config.load(write(GOOD.replace("[0.001, 0.003]", "[0.003, 0.003]")))
        with self.assertRaisesRegex(config.ConfigError, "slews_ns"):
            config.load(write(GOOD.replace("[0.01, 0.03]", "[0, 0.03]")))


class Levels(unittest.TestCase):
    def test_levels_in_vdd(self):
        self.assertAlmostEqual(config.level("vdd - 0.3", 1.2), 0.9)
        self.assertAlmostEqual(config.level("vdd - 0.3", 1.08), 0.78)
        self.assertEqual(config.level(0.7, 1.2), 0.7)

    def test_anything_else_fails(self):
        with self.assertRaises(config.ConfigError):
            config.level("__import__('os')", 1.2)
