"""Tests for the sizing bench (benches/sizing.py) on the schematics."""

import json
import os
import re
import subprocess
import sys
import tomllib
import types
import unittest
from unittest import mock

import numpy

from tests.common import ROOT, SLATEGEN, TextFiles, run

sys.path.insert(0, os.path.join(ROOT, "benches"))
import search  # noqa: E402
import sizing  # noqa: E402
from char.gates import GATES  # noqa: E402

CELLS = os.path.join(ROOT, "cells")
MODELS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def move(threshold=None, delay=None, rises=None):
    return {"threshold": threshold, "delay": delay, "output_rises": rises}


def floor_shortfall(text, output, inverter, drive):
    """Output devices narrower than the drive floor, or a note that there are none."""
    floor = search.drive_floor(text, output, inverter, drive)
    if not floor:
        return ["no output device"]
    widths = search.devices(text)
    return [device for device, least in sorted(floor.items()) if widths[device] < least - 1e-9]


class FiguresTest(unittest.TestCase):
    def test_worst_threshold_in_both_orders(self):
        low, high = move(threshold=0.885), move(threshold=0.930)
        self.assertAlmostEqual(sizing.threshold_error([low, high], 1.8), 0.030)
        self.assertAlmostEqual(sizing.threshold_error([high, low], 1.8), 0.030)

    def test_delay_mismatch_by_hand(self):
        # means 100 ps and 80 ps: 20 over 90 is 22.22 %
        slow_rise = [move(delay=90e-12, rises=True), move(delay=110e-12, rises=True), move(delay=80e-12, rises=False)]
        slow_fall = [move(delay=80e-12, rises=True), move(delay=100e-12, rises=False)]
        self.assertAlmostEqual(sizing.delay_mismatch(slow_rise)[0], 22.2222, places=3)
        self.assertAlmostEqual(sizing.delay_mismatch(slow_fall)[0], 22.2222, places=3)
        with self.assertRaises(sizing.MeasureError):
            sizing.delay_mismatch([move(delay=80e-12, rises=True)])

    def test_completing_side_states(self):
        found = sorted(move.describe() for move in sizing.transitions(sizing.GATES["th23w2_1"]))
        self.assertEqual(found, [
            "A falling with B=0, C=0",
            "A rising with B=0, C=0",
            "A rising with B=0, C=1",
            "A rising with B=1, C=0",
            "B falling with A=0, C=0",
            "B rising with A=0, C=1",
            "C falling with A=0, B=0",
            "C rising with A=0, B=1",
        ])
        self.assertEqual(len(sizing.transitions(sizing.GATES["inv_1"])), 2)

    def test_gain_levels(self):
        # flat, then a slope of -2 from 0.7 V to 1.6 V, then flat
        vin = numpy.linspace(0, 1.8, 1801)
        vout = numpy.clip(1.8 - 2 * (vin - 0.7), 0, 1.8)
        vil, vih, vol, voh = sizing.levels(vin, vout)
        self.assertAlmostEqual(vil, 0.7, delta=0.002)
        self.assertAlmostEqual(vih, 1.6, delta=0.002)
        self.assertEqual((vol, voh), (0.0, 1.8))
        with self.assertRaises(sizing.MeasureError):
            sizing.levels(vin, numpy.full(len(vin), 1.8))


class SearchTest(TextFiles, unittest.TestCase):
    fingers = search.Fingers()

    def test_finger_limits_of_the_template(self):
        self.assertEqual(self.fingers.limit, {"n": 0.65, "p": 1.105})
        self.assertEqual(self.fingers.spans("n", 2), [(0.42, 0.65), (0.84, 1.3)])
        self.assertEqual(self.fingers.spans("p", 2), [(0.42, 2.21)])
        with self.assertRaises(sizing.MeasureError):
            search.Fingers(self.write("slate.toml", "[grid]\nstep = 0.005\n"))

    def test_every_width_the_search_may_choose_folds(self):
        for kind in ("n", "p"):
            for most in (1, 2):
                top = self.fingers.spans(kind, most)[-1][1]
                chosen = set()
                for points in range(2, 12):
                    for low in numpy.arange(0.42, top, 0.035):
                        chosen.update(self.fingers.sweep(kind, most, (low, top), points))
                        chosen.update(self.fingers.sweep(kind, most, (0.42, low), points))
                for width in chosen:
                    self.assertIn(self.fingers.count(width, kind), range(1, most + 1), f"{kind} {width}")

    def test_widths_between_one_and_two_fingers(self):
        # 0.655 to 0.835 um of NMOS is neither one finger nor two of 0.42 um
        self.assertEqual([self.fingers.count(width, "n") for width in (0.65, 0.655, 0.835, 0.84)], [1, None, None, 2])
        self.assertEqual(self.fingers.snap(0.70, "n", 2), 0.65)
        self.assertEqual(self.fingers.snap(0.80, "n", 2), 0.84)
        self.assertEqual(self.fingers.snap(0.80, "n", 1), 0.65)
        self.assertEqual(self.fingers.count(0.4225, "n"), None)

    def test_the_generator_folds_the_same(self):
        inverter = ".subckt {name} A VGND VNB VPB VPWR Y\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={n} l=0.15\nXP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w={p} l=0.15\n.ends\n"
        template = search.candidate_template(self.folder.name, search.held_setting("inv_1"), ["fold_edges", "fold_gap"])
        edges = self.write("fold_edges.spice", inverter.format(name="fold_edges", n=0.84, p=2.21))
        gap = self.write("fold_gap.spice", inverter.format(name="fold_gap", n=0.70, p=1.105))
        run([SLATEGEN, "--python", sys.executable, "--tech", template, "--out", self.folder.name, edges])
        with self.assertRaisesRegex(AssertionError, "XN is 0.700 um wide"):
            run([SLATEGEN, "--python", sys.executable, "--tech", template, "--out", self.folder.name, gap])
        self.assertEqual((self.fingers.count(0.84, "n"), self.fingers.count(2.21, "p"), self.fingers.count(0.70, "n")), (2, 2, None))

    def test_rank_in_both_orders(self):
        # inside the aim the faster wins, outside it the nearer
        fast, slow = (2.0, 300.0), (1.0, 400.0)
        self.assertLess(search.rank(fast, 3.0), search.rank(slow, 3.0))
        self.assertLess(search.rank(fast, 3.0), search.rank((3.5, 250.0), 3.0))
        near, far = (3.2, 500.0), (4.0, 200.0)
        self.assertLess(search.rank(near, 3.0), search.rank(far, 3.0))
        self.assertLess(search.rank((12.0, None), 15.0), search.rank((14.0, None), 15.0))
        # a fold costs sites, so one finger wins inside the aim
        self.assertLess(search.rank(slow, 3.0, 1), search.rank(fast, 3.0, 2))
        self.assertLess(search.rank(near, 3.0, 2), search.rank(far, 3.0, 1))

    def test_shift_moves_the_schematic_onto_the_drawn(self):
        schematic = {"ar_b1": {"threshold": 0.88, "delay": 100e-12}, "af_b0": {"threshold": 0.91, "delay": 150e-12}}
        drawn = {"ar_b1": {"threshold": 0.895, "delay": 160e-12}, "af_b0": {"threshold": 0.90, "delay": 210e-12}}
        moved = search.predicted(schematic, search.shift_of(drawn, schematic))
        for label in drawn:
            self.assertAlmostEqual(moved[label]["threshold"], drawn[label]["threshold"])
            self.assertAlmostEqual(moved[label]["delay"], drawn[label]["delay"])

    def test_choice_when_none_meets_the_row(self):
        high, low = {"extracted": 31.0}, {"extracted": 24.5}
        self.assertEqual(search.choose([high, low], 20), (low, False))
        self.assertEqual(search.choose([low, high], 20), (low, False))
        met, later = {"extracted": 19.9}, {"extracted": 12.0}
        self.assertEqual(search.choose([high, met, later], 20), (met, True))
        self.assertEqual(search.choose([{"extracted": 20.1}], 20)[1], False)
        failed = {"failed": "slategen failed"}
        self.assertEqual(search.choose([failed, high, low], 20), (low, False))
        for records in ([], [failed]):
            with self.assertRaises(sizing.MeasureError):
                search.choose(records, 20)

    def test_folds_only_after_a_drawn_miss(self):
        unmet = StubSearch(extracted=[25.0, 23.0, 21.0], predicted=30.0)
        result = unmet.run()
        self.assertEqual([record["fingers"] for record in unmet.drawn], [1, 2, 2])
        self.assertFalse(result["meets"])
        self.assertAlmostEqual(result["chosen"]["extracted"], 21.0)
        met = StubSearch(extracted=[25.0, 19.0, 5.0], predicted=30.0)
        result = met.run()
        self.assertEqual((len(met.drawn), result["meets"]), (2, True))
        self.assertAlmostEqual(result["chosen"]["extracted"], 19.0)
        # a sizing the generator cannot draw ends the version with what was measured
        undrawn = StubSearch(extracted=[25.0, None, 5.0], predicted=30.0)
        result = undrawn.run()
        self.assertEqual((len(undrawn.drawn), result["meets"], "failed" in undrawn.drawn[1]), (2, False, True))
        self.assertAlmostEqual(result["chosen"]["extracted"], 25.0)

    def test_a_finished_run_is_read_back_only_for_its_own_netlist(self):
        netlist = self.write("cand.spice", "* no subcircuit, so a real run fails\n")
        driver = self.write("driver.spice", "* the driver\n")
        folder = os.path.join(self.folder.name, "run")
        os.makedirs(folder)
        kept = {"ar": {"threshold": 0.9}}
        key = {"netlists": ["* no subcircuit, so a real run fails\n", "* the driver\n"], "version": "centred", "config": {"vdd": 1.8}}
        with open(os.path.join(folder, "figures.json"), "w") as handle:
            json.dump({"key": key, "figures": kept}, handle)
        self.assertEqual(search.measure_one("th22_1", netlist, "cand", "centred", {"vdd": 1.8}, folder, driver), kept)

        # another version, setting, driver or netlist runs again, and these fail
        for version, config in (("ratio", {"vdd": 1.8}), ("centred", {"vdd": 1.6})):
            with self.assertRaises(sizing.MeasureError):
                search.measure_one("th22_1", netlist, "cand", version, config, folder, driver)
        self.write("driver.spice", "* another driver\n")
        with self.assertRaises(sizing.MeasureError):
            search.measure_one("th22_1", netlist, "cand", "centred", {"vdd": 1.8}, folder, driver)

    def test_a_run_it_wrote_is_read_back(self):
        netlist = self.write("cand.spice", ".subckt cand A VGND VNB VPB VPWR Z\n.ends\n")
        driver = self.write("driver.spice", ".subckt inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
        folder = os.path.join(self.folder.name, "written")
        os.makedirs(folder)
        move = {"transition": types.SimpleNamespace(label=lambda: "AR"), "threshold": 0.9}
        header = mock.patch.object(search.sizing, "model_header", return_value="")
        with header, mock.patch.object(search.sizing, "measure", return_value={"c": [move]}) as first:
            figures = search.measure_one("th22_1", netlist, "cand", "centred", {"vdd": 1.8}, folder, driver)
        self.assertEqual((first.call_count, figures), (1, {"ar": {"threshold": 0.9}}))
        # the second call reads the record back and runs nothing
        with header, mock.patch.object(search.sizing, "measure", side_effect=AssertionError("ran again")):
            self.assertEqual(search.measure_one("th22_1", netlist, "cand", "centred", {"vdd": 1.8}, folder, driver), figures)

    def test_trim_keeps_only_the_folds_that_the_aim_needs(self):
        # XPA back on one finger costs 6 mV and leaves the aim, XPB costs 1 mV and stays inside
        for order in (["XPA", "XPB"], ["XPB", "XPA"]):
            stub = TrimStub(order)
            widths, best = stub.trim({"XPA": 2.0, "XPB": 2.0}, (12.0, None), {}, 15.0)
            self.assertEqual(widths, {"XPA": 2.0, "XPB": 1.105}, order)
            self.assertAlmostEqual(best[0], 13.0)

    def test_trim_leaves_a_floor_of_two_fingers(self):
        stub = TrimStub(["XPA", "XPB"])
        stub.least = {"XPA": 1, "XPB": 2}
        widths, _ = stub.trim({"XPA": 2.0, "XPB": 2.0}, (12.0, None), {}, 15.0)
        self.assertEqual(widths, {"XPA": 2.0, "XPB": 2.0})

    def test_output_stage_keeps_the_drive_of_inv_1(self):
        inverter = {"n": 0.42, "p": 1.07}
        text = ("XNZ Z ZN VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
                "XPZ VPWR ZN Z VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15\n"
                "XNHZ NH Z VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n")
        self.assertEqual(search.drive_floor(text, "Z", inverter), {"XNZ": 0.42, "XPZ": 1.07})
        self.assertEqual(search.drive_floor(text, "Y", inverter), {})
        self.assertEqual(search.inverter_widths(), inverter)

    def test_drive_comes_from_the_name(self):
        self.assertEqual([sizing.drive(cell) for cell in ("inv_1", "inv_2", "buf_2", "th23w2_1")], [1, 2, 2, 1])
        for garbled in ("inv", "inv_0", "inv_x2", "inv_2_", ""):
            with self.assertRaises(sizing.MeasureError, msg=garbled):
                sizing.drive(garbled)

    def test_floor_scales_with_the_drive(self):
        inverter = {"n": 0.42, "p": 1.07}
        text = ("XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n"
                "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.14 l=0.15\n")
        self.assertEqual(search.drive_floor(text, "Y", inverter, 2), {"XN": 0.84, "XP": 2.14})
        self.assertEqual(search.drive_floor(text, "Y", inverter, 1), {"XN": 0.42, "XP": 1.07})

    def test_every_drive_2_version_keeps_the_floor(self):
        inverter = search.inverter_widths()
        checked = 0
        for cell in sizing.choices():
            if sizing.drive(cell) < 2:
                continue
            paths = [os.path.join(CELLS, f"{cell}.spice")] + [os.path.join(ROOT, "study", f"study_{cell}_{version}.spice") for version in ("ratio", "centred")]
            for path in filter(os.path.isfile, paths):
                with open(path) as handle:
                    text = handle.read()
                shortfall = floor_shortfall(text, GATES[cell].output, inverter, sizing.drive(cell))
                self.assertEqual(shortfall, [], path)
                checked += 1
        # the shipped and the study version of inv_2 and buf_2
        self.assertEqual(checked, 4)

    def test_a_device_under_the_floor_is_found(self):
        inverter = {"n": 0.42, "p": 1.07}
        for width, short in ((0.835, ["XN"]), (0.84, [])):
            text = (f"XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={width} l=0.15\n"
                    "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.14 l=0.15\n")
            self.assertEqual(floor_shortfall(text, "Y", inverter, 2), short, width)
        self.assertEqual(floor_shortfall("", "Y", inverter, 2), ["no output device"])

    def test_a_floor_of_two_fingers_starts_on_two(self):
        with open(os.path.join(ROOT, "study", "search.toml"), "rb") as handle:
            plans = tomllib.load(handle)
        plan = dict(plans["search"], **plans["inv_2"])
        found = search.Search("inv_2", plan, "ratio", {}, "unused", None, search.Fingers(), None)
        self.assertEqual(found.least, {"XN": 2, "XP": 2})
        self.assertEqual(found.start(1), {"XN": 0.84, "XP": 2.14})

        # one finger cannot hold the floor
        with self.assertRaises(sizing.MeasureError):
            search.Search("inv_2", dict(plan, fingers=1), "ratio", {}, "unused", None, search.Fingers(), None)

    def test_row_limits_are_the_locked_ones(self):
        self.assertEqual(search.row_limit("th23w2_1", "centred"), 20)
        self.assertEqual(search.row_limit("inv_1", "centred"), 10)
        self.assertEqual(search.row_limit("th22_1", "ratio"), 5)
        with self.assertRaises(sizing.MeasureError):
            search.row_limit("nokit_1", "ratio")

    def test_drawn_with_the_other_setting_where_its_own_draws_nothing(self):
        tried = []

        def draw(schematic, name, folder, template):
            with open(template) as handle:
                setting = re.search(rf'(?m)^{name} = "(\w+)"', handle.read()).group(1)
            tried.append(setting)
            if setting in refused:
                raise sizing.MeasureError(f"slategen failed with held contacts {setting}")
            return os.path.join(folder, "cell.spice"), 17

        original = search.draw
        self.addCleanup(setattr, search, "draw", original)
        search.draw = draw
        for cell, refused, expected in (("th23w2_1", {"refused"}, ["refused", "allowed"]), ("th22_1", {"allowed"}, ["allowed", "refused"])):
            tried.clear()
            _, sites, held, out = search.draw_either("cand.spice", "cand", self.folder.name, cell)
            self.assertEqual((tried, sites, held, os.path.basename(out)), (expected, 17, expected[1], expected[1]))
        refused = {"refused", "allowed"}
        with self.assertRaisesRegex(sizing.MeasureError, "held contacts refused: .*; held contacts allowed: "):
            search.draw_either("cand.spice", "cand", self.folder.name, "th23w2_1")
        with self.assertRaises(sizing.MeasureError):
            search.held_setting("nokit_1")

    def test_widths_file_keeps_the_units_not_searched(self):
        kept = self.write("widths.toml", "# header\n\n[inv_1.centred]\nmeets = true\n\n[th12_1.ratio]\nmeets = false\n")
        blocks = search.kept_units(kept, {"th12_1"})
        self.assertEqual(blocks, {"inv_1.centred": "[inv_1.centred]\nmeets = true"})
        self.assertEqual(search.kept_units(os.path.join(self.folder.name, "absent.toml"), {"th12_1"}), {})
        record = {"widths": {"XP": 1.2}, "sites": 9, "held": "allowed", "predicted": 3.0, "aim": 5.0, "schematic": 3.1, "extracted": 4.0,
                  "candidates": 4, "fingers": 2}
        result = {"unit": "th12_1", "version": "ratio", "meets": True, "chosen": record, "drawn": [record], "candidates": 4}
        text = search.widths_file([result], blocks)
        self.assertLess(text.index("[inv_1.centred]"), text.index("[th12_1.ratio]"))
        parsed = tomllib.loads(text)
        self.assertEqual((parsed["th12_1"]["ratio"]["held"], parsed["th12_1"]["ratio"]["XP"], parsed["inv_1"]["centred"]["meets"]), ("allowed", 1.2, True))
        self.assertIn("# 1 9 allowed 2 5.00 3.00 3.10 4.00", text)

    def test_widths_written(self):
        text = ".subckt th12_1 A B VGND VNB VPB VPWR Z\nXPA ZN A PB VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15\n.ends\n"
        out = search.with_widths(text, "th12_1", "cand_th12_1_0", {"XPA": 1.48})
        self.assertIn(".subckt cand_th12_1_0 A B", out)
        self.assertIn("w=1.48 l=0.15", out)
        self.assertEqual(search.kinds(out), {"XPA": "p"})


class TrimStub(search.Search):
    """A search whose schematic error grows by a set step for each device on one finger."""

    def __init__(self, order):
        self.fingers = search.Fingers()
        self.kinds = {"XPA": "p", "XPB": "p"}
        self.least = {"XPA": 1, "XPB": 1}
        self.order = order
        self.version, self.config, self.trace = "centred", {"vdd": 1.8}, []

    def schematic(self, widths):
        error = 12.0 + 6.0 * (widths["XPA"] <= 1.105) + 1.0 * (widths["XPB"] <= 1.105)
        return {"ar": {"threshold": 0.9 + error / 1000}}


class StubSearch(search.Search):
    """A search whose sweeps and drawings are given, for the order of its stages."""

    def __init__(self, extracted, predicted):
        self.plan = {"refinements": len(extracted), "fingers": 2}
        self.version, self.limit, self.guard = "centred", 20, 5.0
        self.config = {"vdd": 1.8}
        self.unit, self.drawn, self.trace, self.count = "stub", [], [], 0
        self.extracted = list(extracted)
        self.value = predicted

    def start(self, most):
        return {"XP": 1.0}

    def descend(self, widths, most, shift, aim):
        return dict(widths, XP=most * 1.0), (self.value, None)

    def trim(self, widths, best, shift, aim):
        return widths, best

    def refine(self, number, widths):
        if self.extracted[number - 1] is None:
            raise sizing.MeasureError("slategen failed")
        error = self.extracted[number - 1] / 1000
        return {"ar": {"threshold": 0.9 + error}}, {"ar": {"threshold": 0.9}}, 10, "refused"


class ShippedWidthsTest(unittest.TestCase):
    """Each schematic has the widths that doc/sizing.rst gives for its version."""

    def doc_widths(self):
        with open(os.path.join(ROOT, "doc", "sizing_figures.rst")) as handle:
            text = handle.read()
        found = {}
        parts = re.split(r"(?m)^(\w+)(?: \(not shipped\))?\n-+\n", text)
        for unit, body in zip(parts[1::2], parts[2::2]):
            table = body.split("\n\n.. list-table::", 1)[0]
            rows = re.findall(r"(?m)^   \* - (\w+)\n     -(?: ([\d.]+))?\n     -(?: ([\d.]+))?$", table)
            found[unit] = {device: {version: float(width) for version, width in (("ratio", ratio), ("centred", centred)) if width}
                           for device, ratio, centred in rows}
        return found

    def compare(self, path, documented, version):
        with open(path) as handle:
            drawn = search.devices(handle.read())
        self.assertEqual(sorted(drawn), sorted(device for device, widths in documented.items() if version in widths), path)
        for device, width in drawn.items():
            self.assertAlmostEqual(width, documented[device][version], places=3, msg=f"{path} {device}")

    def test_schematics_match_the_study(self):
        documented = self.doc_widths()
        shipped = sizing.choices()
        self.assertEqual(sorted(unit for unit in documented if unit in GATES), sorted(shipped))
        for cell, ships in shipped.items():
            for version, name in sizing.version_cells(cell, ships).items():
                folder = "cells" if name == cell else "study"
                self.compare(os.path.join(ROOT, folder, f"{name}.spice"), documented[cell], version)

    def test_forms_match_the_study(self):
        documented = self.doc_widths()
        forms = sorted(os.listdir(os.path.join(ROOT, "study", "forms")))
        self.assertTrue(forms)
        for name in forms:
            unit, version = re.fullmatch(r"study_(\w+)_(ratio|centred)\.spice", name).groups()
            self.compare(os.path.join(ROOT, "study", "forms", name), documented[unit], version)

    def test_rows_left_unmet_are_pending(self):
        # a searched sizing that ships or stays in the study and misses its row keeps a pending row
        with open(os.path.join(ROOT, "study", "widths.toml"), "rb") as handle:
            found = tomllib.load(handle)
        with open(os.path.join(ROOT, "signoff", "pending")) as handle:
            pending = {line.split("\t")[0] for line in handle if line.strip() and not line.startswith("#")}
        checked = 0
        for cell, ships in sizing.choices().items():
            for version, name in sizing.version_cells(cell, ships).items():
                folder = "cells" if name == cell else "study"
                with open(os.path.join(ROOT, folder, f"{name}.spice")) as handle:
                    drawn = search.devices(handle.read())
                entry = found[cell][version]
                if any(abs(width - entry[device]) > 1e-6 for device, width in drawn.items()):
                    continue
                checked += 1
                if not entry["meets"]:
                    self.assertIn(f"slate:spec:study_{cell}_{search.FIGURE[version]}", pending)
        self.assertGreater(checked, 0)


class BenchTest(TextFiles, unittest.TestCase):
    """The bench on schematics, with one cell whose output never moves."""

    def schematic(self, cell, name=None, stuck=False):
        with open(os.path.join(CELLS, f"{cell}.spice")) as handle:
            text = handle.read()
        if name:
            text = re.sub(rf"(?m)^\.subckt {cell}\b", f".subckt {name}", text)
        if stuck:
            text = re.sub(r"(?m)^XPZ .*$", "RZ Z VGND 1", text)
        return text

    def test_stuck_output_voids_its_own_cell(self):
        netlist = self.write("cells.spice", self.schematic("inv_1") + self.schematic("th12_1", stuck=True))
        study = self.write("study.spice", self.schematic("inv_1", "study_inv_1_centred") + self.schematic("th12_1", "study_th12_1_centred", stuck=True))
        header = self.write("header.spice", f".lib {MODELS} tt\n.temp 25\n.include \"{study}\"\n")
        done = subprocess.run(
            [sys.executable, os.path.join(ROOT, "benches", "sizing.py"), "--cells", "inv_1", "th12_1"],
            capture_output=True, text=True, cwd=ROOT,
            env={**os.environ, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": self.folder.name, "SIGNOFF_VDD": "1.8"},
        )
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
        self.assertEqual(figures["th12_1_ratio_delay_mismatch_pct"], "failed")
        self.assertEqual(figures["th12_1_centred_threshold_error_mv"], "failed")
        self.assertLess(float(figures["inv_1_ratio_delay_mismatch_pct"]), 5)
        self.assertLess(float(figures["inv_1_centred_threshold_error_mv"]), 10)
        self.assertIn("th12_1", done.stderr)

    def test_ramp_against_dc_sweep(self):
        netlist = os.path.join(CELLS, "inv_1.spice")
        config = sizing.settings()
        text = self.schematic("inv_1")
        pins = {"inv_1": sizing.ports(text, "inv_1")}
        header = f".lib {MODELS} tt\n.temp 25\n"
        ramp = sizing.measure(sizing.GATES["inv_1"], {"lib": "inv_1"}, pins, pins["inv_1"], header, [netlist], self.folder.name, 1.8, config, delays=False)

        deck = self.write("dc.sp", "\n".join([
            "* inverter threshold by a DC sweep",
            header.strip(),
            f'.include "{netlist}"',
            "vdd vpwr 0 1.8",
            "vin a 0 0",
            "x1 a 0 0 vpwr vpwr y inv_1",
            ".dc vin 0 1.8 0.0002",
            ".meas dc vm find v(a) when v(y)=0.9",
            ".end",
        ]) + "\n")
        done = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=self.folder.name)
        found = re.search(r"(?m)^vm\s*=\s*(\S+)", done.stdout)
        self.assertIsNotNone(found, done.stdout[-2000:])
        for entry in ramp["lib"]:
            self.assertAlmostEqual(entry["threshold"], float(found.group(1)), delta=0.002)


if __name__ == "__main__":
    unittest.main()
