"""ngspice logs, run folders, progress, output files and the run lock"""

import contextlib
import io
import os
import shutil
import tempfile
import unittest
from unittest import mock

from zrs_char import __main__ as command
from zrs_char import config, deck, files, run, waves

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SETTINGS = os.path.join(ROOT, "char", "zrs.toml")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
HARMLESS = "Warning: m=xx on .subckt line will override multiplier m hierarchy!"

GOOD_LOG = f"""{HARMLESS}

Note: Compatibility modes selected: hs a

Circuit: scl_buf_x1 arc from a at tt

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
 Reference value :  3.93833e-09Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
No. of Data Rows : 866
ngspice-45 done
"""

RC_DECK = """one RC driven by a fast edge
vin in 0 pwl(0 0.9 1n 0.9 1.001n 1.2 1 1.2)
r1 in out 15k
c1 out 0 10f
.control
set wr_singlescale
tran {step} {stop}
wrdata rc.txt v(in) v(out)
quit
.endc
.end
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def need_ngspice(test):
    if shutil.which("ngspice") is None:
        test.fail("ngspice is not installed, so this check cannot run")


class LogErrors(unittest.TestCase):
    def test_a_good_log_holds_no_error(self):
        self.assertEqual(run.log_errors(write(tempfile.mkdtemp(), "ngspice.txt", GOOD_LOG)), [])

    def test_every_error_line_fails_with_its_line_number(self):
        lines = {
            "Error: TSTOP is invalid, must be greater than zero.": 3,
            "ERROR, library file models/cornerMOSlv.lib, section definition mos_tx not found": 3,
            "Error: unknown subckt: xdut a a_n y y_n vbn vdd vss scl_buf_x9": 3,
            "Error: Could not find include file build/extracted/nosuch.spice": 3,
            "Warning: Could not set temperature to hot": 3,
            "Warning: a warning that no run has printed yet": 3,
            "tran simulation(s) aborted": 3,
            "doAnalyses: TRAN:  Timestep too small; time = 1e-10": 3,
            "  xdut.m1 error: model not found": 3,
        }
        for line, number in lines.items():
            with self.subTest(line=line):
                text = GOOD_LOG.replace("\nNote: Compatibility", f"\n{line}\nNote: Compatibility", 1)
                errors = run.log_errors(write(tempfile.mkdtemp(), "ngspice.txt", text))
                self.assertEqual(errors[0], (number, line.strip()))
                print(f"  refused: {line.strip()}")

    def test_a_log_cut_short_fails(self):
        text = GOOD_LOG.replace("ngspice-45 done\n", "")
        errors = run.log_errors(write(tempfile.mkdtemp(), "ngspice.txt", text))
        self.assertIn("done line", errors[0][1])

    def test_a_missing_log_fails(self):
        with self.assertRaisesRegex(run.RunError, "ngspice.txt"):
            run.log_errors(os.path.join(tempfile.mkdtemp(), "ngspice.txt"))


class RunDeck(unittest.TestCase):
    def failing_run(self, deck, pattern):
        need_ngspice(self)
        folder = tempfile.mkdtemp()
        with self.assertRaisesRegex(run.RunError, pattern) as caught:
            run.run_deck(folder, deck, PDK_ROOT)
        self.assertIn(os.path.join(folder, "ngspice.txt") + ":", str(caught.exception))
        print(f"  {caught.exception}")

    def test_a_negative_stop_time_fails_although_ngspice_exits_0(self):
        self.failing_run(RC_DECK.format(step="0.5p", stop="-2n"), r"ngspice.txt:\d+: Error: TSTOP is invalid")

    def test_an_unknown_model_section_fails(self):
        models = config.models_folder(PDK_ROOT)
        section = f".lib {models}/cornerMOSlv.lib mos_tx"
        deck = RC_DECK.replace(".control", f"{section}\n.control").format(step="0.5p", stop="2n")
        self.failing_run(deck, r"ngspice exited with 1: .*ngspice.txt:\d+: ERROR.*mos_tx not found")

    def test_an_unknown_subcircuit_fails(self):
        deck = RC_DECK.replace(".control", "xdut in out nosuch_cell\n.control").format(step="0.5p", stop="2n")
        self.failing_run(deck, r"ngspice.txt:\d+: Error: unknown subckt")

    def test_a_temperature_that_is_not_a_number_fails(self):
        deck = RC_DECK.replace(".control", ".temp hot\n.control").format(step="0.5p", stop="2n")
        self.failing_run(deck, r"ngspice.txt:\d+: Warning: Could not set temperature to hot")

    def test_the_run_folder_is_emptied_before_the_run(self):
        need_ngspice(self)
        folder = tempfile.mkdtemp()
        stale = write(folder, "rc.txt", "0 1 2\n")
        with self.assertRaises(run.RunError):
            run.run_deck(folder, RC_DECK.format(step="0.5p", stop="-2n"), PDK_ROOT)
        self.assertFalse(os.path.exists(stale), "a wave file of an earlier run survived a failed run")
        run.run_deck(folder, RC_DECK.format(step="0.5p", stop="2n"), PDK_ROOT)
        self.assertEqual(sorted(os.listdir(folder)), [".spiceinit", "arc.sp", "ngspice.txt", "rc.txt"])


def fake_tables(points):
    grid = {(ramp, load): 1e-10 for _, ramp, load in points}
    kinds = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
    tables = {kind: dict(grid) for kind in kinds}
    return tables, {"A": 3e-15, "A_N": 3e-15}


def fake_leakage(states):
    return [(state, 24e-6) for state in states]


def project_root():
    """A project folder with the SCL levels, extracted netlists, LEF and Verilog sources that the command reads."""
    root = tempfile.mkdtemp()
    with open(os.path.join(ROOT, "signoff", "zrs.toml")) as handle:
        write(root, "signoff/zrs.toml", handle.read())
    for cell in (cell["name"] for cell in config.load(SETTINGS, PDK_ROOT, ROOT)["cell"]):
        write(root, f"build/extracted/{cell}.spice", f".subckt {cell}\n.ends\n")
        write(root, f"build/lef/{cell}.lef", f"MACRO {cell}\n  SIZE 6.24 BY 7.56 ;\nEND {cell}\n")
        write(root, f"cells/{cell}/{cell}.v", f"module {cell} ();\nendmodule\n")
    return root


def first_cells(root):
    """The project's settings cut after their first two cells, scl_buf_x1 and scl_bias, whose runs these tests
    count, written into the project folder."""
    with open(SETTINGS) as handle:
        tables = handle.read().split("\n[[cell]]")
    return write(root, "char/zrs.toml", "\n[[cell]]".join(tables[:3]).rstrip("\n") + "\n")


class Progress(unittest.TestCase):
    def setUp(self):
        self.root = project_root()
        self.settings = config.load(first_cells(self.root), PDK_ROOT, self.root)
        self.corner = self.settings["corner"][0]
        self.lines = []

    def test_every_run_is_reported_as_it_ends(self):
        def measure(folder, arc, columns, points, low, high, vdd, sharers, sides):
            self.lines.append(f"measured {arc['to']}, shared by {sharers}")
            return fake_tables(points)

        def leakage(folder, states, vdd):
            self.lines.append(f"measured {len(states)} states")
            return fake_leakage(states)

        with mock.patch.object(run, "run_deck", return_value=12.5), mock.patch.object(run, "measure_arc", measure), \
                mock.patch.object(run, "measure_leakage", leakage):
            results, times = run.characterise(self.settings, self.corner, self.root, PDK_ROOT, 1, self.lines.append)
        print("\n".join(f"  {line}" for line in self.lines))
        self.assertEqual(times, [12.5] * 3)
        self.assertEqual(self.lines[:2], ["measured Y, shared by 2", "measured Y_N, shared by 2"])
        self.assertEqual(sorted(line for line in self.lines if line.startswith("measured")),
                         ["measured 1 states", "measured 2 states", "measured Y, shared by 2",
                          "measured Y_N, shared by 2"])

        # Both arcs from A read one run. A worker may measure its next run before the main thread
        # reports the last one.
        self.assertEqual([line for line in self.lines if line.startswith("char:")], [
            "char: tt scl_buf_x1 A to Y, Y_N: 50 transients in 12.5 s (1 of 3 runs)",
            "char: tt scl_buf_x1 leakage: 2 operating points in 12.5 s (2 of 3 runs)",
            "char: tt scl_bias leakage: 1 operating point in 12.5 s (3 of 3 runs)",
            "char: tt: 3 ngspice runs on 1 worker, mean 12.5 s a run"])
        self.assertEqual(sorted(results["scl_buf_x1"]["arcs"]), [("A", "Y"), ("A", "Y_N")])
        self.assertEqual([state for state, _ in results["scl_buf_x1"]["leakage"]],
                         [{"A": 1, "A_N": 0}, {"A": 0, "A_N": 1}])
        self.assertEqual(results["scl_bias"]["leakage"], [({}, 24e-6)])

    def test_a_failed_arc_is_reported_and_names_itself(self):
        def deck(folder, text, pdk_root):
            if folder.endswith("scl_buf_x1-A"):
                raise run.RunError("build/char/tt/scl_buf_x1-A/ngspice.txt:3: Error: TSTOP is invalid")
            return 1.0

        def measure(folder, arc, columns, points, low, high, vdd, sharers, sides):
            return fake_tables(points)

        with mock.patch.object(run, "run_deck", deck), mock.patch.object(run, "measure_arc", measure):
            with self.assertRaisesRegex(run.RunError, "tt scl_buf_x1 A to Y, Y_N: .*TSTOP is invalid"):
                run.characterise(self.settings, self.corner, self.root, PDK_ROOT, 1, self.lines.append)
        self.assertIn("char: tt scl_buf_x1 A to Y, Y_N: failed", self.lines)

    def test_a_failed_leakage_run_is_reported_and_names_itself(self):
        def leakage(folder, states, vdd):
            raise run.RunError("build/char/tt/scl_bias-leakage/state_0.txt: no samples")

        with mock.patch.object(run, "run_deck", return_value=1.0), \
                mock.patch.object(run, "measure_arc", lambda *arguments: fake_tables(arguments[3])), \
                mock.patch.object(run, "measure_leakage", leakage):
            with self.assertRaisesRegex(run.RunError, "tt scl_buf_x1 leakage: .*no samples"):
                run.characterise(self.settings, self.corner, self.root, PDK_ROOT, 1, self.lines.append)
        self.assertIn("char: tt scl_buf_x1 leakage: failed", self.lines)


class WriteWhole(unittest.TestCase):
    def test_a_complete_file_replaces_the_old_one(self):
        folder = tempfile.mkdtemp()
        path = write(folder, "zrs.lib", "old\n")
        files.write_whole(path, "new\n")
        with open(path) as handle:
            self.assertEqual(handle.read(), "new\n")
        self.assertEqual(os.listdir(folder), ["zrs.lib"])

    def test_a_failed_write_leaves_the_old_file_and_no_temporary_file(self):
        folder = tempfile.mkdtemp()
        path = write(folder, "zrs.lib", "old\n")
        with mock.patch.object(os, "replace", side_effect=OSError(28, "No space left on device")):
            with self.assertRaises(OSError):
                files.write_whole(path, "new\n")
        with self.assertRaises(TypeError):
            files.write_whole(os.path.join(folder, "other.lib"), None)
        with open(path) as handle:
            self.assertEqual(handle.read(), "old\n")
        self.assertEqual(os.listdir(folder), ["zrs.lib"])


class Lock(unittest.TestCase):
    def test_a_second_run_stops_at_once(self):
        path = os.path.join(tempfile.mkdtemp(), "build", "char", files.LOCK)
        with files.exclusive(path):
            held = f"{path} is held by another characteriser run \\(process {os.getpid()}\\)"
            with self.assertRaisesRegex(files.LockError, held):
                with files.exclusive(path):
                    pass
        with files.exclusive(path):
            pass

    def test_the_command_stops_when_the_lock_is_held(self):
        root = project_root()
        lock = os.path.join(root, "build", "char", files.LOCK)
        errors = io.StringIO()
        with files.exclusive(lock), mock.patch.object(run, "characterise") as characterise:
            with contextlib.redirect_stderr(errors), mock.patch.dict(os.environ, {"PDK_ROOT": PDK_ROOT}):
                status = command.main(["--config", SETTINGS, "--root", root, "--lib-dir", os.path.join(root, "lib"),
                                       "--verilog-dir", os.path.join(root, "verilog")])
        self.assertEqual(status, 1)
        self.assertIn(f"char: error: {lock} is held by another characteriser run", errors.getvalue())
        characterise.assert_not_called()
        print(f"  {errors.getvalue().strip()}")


class StaleOutput(unittest.TestCase):
    def run_command(self, failing_corner):
        root = project_root()
        lib, models = os.path.join(root, "lib"), os.path.join(root, "verilog")
        outputs = [os.path.join(lib, "zrs_typ_1p20V_25C.lib"), os.path.join(lib, "zrs_slow_1p08V_125C.lib"),
                   os.path.join(models, "scl_buf_x1.v"), os.path.join(models, "scl_bias.v")]
        for path in outputs:
            write(root, path, "from an earlier run\n")

        def characterise(settings, corner, *rest):
            if corner["name"] == failing_corner:
                raise run.RunError(f"{corner['name']} scl_buf_x1 A to Y: ngspice.txt:3: Error: TSTOP is invalid")
            points = [(None, f"{s:g}", f"{c:g}") for s in settings["library"]["slews_ns"]
                      for c in settings["library"]["loads_pf"]]
            results = {}
            for cell in settings["cell"]:
                tables = {(arc["from"], arc["to"]): fake_tables(points)[0] for arc in cell.get("arcs", [])}
                capacitance = {entry["pin"]: [3e-15] for entry in cell.get("inputs", [])}
                results[cell["name"]] = {"arcs": tables, "capacitance": capacitance,
                                         "leakage": fake_leakage(deck.states(cell))}
            return results, [1.0]

        errors = io.StringIO()
        with mock.patch.object(run, "characterise", characterise), mock.patch.dict(os.environ, {"PDK_ROOT": PDK_ROOT}):
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                status = command.main(["--config", first_cells(root), "--root", root, "--lib-dir", lib,
                                       "--verilog-dir", models])
        self.assertEqual(status, 1)
        print(f"  {errors.getvalue().strip()}")
        fresh = {}
        for path in outputs:
            if os.path.exists(path):
                with open(path) as handle:
                    fresh[os.path.basename(path)] = handle.read() != "from an earlier run\n"
        return fresh, errors.getvalue(), os.listdir(lib) + os.listdir(models)

    def test_a_failed_slow_corner_removes_its_old_liberty_alone(self):
        fresh, message, names = self.run_command("ss")
        self.assertEqual(fresh, {"zrs_typ_1p20V_25C.lib": True, "scl_buf_x1.v": True, "scl_bias.v": True})
        self.assertIn("TSTOP is invalid", message)
        self.assertIn("removed ", message)
        self.assertIn("zrs_slow_1p08V_125C.lib", message)
        self.assertFalse([name for name in names if name.endswith(".tmp")])

    def test_a_failed_typical_corner_removes_every_old_output(self):
        fresh, message, names = self.run_command("tt")
        self.assertEqual(fresh, {})
        for name in ("zrs_typ_1p20V_25C.lib", "zrs_slow_1p08V_125C.lib", "scl_buf_x1.v", "scl_bias.v"):
            self.assertIn(name, message)
        self.assertEqual(names, [])


class Energy(unittest.TestCase):
    def test_a_known_charge_shared_by_two_outputs_less_half_cv2(self):
        # 1 fC beyond 20 uA at 1.2 V, shared by two outputs, is 0.6 fJ each; half of 1 fF times 1.44 V2 is 0.72 fJ
        times = [0.0, 1e-10, 2e-10, 3e-10, 1e-9, 2e-9, 4e-9]
        current = [20e-6, 20e-6, 20e-6 + 1e-15 / 1e-10, 20e-6, 20e-6, 20e-6, 20e-6]
        energy = run.edge_energy(times, current, 1.2, 1e-15, 2)
        print(f"  {energy * 1e15:.4f} fJ, by hand -0.12 fJ")
        self.assertAlmostEqual(energy, 1.2 * 1e-15 / 2 - 0.5 * 1e-15 * 1.2 ** 2, delta=1e-20)
        self.assertAlmostEqual(run.edge_energy(times, current, 1.2, 1e-15, 1), 1.2e-15 - 0.72e-15, delta=1e-20)

    def test_an_edge_that_no_output_shares_fails(self):
        with self.assertRaises(ValueError):
            run.edge_energy([0.0, 1e-9, 2e-9], [1.0, 1.0, 1.0], 1.2, 1e-15, 0)


class Leakage(unittest.TestCase):
    STATES = [{"A": 1, "A_N": 0}, {"A": 0, "A_N": 1}]

    def folder(self, *texts):
        folder = tempfile.mkdtemp()
        for number, text in enumerate(texts):
            write(folder, f"state_{number}.txt", text)
        return folder

    def test_each_state_is_vdd_times_its_own_current_in_either_order(self):
        for first, second in ((20e-6, 30e-6), (30e-6, 20e-6)):
            folder = self.folder(f" 0.0 {first:.6e}\n", f" 0.0 {second:.6e}\n")
            found = run.measure_leakage(folder, self.STATES, 1.2)
            self.assertEqual([state for state, _ in found], self.STATES)
            self.assertAlmostEqual(found[0][1], 1.2 * first, delta=1e-12)
            self.assertAlmostEqual(found[1][1], 1.2 * second, delta=1e-12)

    def test_a_missing_garbled_or_reversed_current_fails(self):
        for texts, pattern in ((("0.0 2e-05\n",), "No such file"), (("0.0 2e-05\n", "0.0 lots\n"), ":1:"),
                               (("0.0 2e-05\n", "0.0 2e-05\n1e-9 2e-05\n"), "2 samples"),
                               (("0.0 2e-05\n", "0.0 -2e-05\n"), "takes in")):
            with self.subTest(texts=texts):
                with self.assertRaisesRegex((run.RunError, waves.WaveError), pattern):
                    run.measure_leakage(self.folder(*texts), self.STATES, 1.2)


BUFFER = {"name": "buf", "ports": ["A", "A_N", "Y", "VDD", "VSS"], "input_levels": ["vdd - 0.3", "vdd"],
          "fixture": ["xbias VBN VDD VSS bias"],
          "inputs": [{"pin": "A", "complement": "A_N"}, {"pin": "A_N", "complement": "A"}]}
CORNER = {"name": "tt", "mos": "mos_tt", "res": "res_typ", "temp": 25, "vdd": 1.2}


class LeakageDeck(unittest.TestCase):
    def test_every_legal_state_and_its_condition(self):
        self.assertEqual(deck.states(BUFFER), [{"A": 1, "A_N": 0}, {"A": 0, "A_N": 1}])
        self.assertEqual([deck.when(state) for state in deck.states(BUFFER)], ["A & !A_N", "!A & A_N"])
        two = dict(BUFFER, inputs=BUFFER["inputs"] + [{"pin": "B_N", "complement": "B"}, {"pin": "B", "complement": "B_N"}])
        self.assertEqual([deck.when(state) for state in deck.states(two)],
                         ["A & !A_N & B_N & !B", "A & !A_N & !B_N & B", "!A & A_N & B_N & !B", "!A & A_N & !B_N & B"])
        self.assertEqual(deck.states({"name": "bias", "ports": ["VBN", "VDD", "VSS"]}), [{}])

    def test_the_cell_alone_is_sensed_and_the_fixture_is_fed_beside_it(self):
        text, states = deck.leakage_deck(BUFFER, CORNER, "models", ["buf.spice"])
        lines = text.splitlines()
        self.assertIn("xdut a a_n y vdd_cell vss buf", lines)
        self.assertIn("vsense_vdd vdd vdd_cell 0", lines)
        self.assertIn("xbias VBN VDD VSS bias", lines)
        self.assertIn("va a 0 1.2", lines)
        self.assertIn("va_n a_n 0 0.9", lines)
        self.assertEqual(sum(line == "op" for line in lines), 2)
        self.assertIn("alter va dc = 0.9", lines)
        self.assertIn("alter va_n dc = 1.2", lines)
        self.assertEqual(states, deck.states(BUFFER))


class ArcDeck(unittest.TestCase):
    LIBRARY = {"slews_ns": [0.01, 0.1], "loads_pf": [0.001, 0.01], "settle_ns": 8}
    SWITCHED = dict(BUFFER, outputs=[{"pin": "Y", "function": "A"}], arcs=[{"from": "A", "to": "Y", "sense": "positive"}])

    def lines(self, cell):
        text, _, _ = deck.arc_deck(cell, CORNER, self.LIBRARY, "models", ["buf.spice"], cell["arcs"][0])
        return [line.strip() for line in text.splitlines()]

    def test_the_library_settling_time_and_a_step_of_10_ps(self):
        lines = self.lines(self.SWITCHED)
        self.assertIn("let stop = t2 + 8e-09", lines)
        self.assertIn("tran $&step $&stop 0 1e-11", lines)

    def test_a_slow_cell_takes_its_own_settling_time_and_a_step_in_proportion(self):
        lines = self.lines(dict(self.SWITCHED, settle_ns=80))
        self.assertIn("let stop = t2 + 8e-08", lines)
        self.assertIn("tran $&step $&stop 0 1e-10", lines)

    def test_every_deck_tightens_the_truncation_tolerance(self):
        for cell in (self.SWITCHED, dict(self.SWITCHED, settle_ns=80)):
            lines = self.lines(cell)
            print(f"  settle_ns {cell.get('settle_ns', 8)}: {next(line for line in lines if line.startswith('.option'))}")
            self.assertIn(".option method=gear reltol=1e-4 trtol=0.2", lines)
