"""Settings cases in tests/cases/char"""

import contextlib
import io
import os
import tempfile
import tomllib
import unittest
from unittest import mock

from zrs_char import __main__ as command
from zrs_char import config

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases", "char")
SETTINGS = os.path.join(ROOT, "char", "zrs.toml")
SIGNOFF = os.path.join(ROOT, "signoff")
LEVELS = "zrs.toml"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


class CaseError(Exception):
    """A case file that cannot be used."""


def find_line(lines, text, start, case):
    found = [number for number in range(start, len(lines)) if lines[number].strip() == text]
    if not found:
        raise CaseError(f"{case}: no line {text!r} in the settings")
    return found


def edited(source, edits, case):
    """The lines of a file with a case's edits applied."""
    with open(source) as handle:
        lines = handle.read().splitlines()
    for edit in edits:
        if set(edit) - {"after", "line", "to"} or "line" not in edit or "to" not in edit:
            raise CaseError(f"{case}: an edit holds line, to and an optional after")
        start = 0
        if "after" in edit:
            anchors = find_line(lines, edit["after"], 0, case)
            if len(anchors) != 1:
                raise CaseError(f"{case}: after {edit['after']!r} is in the settings {len(anchors)} times")
            start = anchors[0] + 1
        found = find_line(lines, edit["line"], start, case)
        if "after" not in edit and len(found) != 1:
            raise CaseError(f"{case}: line {edit['line']!r} is in the settings {len(found)} times; give after")
        lines[found[0]:found[0] + 1] = edit["to"]
    return lines


def project(folder, edits=(), case=""):
    """A project folder holding the sign-off settings, from which the characteriser reads the SCL levels;
    a case's [[levels_edit]] tables change its levels file."""
    os.makedirs(os.path.join(folder, "signoff"))
    for name in os.listdir(SIGNOFF):
        lines = edited(os.path.join(SIGNOFF, name), edits if name == LEVELS else (), case)
        with open(os.path.join(folder, "signoff", name), "w") as handle:
            handle.write("\n".join(lines) + "\n")


def variant(case, folder):
    """Apply a case's edits to the project settings and write the result; return it and the expected texts."""
    with open(case, "rb") as handle:
        recipe = tomllib.load(handle)
    unknown = set(recipe) - {"expect", "edit", "levels_edit"}
    if unknown or not (recipe.get("edit") or recipe.get("levels_edit")):
        raise CaseError(f"{case}: needs [[edit]] or [[levels_edit]] tables and may hold only expect besides them")
    lines = edited(SETTINGS, recipe.get("edit", []), case)
    project(folder, recipe.get("levels_edit", []), case)
    path = os.path.join(folder, os.path.basename(case).removesuffix(".variant") + ".toml")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path, recipe.get("expect", [])


def whole(case, folder):
    """A whole settings file and the texts of its '# expect:' lines."""
    with open(case) as handle:
        expect = [line.removeprefix("# expect:").strip() for line in handle if line.startswith("# expect:")]
    project(folder)
    return case, expect


def settings_of(case, folder):
    if case.endswith(".variant"):
        return variant(case, folder)
    if case.endswith(".toml"):
        return whole(case, folder)
    raise CaseError(f"{case}: a case is a .variant or a .toml file")


def cases():
    names = sorted(os.listdir(CASES)) if os.path.isdir(CASES) else []
    return [os.path.join(CASES, name) for name in names]


class Cases(unittest.TestCase):
    def test_there_are_cases_of_both_kinds(self):
        names = [os.path.basename(case) for case in cases()]
        self.assertTrue(any(name.startswith("pass_") for name in names), "no pass_ case in tests/cases/char")
        self.assertTrue(any(name.startswith("fail_") for name in names), "no fail_ case in tests/cases/char")
        for name in names:
            self.assertRegex(name, r"^(pass|fail)_", f"{name}: a case name begins with pass_ or fail_")

    def test_a_variant_of_a_line_that_is_not_there_fails(self):
        folder = tempfile.mkdtemp()
        case = os.path.join(folder, "fail_nothing.variant")
        with open(case, "w") as handle:
            handle.write("expect = ['x']\n[[edit]]\nline = 'settle_ns = 9'\nto = []\n")
        with self.assertRaises(CaseError):
            variant(case, folder)

    def test_a_levels_edit_of_a_line_that_is_not_there_fails(self):
        folder = tempfile.mkdtemp()
        case = os.path.join(folder, "fail_nothing.variant")
        with open(case, "w") as handle:
            handle.write("expect = ['x']\n[[levels_edit]]\nline = 'levels = {}'\nto = []\n")
        with self.assertRaises(CaseError):
            variant(case, folder)


def check_pass(self, case):
    folder = tempfile.mkdtemp()
    path, expect = settings_of(case, folder)
    self.assertEqual(expect, [], f"{case}: a pass case expects no message")
    config.load(path, PDK_ROOT, folder)
    print(f"  {os.path.basename(case)}: loads")


def check_fail(self, case):
    folder = tempfile.mkdtemp()
    path, expect = settings_of(case, folder)
    self.assertTrue(expect, f"{case}: a fail case names the text its message must hold")
    with self.assertRaises(config.ConfigError) as caught:
        config.load(path, PDK_ROOT, folder)
    message = str(caught.exception)
    self.assertTrue(message.startswith(f"{path}: "), f"the message does not begin with the file: {message}")
    for text in expect:
        self.assertIn(text, message)

    # Run the command too: it stops with the message and writes nothing
    lib, models = os.path.join(folder, "lib"), os.path.join(folder, "verilog")
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()), \
            mock.patch.dict(os.environ, {"PDK_ROOT": PDK_ROOT}):
        status = command.main(["--config", path, "--root", folder, "--lib-dir", lib, "--verilog-dir", models])
    self.assertEqual(status, 1)
    self.assertIn(message, errors.getvalue())
    self.assertFalse(os.path.exists(lib) or os.path.exists(models), "a refused settings file left output")
    self.assertFalse(os.path.exists(os.path.join(folder, "build")), "a refused settings file left run folders")
    print(f"  {os.path.basename(case)}: {message.removeprefix(path + ': ')}")


def add_case(case):
    name = os.path.basename(case).split(".")[0]
    check = check_pass if name.startswith("pass_") else check_fail
    setattr(Cases, f"test_{name}", lambda self: check(self, case))


for each in cases():
    add_case(each)
