"""Toggle rate against a hand estimate"""

import math
import os
import re
import tempfile
import tomllib
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "toggle")
LIBRARIES = {
    "tt": os.path.join(ROOT, "lib", "zrs_typ_1p20V_25C.lib"),
    "ss": os.path.join(ROOT, "lib", "zrs_slow_1p08V_125C.lib"),
}
LIMITS = os.path.join(ROOT, "signoff", "zrs.limits.toml")

LEAST_SWING = 0.25
LOWEST_RATIO = 0.7
HIGHEST_RATIO = 1.1

SWING_LINE = re.compile(r"at (\S+) GHz the settled swing is (\S+) V")
BRACKET_LINE = re.compile(r"the settled swing holds 0\.25 V at (\S+) GHz and misses it at (\S+) GHz")
FIGURE_LINE = re.compile(r"toggle_ghz = (\S*)")
NO_FIGURE_LINE = re.compile(r"the settled swing (misses 0\.25 V at the lowest rate|holds 0\.25 V at every rate of the list), "
                            r"so no toggle rate is given")


class InputError(Exception):
    """A saved run, a Liberty file or the specification that is missing or garbled."""


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise InputError(f"{path}: not text ({error.reason})") from error


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise InputError(f"{where}: {text!r} is not a number")
    return value


def read_run(path, corner):
    """Toggle rate in GHz and the settled swing at each rate tried, from a saved toggle_rate run."""
    lines = read_text(path).splitlines()

    # check the line that names the run
    command = f"# signoff sim signoff/zrs.toml toggle_rate --corner {corner}"
    if not lines or not (lines[0] == command or lines[0].startswith(command + " ")):
        raise InputError(f"{path}:1: the first line does not name the run '{command[2:]}'")

    # read every line that the bench printed
    swings = {}
    brackets = []
    figures = []
    for line_number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if match := SWING_LINE.fullmatch(line):
            rate = number(match[1], where)
            if rate in swings:
                raise InputError(f"{where}: a second swing at {match[1]} GHz")
            swings[rate] = number(match[2], where)
        elif match := BRACKET_LINE.fullmatch(line):
            brackets.append((number(match[1], where), number(match[2], where)))
        elif match := FIGURE_LINE.fullmatch(line):
            figures.append(number(match[1], where))
        elif match := NO_FIGURE_LINE.fullmatch(line):
            raise InputError(f"{where}: the bench gave no toggle rate, because the settled swing {match[1]}")
        else:
            raise InputError(f"{where}: not a line of the toggle_rate bench: {line!r}")

    # take exactly one figure and the interval around it
    if len(figures) != 1:
        raise InputError(f"{path}: {len(figures)} toggle_ghz lines, expected 1")
    if len(brackets) != 1:
        raise InputError(f"{path}: {len(brackets)} lines with the last pass and the first miss, expected 1")
    rate = figures[0]
    passed, missed = brackets[0]

    # hold the figure to the swings printed above it
    if rate != passed or not 0 < passed < missed:
        raise InputError(f"{path}: toggle_ghz = {rate} is not the last pass of {passed} and {missed} GHz")
    if passed not in swings or missed not in swings:
        raise InputError(f"{path}: no swing printed at {passed} or {missed} GHz")
    if swings[missed] >= LEAST_SWING:
        raise InputError(f"{path}: the swing at {missed} GHz holds {LEAST_SWING} V, so it is no miss")
    for tried, swing in swings.items():
        if tried <= passed and swing < LEAST_SWING:
            raise InputError(f"{path}: the swing at {tried} GHz misses {LEAST_SWING} V, under the toggle rate")
    return rate, swings


def block(text, head, path, what):
    """Text from head up to the next statement of the same kind."""
    start = text.find(head)
    if start < 0:
        raise InputError(f"{path}: no {what}")
    kind = head.split("(")[0]
    end = text.find(kind + "(", start + len(head))
    return text[start:] if end < 0 else text[start:end]


def row(quoted, where, count=None):
    values = [number(value.strip(), where) for value in quoted.split(",")]
    if count is not None and len(values) != count:
        raise InputError(f"{where}: {len(values)} values, expected {count}")
    return values


def read_library(path):
    """Input capacitance of A and the transitions of Y and Y_N at the fastest input slew, all in ns and pF."""
    text = read_text(path)

    # read the load index of the tables
    template = block(text, "lu_table_template (delay_5x5)", path, "delay_5x5 template")
    template = template[:template.find("}")]
    index = re.search(r'index_2 \("([^"]*)"\)', template)
    if not index:
        raise InputError(f"{path}: no index_2 in the delay_5x5 template")
    loads = row(index[1], f"{path}: index_2 of delay_5x5")
    if loads != sorted(loads):
        raise InputError(f"{path}: index_2 of delay_5x5 is not in rising order")

    # read the input capacitance of A
    cell = block(text, "cell (scl_buf_x1)", path, "cell scl_buf_x1")
    pin = block(cell, "pin (A)", path, "pin A in scl_buf_x1")
    capacitance = re.search(r"capacitance : ([^;]*);", pin)
    if not capacitance:
        raise InputError(f"{path}: no capacitance on pin A of scl_buf_x1")
    input_pf = number(capacitance[1], f"{path}: capacitance of pin A")

    # read the first row, the fastest input slew, of each transition table
    transitions = {}
    for output in ("Y", "Y_N"):
        arc = block(cell, f"pin ({output})", path, f"pin {output} in scl_buf_x1")
        for kind in ("rise_transition", "fall_transition"):
            where = f"{path}: {kind} of pin {output}"
            start = arc.find(kind)
            table = arc[start:arc.find(");", start)] if start >= 0 else ""
            first = re.search(r'"([^"]*)"', table)
            if not first:
                raise InputError(f"{where}: no table")
            transitions[output, kind] = row(first[1], where, len(loads))
    return input_pf, loads, transitions


def at_load(values, loads, load, where):
    """Table value at one load, linear between the neighbouring points of the index."""
    for left in range(len(loads) - 1):
        if loads[left] <= load <= loads[left + 1]:
            share = (load - loads[left]) / (loads[left + 1] - loads[left])
            return values[left] + share * (values[left + 1] - values[left])
    raise InputError(f"{where}: load {load} pF is outside the index {loads}")


def settled_fraction(ghz, constants):
    """Least settled Y - Y_N before an input edge, as a share of the static swing.

    Each output rises and falls as a single RC with its own time constant for each
    direction, so its levels at the end of each half period are (1 - x) / (1 - x y) and
    y (1 - x) / (1 - x y) of the swing, with x and y its rise and fall decays over half a period.
    """
    half_ns = 0.5 / ghz
    levels = {}
    for output in ("Y", "Y_N"):
        x = math.exp(-half_ns / constants[output, "rise_transition"])
        y = math.exp(-half_ns / constants[output, "fall_transition"])
        levels[output] = ((1 - x) / (1 - x * y), y * (1 - x) / (1 - x * y))
    return min(levels["Y"][0] - levels["Y_N"][1], levels["Y_N"][0] - levels["Y"][1])


def time_constants(library, path):
    """Time constant in ns of each output and direction, the 20 to 80 % transition into one input over ln 4."""
    input_pf, loads, transitions = library
    return {key: at_load(values, loads, input_pf, f"{path}: {key[1]} of pin {key[0]}") / math.log(4)
            for key, values in transitions.items()}


def static_swing(swings, constants):
    """Swing that the lowest rate of a run settles towards, in V."""
    lowest = min(swings)
    return swings[lowest] / settled_fraction(lowest, constants)


def hand_rate(constants, static, path):
    """Rate in GHz at which the settled swing of the RC model falls to 0.25 V."""
    target = LEAST_SWING / static
    if not 0 < target < 1:
        raise InputError(f"{path}: a static swing of {static:.4f} V cannot hold {LEAST_SWING} V")

    # bracket the rate, then halve the interval a fixed number of times
    low, high = 0, 0.25
    for _ in range(40):
        if settled_fraction(high, constants) < target:
            break
        low, high = high, 2 * high
    else:
        raise InputError(f"{path}: the RC model holds {LEAST_SWING} V at every rate")
    for _ in range(60):
        middle = (low + high) / 2
        if settled_fraction(middle, constants) >= target:
            low = middle
        else:
            high = middle
    return low


def swing_range(path):
    """Least and greatest differential swing of the scl_swing row of the specification."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from error
    rows = [spec for spec in limits.get("spec", []) if isinstance(spec, dict) and spec.get("name") == "scl_swing"]
    if len(rows) != 1:
        raise InputError(f"{path}: {len(rows)} scl_swing rows, expected 1")
    bounds = (rows[0].get("min"), rows[0].get("max"))
    if not all(isinstance(bound, (int, float)) and not isinstance(bound, bool) for bound in bounds):
        raise InputError(f"{path}: the scl_swing row needs a number for min and for max")
    return bounds


def judge(measured, hand, static, bounds):
    """Why a toggle rate and the static swing behind its estimate fail, or None."""
    least, greatest = bounds
    if not least <= static <= greatest:
        return f"static swing {static:.4f} V is outside the scl_swing row, {least} to {greatest} V"
    ratio = measured / hand
    if not LOWEST_RATIO <= ratio <= HIGHEST_RATIO:
        return (f"toggle rate {measured:.3f} GHz is {ratio:.3f} of the {hand:.3f} GHz estimate, "
                f"outside {LOWEST_RATIO} to {HIGHEST_RATIO}")
    return None


def write(text):
    handle = tempfile.NamedTemporaryFile("wb", suffix=".txt", delete=False)
    handle.write(text if isinstance(text, bytes) else text.encode())
    handle.close()
    return handle.name


class ToggleRate(unittest.TestCase):
    def estimate(self, corner):
        measured, swings = read_run(os.path.join(CASES, f"{corner}.txt"), corner)
        constants = time_constants(read_library(LIBRARIES[corner]), LIBRARIES[corner])
        static = static_swing(swings, constants)
        return measured, swings, constants, static, hand_rate(constants, static, LIBRARIES[corner])

    def test_each_saved_toggle_rate_is_near_the_hand_estimate(self):
        # The model leaves out the lag of each output behind its input edge, which lowers
        # the measured rate, so the ratio is expected a little under 1 (about 0.9 at tt and ss).
        # The static swing is taken from the run, so it is held to the scl_swing row, where
        # a swing off by a factor of 2 lands.
        for corner in LIBRARIES:
            with self.subTest(corner):
                measured, _, constants, static, hand = self.estimate(corner)
                times = ", ".join(f"{output} {kind.split('_')[0]} {constants[output, kind] * 1e3:.1f}"
                                  for output, kind in constants)
                print(f"  {corner}: time constants (ps) {times}, static swing {static:.4f} V, "
                      f"toggle rate {measured:.3f} GHz against {hand:.3f} GHz by hand")
                self.assertIsNone(judge(measured, hand, static, swing_range(LIMITS)))

    def test_a_factor_of_2_fails(self):
        bounds = swing_range(LIMITS)
        measured, swings, constants, static, hand = self.estimate("tt")
        doubled = static_swing({rate: 2 * swing for rate, swing in swings.items()}, constants)
        halved = static_swing({rate: swing / 2 for rate, swing in swings.items()}, constants)
        wrong = {
            "rate doubled": judge(2 * measured, hand, static, bounds),
            "rate halved": judge(measured / 2, hand, static, bounds),
            "swing doubled": judge(measured, hand_rate(constants, doubled, "doubled"), doubled, bounds),
            "swing halved": judge(measured, hand, halved, bounds),
        }
        for name, reason in wrong.items():
            with self.subTest(name):
                self.assertIsNotNone(reason)
                print(f"  {name}: refused ({reason})")

    def test_each_limit_holds_up_to_its_value(self):
        bounds = (0.25, 0.36)
        self.assertIsNone(judge(LOWEST_RATIO * 1.001, 1, 0.30, bounds))
        self.assertIsNotNone(judge(LOWEST_RATIO * 0.999, 1, 0.30, bounds))
        self.assertIsNone(judge(HIGHEST_RATIO * 0.999, 1, 0.30, bounds))
        self.assertIsNotNone(judge(HIGHEST_RATIO * 1.001, 1, 0.30, bounds))
        self.assertIsNone(judge(1, 1, 0.2501, bounds))
        self.assertIsNotNone(judge(1, 1, 0.2499, bounds))
        self.assertIsNone(judge(1, 1, 0.3599, bounds))
        self.assertIsNotNone(judge(1, 1, 0.3601, bounds))


RUN = "# signoff sim signoff/zrs.toml toggle_rate --corner tt\n"
SWINGS = ("at 0.25 GHz the settled swing is 0.2977 V\n"
          "at 1.5 GHz the settled swing is 0.2522 V\n"
          "at 1.75 GHz the settled swing is 0.2339 V\n")
BRACKET = "the settled swing holds 0.25 V at 1.5 GHz and misses it at 1.75 GHz\n"


class SavedRun(unittest.TestCase):
    def test_a_missing_file_fails(self):
        with self.assertRaises(InputError):
            read_run(os.path.join(tempfile.mkdtemp(), "tt.txt"), "tt")

    def test_a_garbled_file_fails(self):
        cases = {
            "no run line": SWINGS + BRACKET + "toggle_ghz = 1.5\n",
            "run at another corner": RUN.replace("tt", "ss") + SWINGS + BRACKET + "toggle_ghz = 1.5\n",
            "another bench": RUN.replace("toggle_rate", "scl_swing") + SWINGS + BRACKET + "toggle_ghz = 1.5\n",
            "swing of the old method": RUN + "at 2 GHz the swing is 0.257 V\n" + BRACKET + "toggle_ghz = 1.5\n",
            "no figure": RUN + SWINGS + BRACKET,
            "no interval": RUN + SWINGS + "toggle_ghz = 1.5\n",
            "word for a number": RUN + SWINGS + BRACKET + "toggle_ghz = two\n",
            "cut off": RUN + SWINGS + BRACKET + "toggle_ghz =\n",
            "letter in a swing": RUN + SWINGS.replace("0.2522", "0.25O2") + BRACKET + "toggle_ghz = 1.5\n",
            "swing not a number": RUN + SWINGS.replace("0.2522", "nan") + BRACKET + "toggle_ghz = 1.5\n",
            "two figures": RUN + SWINGS + BRACKET + "toggle_ghz = 1.5\ntoggle_ghz = 1.5\n",
            "figure not the last pass": RUN + SWINGS + BRACKET + "toggle_ghz = 1.75\n",
            "miss that holds": RUN + SWINGS.replace("0.2339", "0.2501") + BRACKET + "toggle_ghz = 1.5\n",
            "pass that misses": RUN + SWINGS.replace("0.2522", "0.2499") + BRACKET + "toggle_ghz = 1.5\n",
            "miss under the figure": RUN + SWINGS.replace("0.2977", "0.2400") + BRACKET + "toggle_ghz = 1.5\n",
            "no swing at the miss": RUN + SWINGS.replace("at 1.75", "at 1.7") + BRACKET + "toggle_ghz = 1.5\n",
            "two swings at one rate": RUN + SWINGS + SWINGS + BRACKET + "toggle_ghz = 1.5\n",
            "no rate holds": RUN + "at 0.25 GHz the settled swing is 0.2 V\n"
                             "the settled swing misses 0.25 V at the lowest rate, so no toggle rate is given\n",
            "stray line": RUN + SWINGS + "Error: no such vector\n" + BRACKET + "toggle_ghz = 1.5\n",
            "not text": b"# signoff sim \xff\xfe\n",
        }
        for name, text in cases.items():
            with self.subTest(name):
                path = write(text)
                with self.assertRaises(InputError) as raised:
                    read_run(path, "tt")
                os.unlink(path)
                print(f"  {name}: refused ({str(raised.exception).split(': ', 1)[1]})")

    def test_a_clean_file_is_read(self):
        path = write(RUN + SWINGS + BRACKET + "toggle_ghz = 1.5\n")
        rate, swings = read_run(path, "tt")
        os.unlink(path)
        self.assertEqual(rate, 1.5)
        self.assertEqual(swings[1.75], 0.2339)


class Library(unittest.TestCase):
    def garbled(self, pattern, replacement):
        text = read_text(LIBRARIES["tt"])
        changed, count = re.subn(pattern, replacement, text, count=1)
        self.assertEqual(count, 1, f"no match for {pattern}")
        return write(changed)

    def test_a_missing_library_fails(self):
        with self.assertRaises(InputError):
            read_library(os.path.join(tempfile.mkdtemp(), "zrs_typ_1p20V_25C.lib"))

    def test_a_garbled_library_fails(self):
        cases = {
            "no buffer": (r"cell \(scl_buf_x1\)", "cell (scl_buf_x2)"),
            "no load index": (r"index_2 \(", "index_3 ("),
            "capacitance not a number": (r"capacitance : [0-9.]+;", "capacitance : 0.0033S657;"),
            "no pin Y_N": (r"pin \(Y_N\)", "pin (Z_N)"),
            "short row": (r'(rise_transition \(delay_5x5\) \{\n\s+values \( \\\n\s+")[-0-9.e]+, ', r"\1"),
            "no fall table": ("fall_transition", "fall_transit"),
        }
        for name, (old, new) in cases.items():
            with self.subTest(name):
                path = self.garbled(old, new)
                with self.assertRaises(InputError) as raised:
                    read_library(path)
                os.unlink(path)
                print(f"  {name}: refused ({str(raised.exception).split(': ', 1)[1]})")

    def test_a_load_outside_the_index_fails(self):
        path = self.garbled(r"capacitance : ([0-9.]+);", lambda match: f"capacitance : {float(match.group(1)) * 10:.6g};")
        with self.assertRaises(InputError) as raised:
            time_constants(read_library(path), path)
        os.unlink(path)
        print(f"  refused ({str(raised.exception).split(': ', 2)[2]})")


class Specification(unittest.TestCase):
    def test_the_swing_row_is_read(self):
        self.assertEqual(swing_range(LIMITS), (0.25, 0.36))

    def test_a_missing_or_garbled_specification_fails(self):
        cases = {
            "missing": None,
            "not toml": b"[[spec]\nname = scl_swing\n",
            "no max": b'[[spec]]\nname = "scl_swing"\nmin = 0.25\n',
            "word for a bound": b'[[spec]]\nname = "scl_swing"\nmin = 0.25\nmax = "0.36"\n',
            "no row": b'[[spec]]\nname = "scl_output_low"\nmin = 0.70\n',
        }
        for name, text in cases.items():
            with self.subTest(name):
                path = os.path.join(tempfile.mkdtemp(), "zrs.limits.toml") if text is None else write(text)
                with self.assertRaises(InputError) as raised:
                    swing_range(path)
                print(f"  {name}: refused ({str(raised.exception).split(': ', 1)[1]})")
