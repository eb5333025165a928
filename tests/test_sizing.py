"""Tests for the sizing bench (benches/sizing.py) on the schematics."""

import os
import re
import subprocess
import sys
import unittest

import numpy

from tests.common import ROOT, TextFiles

sys.path.insert(0, os.path.join(ROOT, "benches"))
import search  # noqa: E402
import sizing  # noqa: E402

CELLS = os.path.join(ROOT, "cells")
MODELS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def move(threshold=None, delay=None, rises=None):
    return {"threshold": threshold, "delay": delay, "output_rises": rises}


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


class SearchTest(unittest.TestCase):
    def test_zero_crossing_in_both_orders(self):
        # -0.1 at 1.0 um and +0.3 at 2.0 um cross a quarter of the way
        self.assertEqual(search.zero_crossing([1.0, 2.0], [-0.1, 0.3], 0.01), 1.25)
        self.assertEqual(search.zero_crossing([1.0, 2.0], [0.3, -0.1], 0.01), 1.75)
        # no sign change: the least magnitude
        self.assertEqual(search.zero_crossing([1.0, 1.5, 2.0], [0.3, 0.1, 0.2], 0.01), 1.5)

    def test_avoided_span(self):
        self.assertEqual(search.allowed(1.10, [1.105, 1.18]), 1.10)
        self.assertEqual(search.allowed(1.11, [1.105, 1.18]), 1.105)
        self.assertEqual(search.allowed(1.15, [1.105, 1.18]), 1.18)
        self.assertEqual(search.allowed(1.18, [1.105, 1.18]), 1.18)

    def test_widths_written(self):
        text = ".subckt th12_1 A B VGND VNB VPB VPWR Z\nXPA ZN A PB VPB sky130_fd_pr__pfet_01v8 w=1.05 l=0.15\n.ends\n"
        out = search.with_widths(text, "th12_1", "cand_th12_1_0", {"XPA": 1.48})
        self.assertIn(".subckt cand_th12_1_0 A B", out)
        self.assertIn("w=1.48 l=0.15", out)


class ShippedWidthsTest(unittest.TestCase):
    """Each schematic has the widths that doc/sizing.rst gives for its version."""

    def doc_widths(self):
        with open(os.path.join(ROOT, "doc", "sizing_figures.rst")) as handle:
            text = handle.read()
        found = {}
        parts = re.split(r"(?m)^(\w+)\n-+\n", text)
        for cell, body in zip(parts[1::2], parts[2::2]):
            table = body.split("\n\n.. list-table::", 1)[0]
            rows = re.findall(r"(?m)^   \* - (\w+)\n     - ([\d.]+)\n     - ([\d.]+)$", table)
            found[cell] = {device: {"ratio": float(ratio), "centred": float(centred)} for device, ratio, centred in rows}
        return found

    def test_schematics_match_the_study(self):
        documented = self.doc_widths()
        shipped = sizing.choices()
        self.assertEqual(sorted(documented), sorted(shipped))
        for cell, ships in shipped.items():
            for version, name in sizing.version_cells(cell, ships).items():
                folder = "cells" if name == cell else "study"
                with open(os.path.join(ROOT, folder, f"{name}.spice")) as handle:
                    drawn = search.devices(handle.read())
                self.assertEqual(sorted(drawn), sorted(documented[cell]), name)
                for device, width in drawn.items():
                    self.assertAlmostEqual(width, documented[cell][device][version], places=3, msg=f"{name} {device}")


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
