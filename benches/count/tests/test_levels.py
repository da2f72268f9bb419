"""Stacked level cases"""

import os
import re
import unittest

from common import LEVELS, case, cell_netlists, run

SCL_CELLS = ("scl_buf_x1 scl_buf_x2 scl_bias scl_ao21n mv_sum7 mv_ref3 scl_cmp_msb scl_cmp_level"
             " scl_bias_rppd mv_sum7_rppd")


def per_cell(output):
    return {found.group(1): int(found.group(2))
            for found in re.finditer(r"^levels: (\S+) has (\d+) levels? \(", output, re.MULTILINE)}


def figure(output):
    found = re.findall(r"^levels = (\d+)$", output, re.MULTILINE)
    return int(found[-1]) if len(found) == 1 else None


class Counts(unittest.TestCase):
    def counted(self, *arguments, environment=None):
        status, output, error = run(LEVELS, *arguments, environment=environment)
        self.assertEqual(status, 0, error)
        return per_cell(output), figure(output)

    def test_project_cells_by_hand(self):
        # scl_cmp_level: mux pair on TM, then the input pairs; scl_ao21n: C and P on
        # the lower levels of its two stages; followers and their tails are no level
        # scl_bias_rppd: the replica pairs on the VBR tails, and the amplifier pair on MN4
        cells, levels = self.counted(*cell_netlists())
        self.assertEqual(cells, {"scl_buf_x1": 1, "scl_buf_x2": 1, "scl_bias": 1, "scl_ao21n": 2,
                                 "mv_sum7": 1, "mv_ref3": 1, "scl_cmp_msb": 1, "scl_cmp_level": 2,
                                 "scl_bias_rppd": 1, "mv_sum7_rppd": 1})
        self.assertEqual(levels, 2)

    def test_hand_cases(self):
        cells, levels = self.counted(case("hand.cdl"))
        self.assertEqual(cells, {"pair_follow": 1, "two_stage": 1})
        self.assertEqual(levels, 1)

    def test_three_levels(self):
        cells, levels = self.counted(case("levels_three.cdl"))
        self.assertEqual(cells, {"three_level": 3})
        self.assertEqual(levels, 3)

    def test_greater_cell_first(self):
        cells, levels = self.counted(case("levels_greater_first.cdl"))
        self.assertEqual(cells, {"a_two": 2, "b_one": 1})
        self.assertEqual(levels, 2)

    def test_greater_cell_last(self):
        cells, levels = self.counted(case("levels_greater_last.cdl"))
        self.assertEqual(cells, {"a_one": 1, "b_two": 2})
        self.assertEqual(levels, 2)

    def test_greater_cell_in_either_file_order(self):
        _, first = self.counted(case("levels_three.cdl"), case("hand.cdl"))
        _, last = self.counted(case("hand.cdl"), case("levels_three.cdl"))
        self.assertEqual((first, last), (3, 3))

    def test_deeper_tail_first(self):
        cells, _ = self.counted(case("levels_tails_first.cdl"))
        self.assertEqual(cells, {"tails_first": 2})

    def test_deeper_tail_last(self):
        cells, _ = self.counted(case("levels_tails_last.cdl"))
        self.assertEqual(cells, {"tails_last": 2})

    def test_extracted_style(self):
        cells, levels = self.counted(case("levels_extracted.spice"))
        self.assertEqual(cells, {"x_mux": 2, "x_bias": 1})
        self.assertEqual(levels, 2)

    def test_hierarchy(self):
        cells, levels = self.counted(case("levels_hierarchy.cdl"))
        self.assertEqual(cells, {"hier_top": 2})
        self.assertEqual(levels, 2)

    def test_multiplier_and_continuation(self):
        cells, _ = self.counted(case("multiplier.cdl"), case("continuation.cdl"))
        self.assertEqual(cells, {"mult_top": 1, "cont_buf": 1})

    def test_netlist_from_signoff(self):
        cells, levels = self.counted(environment={"SIGNOFF_NETLIST": case("levels_greater_last.cdl")})
        self.assertEqual(cells, {"a_one": 1, "b_two": 2})
        self.assertEqual(levels, 2)

    def test_listed_cell_from_fallback(self):
        status, output, error = run(LEVELS, case("levels_three.cdl"), "--cells", "three_level fallback_buf",
                                    "--fallback", os.path.join("tests", "cases", "count", "levels_{cell}.cdl"))
        self.assertEqual(status, 0, error)
        self.assertIn("fallback_buf is not in", output)
        self.assertEqual(per_cell(output), {"three_level": 3, "fallback_buf": 1})
        self.assertEqual(figure(output), 3)

    def test_bench_command_on_schematics(self):
        status, output, error = run(LEVELS, *[f"cells/{cell}/{cell}.cdl" for cell in ("scl_buf_x1", "scl_bias")],
                                    "--cells", SCL_CELLS, "--fallback", "cells/{cell}/{cell}.cdl")
        self.assertEqual(status, 0, error)
        self.assertEqual(len(per_cell(output)), 10)
        self.assertEqual(figure(output), 2)


class BadInput(unittest.TestCase):
    def fails(self, *arguments, says, environment=None):
        status, output, error = run(LEVELS, *arguments, environment=environment)
        self.assertEqual(status, 1)
        self.assertIn(says, error)
        self.assertIsNone(figure(output))

    def test_garbled_line(self):
        self.fails(case("garbled_nets.cdl"), says="garbled_nets.cdl line 5:")

    def test_garbled_multiplier(self):
        self.fails(case("garbled_multiplier.cdl"), says="garbled_multiplier.cdl line 5:")

    def test_missing_subcircuit(self):
        self.fails(case("missing_subckt.cdl"), says="missing_subckt.cdl line 3: X0 calls no_such_cell")

    def test_missing_file(self):
        self.fails(case("no_such_netlist.cdl"), says="no_such_netlist.cdl: no such netlist")

    def test_missing_listed_cell(self):
        self.fails(case("hand.cdl"), "--cells", "pair_follow scl_nothing", says="no subcircuit scl_nothing")

    def test_missing_fallback(self):
        self.fails(case("hand.cdl"), "--cells", "scl_nothing", "--fallback", case("levels_{cell}.cdl"),
                   says="levels_scl_nothing.cdl: no such netlist")

    def test_no_netlist(self):
        self.fails(says="no netlist given and SIGNOFF_NETLIST is not set")

    def test_followers_only(self):
        self.fails(case("levels_followers_only.cdl"), says="levels_followers_only.cdl line 2: no pair tail")

    def test_no_tail(self):
        self.fails(case("levels_no_tail.cdl"), says="levels_no_tail.cdl line 2: no pair tail")

    def test_split_tail(self):
        self.fails(case("levels_split_tail.cdl"), says="the tail on net tail feeds neither")


if __name__ == "__main__":
    unittest.main()
