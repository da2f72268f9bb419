"""Settings, kit sections and level expressions"""

import os
import tempfile
import unittest

from zrs_char import config

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SETTINGS = os.path.join(ROOT, "char", "zrs.toml")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


class Load(unittest.TestCase):
    def test_the_project_settings_load(self):
        loaded = config.load(SETTINGS, PDK_ROOT, ROOT)
        self.assertEqual([c["name"] for c in loaded["corner"]], ["tt", "ss"])

    def test_the_levels_come_from_the_signoff_settings(self):
        loaded = config.load(SETTINGS, PDK_ROOT, ROOT)
        buffer = loaded["cell"][0]
        self.assertEqual(buffer["input_levels"], ["vdd - 0.3", "vdd"])
        self.assertEqual(buffer["output_levels"], ["vdd - 0.2", "vdd - 0.05"])
        self.assertNotIn("input_levels", loaded["cell"][1])

    def test_the_comparator_takes_its_own_groups_for_the_summing_and_lower_levels(self):
        loaded = config.load(SETTINGS, PDK_ROOT, ROOT)
        comparator = next(cell for cell in loaded["cell"] if cell["name"] == "scl_cmp_msb")
        self.assertEqual(comparator["input_levels"], ["vdd - 0.21", "vdd - 0.17"])
        self.assertEqual(comparator["output_levels"], ["vdd - 0.2", "vdd - 0.05"])
        self.assertEqual(comparator["group_levels"], {
            "input": {"scl_sum": ["vdd - 0.21", "vdd - 0.17"]},
            "output": {"scl": ["vdd - 0.2", "vdd - 0.05"], "scl_lower": ["0.4 * vdd", "0.55 * vdd"]}})

    def test_the_levels_file_is_found_from_the_project_folder(self):
        with self.assertRaisesRegex(config.ConfigError, r"levels_from: signoff/zrs.toml: No such file"):
            config.load(SETTINGS, PDK_ROOT, tempfile.mkdtemp())

    def test_a_missing_file_fails(self):
        with self.assertRaisesRegex(config.ConfigError, "/no/such/zrs.toml"):
            config.load("/no/such/zrs.toml", PDK_ROOT, ROOT)

    def test_settings_without_the_kit_fail_at_the_mos_key(self):
        nokit = os.path.join(tempfile.mkdtemp(), "nokit")
        with self.assertRaisesRegex(config.ConfigError, r"\[\[corner\]\] tt: mos: .*cornerMOSlv.lib"):
            config.load(SETTINGS, nokit, ROOT)


class KitSections(unittest.TestCase):
    def test_the_kit_sections_are_read(self):
        models = config.models_folder(PDK_ROOT)
        self.assertIn("mos_ss", config.model_sections(os.path.join(models, "cornerMOSlv.lib")))
        self.assertIn("res_wcs", config.model_sections(os.path.join(models, "cornerRES.lib")))

    def test_a_file_without_sections_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".lib", delete=False) as handle:
            handle.write("* no sections\n.include other.lib mos_tt\n")
        with self.assertRaisesRegex(config.ConfigError, "no .LIB sections"):
            config.model_sections(handle.name)
        os.unlink(handle.name)


class Levels(unittest.TestCase):
    def test_levels_in_vdd(self):
        self.assertAlmostEqual(config.level("vdd - 0.3", 1.2), 0.9)
        self.assertAlmostEqual(config.level("vdd - 0.3", 1.08), 0.78)
        self.assertAlmostEqual(config.level("-0.3 + (vdd * 2) / 2", 1.2), 0.9)
        self.assertEqual(config.level(0.7, 1.2), 0.7)
        self.assertEqual(config.level(1, 1.2), 1.0)

    def test_anything_else_fails(self):
        refused = ("__import__('os')", "vd - 0.3", "vdd -", "vdd ** 2", "vdd / 0", "1e999", "", True, None, [1])
        for expression in refused:
            with self.subTest(expression=expression):
                with self.assertRaises(config.ConfigError):
                    config.level(expression, 1.2)
