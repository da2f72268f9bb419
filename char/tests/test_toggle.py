"""Toggle rate against a hand estimate"""

import math
import os
import re
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SAVED = os.path.join(ROOT, "tests", "cases", "toggle", "tt.txt")
LIBRARY = os.path.join(ROOT, "lib", "zrs_typ_1p20V_25C.lib")

LOAD_RESISTANCE = 0.30 / 20e-6
LEAST_SWING = 0.25


class SavedRunError(Exception):
    """A saved bench output that is missing, garbled or holds no toggle rate."""


def read_toggle(path):
    """Toggle rate in GHz from the saved output of the toggle_rate bench."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SavedRunError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise SavedRunError(f"{path}: not text ({error.reason})") from error

    # check the line that names the run
    if not lines or not lines[0].startswith("# signoff sim "):
        raise SavedRunError(f"{path}: the first line does not name the run")

    # take exactly one figure
    figures = [line for line in lines[1:] if line.startswith("toggle_ghz")]
    if len(figures) != 1:
        raise SavedRunError(f"{path}: {len(figures)} toggle_ghz lines, expected 1")
    match = re.fullmatch(r"toggle_ghz = (\S+)", figures[0].strip())
    try:
        rate = float(match.group(1)) if match else None
    except ValueError:
        rate = None
    if rate is None or not math.isfinite(rate):
        raise SavedRunError(f"{path}: garbled figure line {figures[0]!r}")
    if rate <= 0:
        raise SavedRunError(f"{path}: the swing misses {LEAST_SWING} V at every rate")
    return rate


def buffer_text():
    with open(LIBRARY) as handle:
        text = handle.read()
    return text, text[text.index("cell (scl_buf_x1)"):text.index("cell (scl_bias)")]


def numbers(quoted):
    return [float(value) for value in quoted.split(",")]


def hand_estimate():
    """Highest rate in Hz at which an RC output still reaches 0.25 V of 0.30 V in half a period."""
    text, cell = buffer_text()

    # read the input capacitance of A
    pin = cell[cell.index("pin (A)"):]
    input_pf = float(re.search(r"capacitance : ([0-9.eE+-]+);", pin).group(1))

    # read the two lightest loads and the Y rise transitions at the fastest input
    template = text[text.index("lu_table_template (delay_5x5)"):]
    loads_pf = numbers(re.search(r'index_2 \("([^"]+)"\)', template).group(1))
    arc = cell[cell.index("pin (Y)"):]
    table = arc[arc.index("rise_transition"):]
    first_row = numbers(re.search(r'"([^"]+)"', table).group(1))

    # extrapolate the transition to zero load, where it is ln 4 R times the output's own capacitance
    slope = (first_row[1] - first_row[0]) / (loads_pf[1] - loads_pf[0])
    unloaded_ns = first_row[0] - slope * loads_pf[0]
    output_pf = unloaded_ns * 1e-9 / (math.log(4) * LOAD_RESISTANCE) * 1e12

    # solve 1 - exp(-1 / (2 f R C)) = 0.25 / 0.30 for f
    capacitance = (input_pf + output_pf) * 1e-12
    rate = 1 / (2 * math.log(0.30 / (0.30 - LEAST_SWING)) * LOAD_RESISTANCE * capacitance)
    return rate, input_pf, output_pf


def write(text):
    handle = tempfile.NamedTemporaryFile("wb", suffix=".txt", delete=False)
    handle.write(text if isinstance(text, bytes) else text.encode())
    handle.close()
    return handle.name


class ToggleRate(unittest.TestCase):
    def test_the_saved_toggle_rate_is_near_the_rc_estimate(self):
        # The list steps by 1.5 near the estimate and floors the rate, and the settled swing
        # (0.30 V tanh(1 / 4 f R C)) falls to 0.25 V at 0.75 of this estimate, so the ratio is
        # expected between 0.5 and 0.75. A factor of 2 either way lands under 0.45 or over 1.2.
        measured = read_toggle(SAVED) * 1e9
        hand, input_pf, output_pf = hand_estimate()
        print(f"  load {input_pf * 1e3:.2f} fF, own output {output_pf * 1e3:.2f} fF, "
              f"toggle rate {measured / 1e9:.2f} GHz against {hand / 1e9:.2f} GHz by hand")
        self.assertGreater(measured / hand, 0.45)
        self.assertLess(measured / hand, 1.2)


class SavedRun(unittest.TestCase):
    def test_a_missing_file_fails(self):
        with self.assertRaises(SavedRunError):
            read_toggle(os.path.join(tempfile.mkdtemp(), "tt.txt"))

    def test_a_garbled_file_fails(self):
        run = "# signoff sim signoff/zrs.toml toggle_rate --corner tt\n"
        cases = {
            "no run line": "toggle_ghz = 2\n",
            "no figure": run + "at 0.5 GHz the swing is 0.325 V\n",
            "word for a number": run + "toggle_ghz = two\n",
            "cut off": run + "toggle_ghz =\n",
            "two figures": run + "toggle_ghz = 2\ntoggle_ghz = 3\n",
            "no rate holds": run + "toggle_ghz = -1\n",
            "not text": b"# signoff sim \xff\xfe\n",
        }
        for name, text in cases.items():
            with self.subTest(name):
                path = write(text)
                with self.assertRaises(SavedRunError):
                    read_toggle(path)
                os.unlink(path)
                print(f"  {name}: refused")

    def test_a_clean_file_is_read(self):
        path = write("# signoff sim signoff/zrs.toml toggle_rate --corner tt\n"
                     "at 2 GHz the swing is 0.257 V\ntoggle_ghz = 2\n")
        self.assertEqual(read_toggle(path), 2.0)
        os.unlink(path)
