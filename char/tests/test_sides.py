"""Arcs taken in several side states"""

import os
import tempfile
import unittest
from unittest import mock

from zrs_char import config, deck, run

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SETTINGS = os.path.join(ROOT, "char", "zrs.toml")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

COLUMNS = ["A", "A_N", "Y", "Y_N", "i_A", "i_A_N", "i_vdd"]
ARC = {"from": "A", "to": "Y", "sense": "positive"}
POINT = ("0.9", "1e-11", "1e-15")


def write_run(folder, side, output_start_ns, output_end_ns):
    """A rising input edge from 0.1 to 0.2 ns and an output that ramps from 0.9 to 1.2 V between two times,
    so that its delay is the middle of its ramp less 0.15 ns and its 20 to 80 % time is 0.6 of the ramp."""
    lines = []
    for step in range(0, 601):
        time = step * 1e-11
        share_in = min(max((time - 0.1e-9) / 0.1e-9, 0.0), 1.0)
        share_out = min(max((time - output_start_ns * 1e-9) / ((output_end_ns - output_start_ns) * 1e-9), 0.0), 1.0)
        a = 0.9 + 0.3 * share_in
        y = 0.9 + 0.3 * share_out
        lines.append(f"{time:.6e} {a:.6e} {2.1 - a:.6e} {y:.6e} {2.1 - y:.6e} 0 0 2e-05")
    with open(os.path.join(folder, deck.run_name(*POINT, side)), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def scl_ao21n():
    loaded = config.load(SETTINGS, PDK_ROOT, ROOT)
    return next(cell for cell in loaded["cell"] if cell["name"] == "scl_ao21n"), loaded


class Deck(unittest.TestCase):
    def test_each_side_state_holds_the_other_pairs_and_writes_its_own_runs(self):
        cell, loaded = scl_ao21n()
        arc = next(a for a in cell["arcs"] if (a["from"], a["to"]) == ("A", "Y"))
        text, _, points = deck.arc_deck(cell, loaded["corner"][0], loaded["library"], "/models", ["cell.spice"], arc)
        for line in ("vb b 0 0.9", "vb_n b_n 0 1.2", "vc c 0 0.9", "vc_n c_n 0 1.2",
                     "alter vb dc = 1.2", "alter vb_n dc = 0.9", "alter vc dc = 1.2", "alter vc_n dc = 0.9"):
            self.assertIn(line, text.splitlines())
        for side in range(3):
            self.assertEqual(text.count(f"wrdata run_s{side}_"), 1)
        self.assertNotIn("wrdata run_{", text)
        self.assertEqual(len(points), 50)
        print(f"  A to Y: {len(points)} points in each of 3 side states, one deck")

    def test_a_single_pair_cell_keeps_its_run_names(self):
        loaded = config.load(SETTINGS, PDK_ROOT, ROOT)
        buffer = loaded["cell"][0]
        text, _, _ = deck.arc_deck(buffer, loaded["corner"][0], loaded["library"], "/models", ["cell.spice"],
                                   buffer["arcs"][0])
        self.assertIn("wrdata run_{$start}_{$ramp}_{$load}.txt", text)
        self.assertNotIn("run_s0_", text)

    def test_the_side_states_of_the_settings(self):
        cell, _ = scl_ao21n()
        arc = next(a for a in cell["arcs"] if (a["from"], a["to"]) == ("C", "Y"))
        self.assertEqual(deck.side_states(cell, arc), [{"A": 0, "A_N": 1, "B": 1, "B_N": 0}])


class Task(unittest.TestCase):
    def test_a_task_hands_its_side_state_count_to_the_measurement(self):
        cell, loaded = scl_ao21n()
        arcs = [a for a in cell["arcs"] if a["from"] == "A"]
        task = {"kind": "arc", "cell": cell, "arcs": arcs, "corner": loaded["corner"][0], "folder": "unused",
                "text": "", "columns": COLUMNS, "points": [POINT]}
        seen = []

        def measure(folder, arc, columns, points, low, high, vdd, sharers, sides):
            seen.append((arc["to"], sharers, sides))
            return {}, {}

        with mock.patch.object(run, "run_deck", return_value=1.0), mock.patch.object(run, "measure_arc", measure):
            run.run_task(task, PDK_ROOT)
        print(f"  A to Y, Y_N in one task: {seen}")
        self.assertEqual(seen, [("Y", 2, 3), ("Y_N", 2, 3)])


    def test_a_task_counts_the_transients_of_every_side_state(self):
        cell, loaded = scl_ao21n()
        for source, expected in (("A", "150 transients"), ("B", "50 transients")):
            arcs = [a for a in cell["arcs"] if a["from"] == source]
            task = {"kind": "arc", "cell": cell, "arcs": arcs, "points": [POINT] * 50}
            print(f"  {source}: {run.task_size(task)}")
            self.assertEqual(run.task_size(task), expected)


class Slowest(unittest.TestCase):
    def measure(self, ramps):
        folder = tempfile.mkdtemp()
        for side, (start, end) in enumerate(ramps):
            write_run(folder, side, start, end)
        tables, _ = run.measure_arc(folder, ARC, COLUMNS, [POINT], 0.9, 1.2, 1.2, 2, sides=len(ramps))
        key = POINT[1:]
        return tables["cell_rise"][key], tables["rise_transition"][key]

    def test_the_slower_side_gives_delay_and_transition_in_either_order(self):
        # Side ramps from 0.3 to 0.5 ns and from 0.6 to 1.0 ns: delays 0.25 and 0.65 ns, transitions 0.12
        # and 0.24 ns. The slower one must win whichever side state it is.
        for ramps in ([(0.3, 0.5), (0.6, 1.0)], [(0.6, 1.0), (0.3, 0.5)]):
            with self.subTest(ramps=ramps):
                delay, slew = self.measure(ramps)
                print(f"  sides {ramps}: delay {delay * 1e9:.4f} ns, transition {slew * 1e9:.4f} ns")
                self.assertAlmostEqual(delay, 0.65e-9, delta=0.002e-9)
                self.assertAlmostEqual(slew, 0.24e-9, delta=0.002e-9)

    def test_a_missing_side_run_fails_and_names_its_side_state(self):
        folder = tempfile.mkdtemp()
        write_run(folder, 0, 0.3, 0.5)
        with self.assertRaisesRegex(run.RunError, "side state 1, start 0.9 V.*No such file"):
            run.measure_arc(folder, ARC, COLUMNS, [POINT], 0.9, 1.2, 1.2, 2, sides=2)

    def test_a_side_state_in_which_the_output_stays_fails(self):
        folder = tempfile.mkdtemp()
        write_run(folder, 0, 0.3, 0.5)
        write_run(folder, 1, 9.0, 9.5)
        with self.assertRaisesRegex(run.RunError, "side state 1, .*does not switch"):
            run.measure_arc(folder, ARC, COLUMNS, [POINT], 0.9, 1.2, 1.2, 2, sides=2)


if __name__ == "__main__":
    unittest.main()
