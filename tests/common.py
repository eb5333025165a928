"""Paths and helpers shared by the tests."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "tests")
SLATEGEN = os.path.join(ROOT, "gen", "target", "release", "slategen")
PDK_TECH = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech")
MAGICRC = os.path.join(PDK_TECH, "magic", "sky130A.magicrc")


def library_cells():
    """The library as the Makefile lists it, so the tests grow with it."""
    with open(os.path.join(ROOT, "Makefile")) as handle:
        for line in handle:
            match = re.match(r"CELLS\s*:?=(.*)", line)
            if match:
                return match.group(1).split()
    raise AssertionError("the Makefile has no CELLS line")


def run(command, **env):
    """Run from the project root; a non-zero exit fails the calling test."""
    done = subprocess.run(
        command, cwd=ROOT, env={**os.environ, **env},
        stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )
    if done.returncode != 0:
        raise AssertionError(f"{' '.join(command)} exited {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def write_gds(folder, name, shapes, texts=(), reverse=False, tops=1):
    """One cell of boxes in nm, keyed by (layer, datatype); texts are (layer, text, x, y)."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer in sorted(shapes, reverse=reverse):
        index = layout.layer(*layer)
        for item in (reversed(shapes[layer]) if reverse else shapes[layer]):
            cell.shapes(index).insert(item)
    for layer, text, x, y in texts:
        cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))
    for extra in range(1, tops):
        layout.create_cell(f"{name}_extra{extra}")
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def run_check(script, folder, *arguments):
    """A check run with its report in folder; returns the process and the report's text."""
    report = os.path.join(folder, "report.txt")
    done = subprocess.run(
        [sys.executable, script, "--report", report, *arguments],
        capture_output=True, text=True, cwd=ROOT,
    )
    text = ""
    if os.path.exists(report):
        with open(report) as handle:
            text = handle.read()
    return done, text


class TextFiles:
    """A temporary folder per test, and text files written into it."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class RefusedInputs:
    """Inputs a GDS check must refuse, with exit 2 and the path on stderr.

    The test class gives write_cell, run_check, a folder, plain (the shapes of a cell
    that reads) and partial_template (a template that lacks a key the check needs).
    """

    def assertRefused(self, *arguments, message=None):
        done, _ = self.run_check(*arguments)
        self.assertEqual(done.returncode, 2, done.stdout)
        self.assertIn(message or arguments[-1], done.stderr)

    def test_missing_file(self):
        self.assertRefused(os.path.join(self.folder.name, "absent.gds"))

    def test_truncated_file(self):
        path = self.write_cell("cut", self.plain)
        with open(path, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[: len(data) // 2])
        self.assertRefused(path)

    def test_not_gds(self):
        path = os.path.join(self.folder.name, "text.gds")
        with open(path, "w") as handle:
            handle.write("not a stream file\n")
        self.assertRefused(path)

    def test_two_top_cells(self):
        self.assertRefused(self.write_cell("twin", self.plain, tops=2))

    def test_garbled_template(self):
        tech = os.path.join(self.folder.name, "slate.toml")
        with open(tech, "w") as handle:
            handle.write(self.partial_template)
        path = self.write_cell("plain", self.plain)
        self.assertRefused("--tech", tech, path, message="cannot read the template")
