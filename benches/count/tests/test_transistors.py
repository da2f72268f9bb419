"""Transistor count cases"""

import os
import re
import unittest

from common import NO_BLOCK, ROOT, TRANSISTORS, case, cell_netlists, cell_table, run


class HandCounts(unittest.TestCase):
    def counted(self, name):
        status, output, error = run(TRANSISTORS, "--block", NO_BLOCK, case(name))
        self.assertEqual(status, 1, "a missing block must fail")
        self.assertIn("is missing", error)
        return cell_table(output)

    def test_hand_counted_cells(self):
        # pair_follow: 2 pairs, 2 loads, 1 tail, 2 followers with 2 tails, 1 MOS capacitor
        # two_stage: an input stage of 5 and a gain stage of 5
        rows = self.counted("hand.cdl")
        self.assertEqual(rows["pair_follow"], [10, 2, 2, 1, 0, 4, 1])
        self.assertEqual(rows["two_stage"], [10, 2, 2, 1, 5, 0, 0])

    def test_multiplier(self):
        # mult_leaf: loads 2 x 2, pairs 2 x 2, tail 3, so 11; mult_top calls it with m=2
        rows = self.counted("multiplier.cdl")
        self.assertEqual(rows["mult_leaf"], [11, 4, 4, 3, 0, 0, 0])
        self.assertEqual(rows["mult_top"], [22, 8, 8, 6, 0, 0, 0])

    def test_continuation(self):
        # MP1 takes m=2 from its continuation line, so 1 + 2 + 1 + 1 + 1
        rows = self.counted("continuation.cdl")
        self.assertEqual(rows["cont_buf"], [6, 2, 3, 1, 0, 0, 0])

    def test_hierarchy_two_deep(self):
        # deep_mid = 3 x 5, deep_top = 2 x 15 + 1
        rows = self.counted("hierarchy.cdl")
        self.assertEqual(rows["deep_leaf"], [5, 2, 2, 1, 0, 0, 0])
        self.assertEqual(rows["deep_mid"], [15, 6, 6, 3, 0, 0, 0])
        self.assertEqual(rows["deep_top"], [31, 12, 12, 6, 0, 0, 1])


class ProjectCells(unittest.TestCase):
    def test_cells_by_hand(self):
        # scl_buf_x1: MP0 MP1 loads, MN0 MN1 pair, MN2 tail
        # scl_cmp_msb: 13 NMOS and 10 PMOS; input stage MN0 MN1 MN2 MP0 to MP3,
        # gain stages on TG (5) and TY (7 with MP8 and MP9), followers MN9 to MN12
        status, output, error = run(TRANSISTORS, "--block", NO_BLOCK, *cell_netlists())
        self.assertEqual(status, 1)
        rows = cell_table(output)
        self.assertEqual(rows["scl_buf_x1"], [5, 2, 2, 1, 0, 0, 0])
        self.assertEqual(rows["scl_cmp_msb"], [23, 2, 4, 1, 12, 4, 0])

    def test_block_case(self):
        # 34 + 27 + 23 + 3 x 19 + 22 + 3 x 5 + 17 = 195
        status, output, error = run(TRANSISTORS, "--block", case(os.path.join("block", "cnt73_mv.cdl")),
                                    *cell_netlists())
        self.assertEqual(status, 0, error)
        rows = cell_table(output)
        self.assertEqual(rows["cnt73_mv"][0], 195)
        parts = {}
        for line in output.splitlines():
            found = re.match(r"(summing stage|references|first comparator|output comparators|and-or|"
                             r"output buffers|bias)\s+(?:(\d+) x )?(\S+)\s+(\d+)\s+(\d+)\s+(\S+)$", line)
            if found:
                parts[found.group(1)] = (int(found.group(2) or 1), found.group(3), int(found.group(5)),
                                         found.group(6))
        self.assertEqual(parts["summing stage"], (1, "mv_sum7", 34, "23"))
        self.assertEqual(parts["output comparators"], (3, "scl_cmp_level", 57, "27"))
        self.assertEqual(parts["output buffers"], (3, "scl_buf_x1", 15, "15"))
        self.assertEqual(parts["references"], (1, "mv_ref3", 27, "-"))
        self.assertEqual(len(parts), 7)
        self.assertRegex(output, r"total\s+195\s+79")
        self.assertIn("195 transistors, against 79", output)
        self.assertIn("112 in its binary counter", output)


class BadInput(unittest.TestCase):
    def fails(self, name, says):
        status, output, error = run(TRANSISTORS, "--block", NO_BLOCK, case(name))
        self.assertEqual(status, 1)
        self.assertIn(says, error)
        self.assertEqual(output, "")

    def test_garbled_nets(self):
        self.fails("garbled_nets.cdl", "garbled_nets.cdl line 5:")

    def test_garbled_multiplier(self):
        self.fails("garbled_multiplier.cdl", "garbled_multiplier.cdl line 5: m=two")

    def test_garbled_model(self):
        self.fails("garbled_model.cdl", "garbled_model.cdl line 5: unknown MOS model")

    def test_garbled_source(self):
        self.fails("garbled_source.cdl", "garbled_source.cdl line 5:")

    def test_garbled_continuation(self):
        self.fails("garbled_continuation.cdl", "garbled_continuation.cdl line 2:")

    def test_missing_ends(self):
        self.fails("garbled_ends.cdl", "garbled_ends.cdl line 2: garbled_ends has no .ENDS")

    def test_port_count(self):
        self.fails("garbled_ports.cdl", "garbled_ports.cdl line 3:")

    def test_recursion(self):
        self.fails("garbled_recursion.cdl", "garbled_recursion.cdl line 3:")

    def test_missing_subcircuit(self):
        self.fails("missing_subckt.cdl", "missing_subckt.cdl line 3: X0 calls no_such_cell")

    def test_missing_file(self):
        self.fails("no_such_netlist.cdl", "no_such_netlist.cdl: no such netlist")

    def test_missing_block(self):
        status, output, error = run(TRANSISTORS, "--block", NO_BLOCK, case("hand.cdl"))
        self.assertEqual(status, 1)
        self.assertIn(f"the block netlist {NO_BLOCK} is missing", error)
        self.assertNotIn("transistors, against", output)


if __name__ == "__main__":
    unittest.main()
