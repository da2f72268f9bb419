"""Waveform reading and measurement"""

import math
import os
import tempfile
import unittest

from zrs_char import waves


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def rc_edge(rising, rc=100e-12, start=1e-9, low=0.9, high=1.2, steps=4000, stop=3e-9):
    """An ideal step at `start` seen through one RC: the hand calculation."""
    times, source, target = [], [], []
    for k in range(steps + 1):
        t = stop * k / steps
        before, after = (low, high) if rising else (high, low)
        source.append(before if t < start else after)
        settled = 0.0 if t < start else 1.0 - math.exp(-(t - start) / rc)
        target.append(before + (after - before) * settled)
        times.append(t)
    return times, source, target


class ReadTable(unittest.TestCase):
    def test_reads_columns(self):
        path = write("0 1 2\n1e-9 3 4\n")
        data = waves.read_table(path, ["a", "b"])
        self.assertEqual(data["time"], [0.0, 1e-9])
        self.assertEqual(data["b"], [2.0, 4.0])
        os.unlink(path)

    def test_missing_file_fails(self):
        with self.assertRaises(waves.WaveError):
            waves.read_table("/no/such/run.txt", ["a"])

    def test_garbled_number_names_its_line(self):
        path = write("0 1\n1e-9 nan_x\n")
        with self.assertRaisesRegex(waves.WaveError, ":2:"):
            waves.read_table(path, ["a"])
        os.unlink(path)

    def test_wrong_column_count_fails(self):
        path = write("0 1 2\n")
        with self.assertRaisesRegex(waves.WaveError, "columns"):
            waves.read_table(path, ["a"])
        os.unlink(path)

    def test_empty_file_fails(self):
        path = write("\n")
        with self.assertRaisesRegex(waves.WaveError, "no samples"):
            waves.read_table(path, ["a"])
        os.unlink(path)

    def test_time_running_backwards_fails(self):
        path = write("1e-9 1\n0 2\n")
        with self.assertRaisesRegex(waves.WaveError, "backwards"):
            waves.read_table(path, ["a"])
        os.unlink(path)


class Measure(unittest.TestCase):
    def test_a_waveform_that_never_crosses_fails(self):
        with self.assertRaisesRegex(waves.WaveError, "never crosses"):
            waves.crossing([0, 1, 2], [0.9, 0.95, 1.0], 1.05)

    def test_a_crossing_just_inside_the_range_is_found(self):
        self.assertAlmostEqual(waves.crossing([0, 1], [0.9, 1.0], 0.999), 0.99)
        with self.assertRaises(waves.WaveError):
            waves.crossing([0, 1], [0.9, 1.0], 1.001)

    def test_an_output_that_does_not_switch_fails(self):
        with self.assertRaisesRegex(waves.WaveError, "does not switch"):
            waves.delay([0, 1, 2], [0.9, 1.2, 1.2], [1.0, 1.0, 1.0], (0.9, 1.2))
        with self.assertRaisesRegex(waves.WaveError, "does not switch"):
            waves.transition([0, 1, 2], [1.0, 1.0, 1.0])

    def test_delay_and_transition_match_one_rc_on_both_edges(self):
        rc = 100e-12
        for rising in (True, False):
            times, source, target = rc_edge(rising, rc)
            levels = (0.9, 1.2) if rising else (1.2, 0.9)
            delay = waves.delay(times, source, target, levels)
            slew = waves.transition(times, target)
            print(f"  {'rise' if rising else 'fall'}: delay {delay * 1e12:.2f} ps, "
                  f"ln 2 RC {math.log(2) * rc * 1e12:.2f} ps; transition {slew * 1e12:.2f} ps, "
                  f"ln 4 RC {math.log(4) * rc * 1e12:.2f} ps")
            self.assertAlmostEqual(delay, math.log(2) * rc, delta=0.02 * rc)
            self.assertAlmostEqual(slew, math.log(4) * rc, delta=0.02 * rc)

    def test_the_output_threshold_is_taken_from_its_own_swing(self):
        # Two outputs with the same RC and different swings give the same delay
        times, source, target = rc_edge(True, 100e-12)
        half = [0.9 + (v - 0.9) / 2 for v in target]
        self.assertAlmostEqual(waves.delay(times, source, target, (0.9, 1.2)),
                               waves.delay(times, source, half, (0.9, 1.2)), delta=1e-13)

    def test_charge_of_a_known_current(self):
        self.assertAlmostEqual(waves.charge([0, 1e-9, 2e-9], [0, 1e-6, 0]), 1e-15)
        self.assertAlmostEqual(waves.charge([0, 1e-9, 2e-9], [0, -1e-6, 0]), -1e-15)


def supply(pulse_charge, standing, start=1e-9, width=0.2e-9, stop=10e-9, steps=2000):
    """A standing current with one triangular pulse of the given charge that begins at start."""
    times, current = [], []
    peak = 2 * pulse_charge / width
    for k in range(steps + 1):
        t = stop * k / steps
        rise = (t - start) / (width / 2)
        share = rise if 0 <= rise <= 1 else 2 - rise if 1 < rise <= 2 else 0.0
        times.append(t)
        current.append(standing + peak * share)
    return times, current


class DrawnCharge(unittest.TestCase):
    def test_a_pulse_beyond_a_standing_current_both_ways(self):
        for charge in (1e-15, -1e-15):
            times, current = supply(charge, 20e-6)
            drawn = waves.drawn_charge(times, current, 0.5e-9)
            print(f"  pulse of {charge * 1e15:+.1f} fC on 20 uA: {drawn * 1e15:+.4f} fC")
            self.assertAlmostEqual(drawn, charge, delta=1e-18)

    def test_a_window_that_starts_inside_a_sample_counts_from_its_start(self):
        times, current = [0.0, 1.0, 2.0, 3.0], [1.0, 3.0, 1.0, 1.0]
        self.assertAlmostEqual(waves.drawn_charge(times, current, 0.5), 0.5 * (1 + 2) * 0.5 + 1.0)

    def test_a_last_sample_off_the_standing_current_fails(self):
        times, current = supply(0.0, 20e-6)
        current[-1] = 21e-6
        with self.assertRaisesRegex(waves.WaveError, "does not settle"):
            waves.drawn_charge(times, current, 0.5e-9)

    def test_a_current_that_still_moves_fails(self):
        times, current = supply(1e-15, 20e-6, start=8.5e-9)
        with self.assertRaisesRegex(waves.WaveError, "does not settle"):
            waves.drawn_charge(times, current, 0.5e-9)

    def test_an_edge_outside_the_run_fails(self):
        times, current = supply(1e-15, 20e-6)
        for start in (-1e-9, 10e-9, 11e-9):
            with self.assertRaisesRegex(waves.WaveError, "does not hold the edge"):
                waves.drawn_charge(times, current, start)
        with self.assertRaises(waves.WaveError):
            waves.drawn_charge([0.0], [1.0], 0.0)
