"""Generator cases through Magic's full DRC between two taps, and every build within its work limits."""

import json
import os
import re
import sys
import tempfile
import tomllib
import unittest

from tests.common import MAGICRC, OUTPUT, ROOT, SLATEGEN, library_cells, run
from tests.test_template import outcome, row_of

# folded sizings of th23w2_1's search; each that signoff/pending does not list as a miss is
# drawn at the width that doc/template.rst records
FOLDED = ("th23w2_folded_ratio", "th23w2_folded_centred", "th23w2_form14_folded_ratio", "th23w2_form14_folded_centred")
CASES = ("th23_1", "th33_1", "th22_frozen") + FOLDED
DECIDED = ("OPTIMAL", "INFEASIBLE")
# deterministic units between a cell limit that holds a build and one that stops it
STEP = 0.001


def template_width(cell):
    """The sites that doc/template.rst gives for a cell, from its table of widths."""
    with open(os.path.join(ROOT, "doc", "template.rst")) as handle:
        text = handle.read()
    match = re.search(rf"^   \* - {cell}\n     - (\d+)$", text, re.M)
    if not match:
        raise AssertionError(f"doc/template.rst gives no width for {cell}")
    return int(match.group(1))


def solver_settings():
    with open(os.path.join(ROOT, "tech", "slate.toml"), "rb") as handle:
        return tomllib.load(handle)["solver"]


def pending_near_limit():
    """Cells that signoff/pending lists for a solve near its limit."""
    with open(os.path.join(ROOT, "signoff", "pending")) as handle:
        return {match.group(1) for match in re.finditer(r"^gen:near_limit:(\S+)\t", handle.read(), re.M)}


def listed_misses(path=os.path.join(ROOT, "signoff", "pending")):
    """Generator cases that signoff/pending lists as not drawn yet (gen:case:NAME, a tab, the reason)."""
    found = set()
    with open(path) as handle:
        for line in handle:
            if line.startswith("gen:case:"):
                match = re.match(r"gen:case:(\w+)\t\S", line)
                if not match:
                    raise AssertionError(f"{path}: unreadable row {line.rstrip()!r}")
                found.add(match.group(1))
    return found


def limit_faults(record, settings):
    """What a generation record breaks of the work limits, as a list of reasons. A build from a
    recorded placement is also held to the search that it keeps."""
    faults = []
    if "failed" in record:
        return [f"failed: {record['failed']}"]
    runs = [("", record)] + ([("recorded search: ", record["recorded"])] if "recorded" in record else [])
    for label, run in runs:
        if run["work"] > settings["cell_limit"]:
            faults.append(f"{label}work {run['work']:.3f} past the cell limit {settings['cell_limit']}")
        for solve in (r for r in run["solves"] if "model" in r):
            if solve["status"] not in DECIDED:
                faults.append(f"{label}{solve['model']} ended {solve['status']}")
            if solve["work"] > solve["limit"]:
                faults.append(f"{label}{solve['model']} spent {solve['work']:.3f} of its {solve['limit']}")
    return faults


class GeneratorCases(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        os.makedirs(OUTPUT, exist_ok=True)
        cls.out = tempfile.mkdtemp(prefix="cases.", dir=OUTPUT)
        # a case that signoff/pending lists as a miss is not drawn, since it would spend its
        # whole work limit
        cls.misses = listed_misses()
        cls.drawn = tuple(cell for cell in CASES if cell not in cls.misses)
        run([SLATEGEN, "--python", sys.executable, "--out", cls.out,
             *[f"tests/cases/{cell}.spice" for cell in cls.drawn], "cells/tap_1.spice"])

    def record(self, cell):
        with open(os.path.join(self.out, "gen", f"{cell}.json")) as handle:
            return json.load(handle)

    def test_width(self):
        for cell in self.drawn:
            with self.subTest(cell=cell):
                self.assertLessEqual(self.record(cell)["sites"], template_width(cell))

    def test_folded_cases_at_their_recorded_widths(self):
        for cell in FOLDED:
            with self.subTest(cell=cell):
                if cell not in self.misses:
                    self.assertEqual(self.record(cell)["sites"], template_width(cell))

    def test_listed_misses_are_cases(self):
        self.assertEqual(self.misses - set(CASES), set())
        for cell in self.misses:
            self.assertTrue(os.path.isfile(os.path.join(ROOT, "tests", "cases", f"{cell}.spice")), cell)

    def test_th22_at_its_present_widths(self):
        # three sites under the 14 that the held-contact rule cost it
        self.assertLessEqual(self.record("th22_frozen")["sites"], 11)

    def test_magic_full_drc(self):
        tap = os.path.join(self.out, "gds", "tap_1.gds")
        for cell in self.drawn:
            with self.subTest(cell=cell):
                row = os.path.join(self.out, f"{cell}_row.gds")
                row_of([tap, os.path.join(self.out, "gds", f"{cell}.gds"), tap], row, f"{cell}_row")
                done = outcome(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "scripts/drc.tcl"],
                               SLATE_GDS=row, SLATE_CELL=f"{cell}_row")
                counts = re.findall(r"^DRC (\d+)$", done.stdout, re.M)
                self.assertEqual(len(counts), 1, done.stdout[-2000:] + done.stderr[-2000:])
                self.assertEqual(int(counts[0]), 0, done.stdout)

    def records(self):
        """Every case of this run and every library cell of the build (make lib)."""
        # th33_1 is a case and a library cell under one name, at different widths
        found = [(cell, os.path.join(self.out, "gen", f"{cell}.json")) for cell in self.drawn]
        found += [(cell, os.path.join(ROOT, "build", "gen", f"{cell}.json")) for cell in library_cells()]
        for cell, path in found:
            with open(path) as handle:
                yield cell, json.load(handle)

    def test_within_work_limits(self):
        settings = solver_settings()
        for cell, record in self.records():
            with self.subTest(cell=cell):
                self.assertEqual(limit_faults(record, settings), [])

    def test_near_limit_rows(self):
        near = {cell for cell, record in self.records() if record.get("near_limit")}
        self.assertEqual(pending_near_limit(), near)

    def test_limit_one_step_either_side(self):
        spent = self.record("th22_frozen")["work"]
        with open(os.path.join(ROOT, "tech", "slate.toml")) as handle:
            text = handle.read()
        line = f"cell_limit = {solver_settings()['cell_limit']}"
        self.assertIn(line, text)
        for limit, holds in ((spent + STEP, True), (spent - STEP, False)):
            with self.subTest(limit=limit):
                folder = tempfile.mkdtemp(prefix="limit.", dir=self.out)
                tech = os.path.join(folder, "slate.toml")
                with open(tech, "w") as handle:
                    handle.write(text.replace(line, f"cell_limit = {limit:.6f}"))
                done = outcome([SLATEGEN, "--python", sys.executable, "--tech", tech, "--out", folder,
                                "tests/cases/th22_frozen.spice"])
                self.assertEqual(done.returncode == 0, holds, done.stdout + done.stderr)
                if not holds:
                    self.assertIn("past its limit", done.stderr)


class Settings(unittest.TestCase):
    """[held_contacts] of the template against the schematics that the project draws."""

    def test_settings_name_the_schematics(self):
        with open(os.path.join(ROOT, "tech", "slate.toml"), "rb") as handle:
            settings = set(tomllib.load(handle)["held_contacts"])
        placed = set()
        for folder in ("cells", "study", os.path.join("study", "forms"), os.path.join("tests", "cases")):
            for name in os.listdir(os.path.join(ROOT, folder)):
                if not name.endswith(".spice"):
                    continue
                with open(os.path.join(ROOT, folder, name)) as handle:
                    text = handle.read()
                subcircuit = re.search(r"(?im)^\.subckt\s+(\S+)", text)
                if subcircuit and re.search(r"(?im)^x\S*\s.*sky130_fd_pr__[np]fet_01v8", text):
                    placed.add(subcircuit.group(1))
        self.assertTrue({"th22_1", "th23_1", "th22_frozen", "study_th22_1_centred"} <= placed)
        self.assertEqual(settings - placed, set(), "settings for cells that no schematic draws")
        self.assertEqual(placed - settings, set(), "schematics with devices and no setting")


class ListedMisses(unittest.TestCase):
    """The reading of gen:case rows, on lists written here."""

    def misses(self, text):
        with tempfile.NamedTemporaryFile("w", suffix=".pending", delete=False) as handle:
            handle.write(text)
        self.addCleanup(os.remove, handle.name)
        return listed_misses(handle.name)

    def test_rows(self):
        text = "# head\ngen:case:th23w2_folded_ratio\tnot drawn\ngen:width:th33_1\t12 sites\n"
        self.assertEqual(self.misses(text), {"th23w2_folded_ratio"})

    def test_garbled_row_fails(self):
        for row in ("gen:case:th23w2_folded_ratio\n", "gen:case:\tno name\n", "gen:case:x y\treason\n"):
            with self.subTest(row=row), self.assertRaises(AssertionError):
                self.misses(row)

    def test_missing_list_fails(self):
        with self.assertRaises(FileNotFoundError):
            listed_misses(os.path.join(tempfile.gettempdir(), "no_such.pending"))


class LimitFaults(unittest.TestCase):
    """The reading of a record against the limits, on records written here."""

    SETTINGS = {"cell_limit": 120.0}

    def record(self, **changes):
        solve = {"model": "c/place/w3/a0", "status": "OPTIMAL", "work": 1.0, "limit": 20.0}
        solve.update(changes.pop("solve", {}))
        return {"cell": "c", "work": 1.0, "solves": [solve, {"result": {"width": 3}}], **changes}

    def test_within(self):
        self.assertEqual(limit_faults(self.record(work=120.0), self.SETTINGS), [])

    def test_just_past_the_cell_limit(self):
        self.assertEqual(len(limit_faults(self.record(work=120.001), self.SETTINGS)), 1)

    def test_solve_just_past_its_limit(self):
        self.assertEqual(len(limit_faults(self.record(solve={"work": 20.001}), self.SETTINGS)), 1)

    def test_undecided_solve(self):
        for status in ("UNKNOWN", "FEASIBLE"):
            self.assertEqual(len(limit_faults(self.record(solve={"status": status}), self.SETTINGS)), 1)

    def test_failed_build(self):
        self.assertIn("failed", limit_faults(self.record(failed="c: no routable layout"), self.SETTINGS)[0])

    def test_recorded_search_past_its_limits(self):
        search = self.record(work=120.001)
        self.assertEqual(limit_faults(self.record(recorded={"work": 120.0, "solves": search["solves"]}), self.SETTINGS), [])
        self.assertEqual(len(limit_faults(self.record(recorded=search), self.SETTINGS)), 1)
        undecided = self.record(solve={"status": "UNKNOWN"})
        self.assertIn("recorded search", limit_faults(self.record(recorded=undecided), self.SETTINGS)[0])

    def test_garbled_record(self):
        with self.assertRaises(KeyError):
            limit_faults({"cell": "c", "solves": []}, self.SETTINGS)
        with self.assertRaises(KeyError):
            limit_faults(self.record(recorded={"solves": []}), self.SETTINGS)


if __name__ == "__main__":
    unittest.main()
