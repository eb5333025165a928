"""The bounds include of the decks, the second sources of their figures, and the abutted row."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

from tests.common import MAGICRC, OUTPUT, ROOT, run
from tests.test_extract import subcircuit

sys.path.insert(0, os.path.join(ROOT, "benches"))

import crosscheck  # noqa: E402
import limits  # noqa: E402
from char import liberty  # noqa: E402
from char.ngspice import MeasureError  # noqa: E402

BOUNDS = """
[[spec]]
name = "inv_vm"
figure = "inv_vtc.vm"
min = 0.42
max = 0.55

[[spec]]
name = "inv_gain"
figure = "inv_vtc.gain"
min = 6
"""

TABLE = """library (t) {
  cell (c) {
    pin (Y) {
      timing () {
        cell_rise (t) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("10, 20", "30, 40");
        }
      }
    }
  }
}
"""

MODELS = """* two bins
.subckt sky130_fd_pr__pfet_01v8 d g s b
.model pshort_model.1 pmos
+ lmin = 1.5e-7 lmax = 1e-6 wmin = 4.2e-7 wmax = 1e-6
+ jss = 1e-5 jsws = 1e-10 njs = 1.3 xtis = 5 tnom = 30
.model pshort_model.2 pmos
+ lmin = 1.5e-7 lmax = 1e-6 wmin = 1e-6 wmax = 7e-6
+ jss = 2e-5 jsws = 8e-10 njs = 1.4 xtis = 5 tnom = 30
.ends
"""


class LimitsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = os.path.join(self.folder.name, "limits.toml")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_every_bound(self):
        self.assertEqual(limits.bounds(self.write(BOUNDS)),
                         [("inv_vm_min", 0.42), ("inv_vm_max", 0.55), ("inv_gain_min", 6)])

    def test_written_with_its_generator(self):
        out = os.path.join(self.folder.name, "limits.spice")
        run([sys.executable, "benches/limits.py", self.write(BOUNDS), "--out", out])
        with open(out) as handle:
            lines = handle.read().splitlines()
        self.assertIn("benches/limits.py", lines[0])
        self.assertEqual(lines[1:], [".csparam inv_vm_min = 0.42", ".csparam inv_vm_max = 0.55", ".csparam inv_gain_min = 6"])

    def test_refused(self):
        cases = {
            "missing": None,
            "garbled": "[[spec]\nname = ",
            "no rows": "kind = \"cells\"\n",
            "no bound": "[[spec]]\nname = \"inv_vm\"\n",
            "bad name": "[[spec]]\nname = \"inv-vm\"\nmin = 1\n",
            "text bound": "[[spec]]\nname = \"inv_vm\"\nmin = \"0.4\"\n",
        }
        for label, text in cases.items():
            with self.subTest(label):
                path = self.write(text) if text is not None else os.path.join(self.folder.name, "absent.toml")
                with self.assertRaises(limits.LimitsError):
                    limits.bounds(path)
        done = subprocess.run([sys.executable, "benches/limits.py", os.path.join(self.folder.name, "absent.toml"), "--out",
                               os.path.join(self.folder.name, "out.spice")], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertFalse(os.path.exists(os.path.join(self.folder.name, "out.spice")))


class PrintedTest(unittest.TestCase):
    def test_names_and_measure_lines(self):
        text = "rail_high = 1\nsteepest            =  1.161887e+01 at=  8.750000e-01\nv(y) = 1.8\nother = 3\n"
        self.assertEqual(crosscheck.printed(text, ["rail_high", "steepest"]), {"rail_high": 1.0, "steepest": 11.61887})

    def test_refused(self):
        cases = {
            "missing": ("rail_high = 1\n", ["rail_low"]),
            "garbled": ("rail_low = failed\n", ["rail_low"]),
            "not finite": ("rail_low = nan\n", ["rail_low"]),
            "two values": ("vm = 0.49\nvm = 0.51\n", ["vm"]),
        }
        for label, (text, names) in cases.items():
            with self.subTest(label), self.assertRaises(MeasureError):
                crosscheck.printed(text, names)

    def test_repeated_value(self):
        self.assertEqual(crosscheck.printed("vm = 0.5\nvm = 0.5\n", ["vm"]), {"vm": 0.5})

    def test_unknown_corner_and_section_fail(self):
        self.assertEqual(crosscheck.corner("ss")["temp"], 100)
        with self.assertRaises(MeasureError):
            crosscheck.corner("nokit")
        with self.assertRaises(MeasureError):
            crosscheck.sizing.settings(crosscheck.TECH, "nokit")

    def test_unknown_bench_fails(self):
        with self.assertRaises(MeasureError):
            crosscheck.bench("nokit_bench", ["vm"], "tt")


class BoundTest(unittest.TestCase):
    def test_within_both_sides(self):
        self.assertTrue(crosscheck.within(110.0, 100.0, 10))
        self.assertFalse(crosscheck.within(110.01, 100.0, 10))
        self.assertTrue(crosscheck.within(90.0, 100.0, 10))
        self.assertFalse(crosscheck.within(89.99, 100.0, 10))
        with self.assertRaises(MeasureError):
            crosscheck.within(0.1, 0.0, 10)

    def test_order_both_ways(self):
        self.assertTrue(crosscheck.same_order(99.0, 86.0, 83.0, 75.0))
        self.assertTrue(crosscheck.same_order(86.0, 99.0, 75.0, 83.0))
        self.assertFalse(crosscheck.same_order(86.0, 99.0, 83.0, 75.0))
        self.assertFalse(crosscheck.same_order(99.0, 86.0, 75.0, 83.0))
        self.assertFalse(crosscheck.same_order(90.0, 90.0, 83.0, 75.0))
        self.assertFalse(crosscheck.same_order(99.0, 86.0, 80.0, 80.0))


class LibertyTest(unittest.TestCase):
    def table(self, text=TABLE):
        return liberty.read(text).get("cell", "c").get("pin", "Y").groups[0].groups[0]

    def test_corners_and_middle(self):
        table = self.table()
        self.assertAlmostEqual(crosscheck.interpolate(table, 0.1, 0.01), 10)
        self.assertAlmostEqual(crosscheck.interpolate(table, 0.3, 0.03), 40)
        self.assertAlmostEqual(crosscheck.interpolate(table, 0.2, 0.02), 25)
        self.assertAlmostEqual(crosscheck.interpolate(table, 0.1, 0.02), 15)
        self.assertAlmostEqual(crosscheck.interpolate(table, 0.2, 0.01), 20)

    def test_outside_the_table(self):
        table = self.table()
        for slew, load in ((0.099, 0.02), (0.301, 0.02), (0.2, 0.0099), (0.2, 0.0301)):
            with self.subTest(slew=slew, load=load), self.assertRaises(MeasureError):
                crosscheck.interpolate(table, slew, load)

    def test_short_row(self):
        with self.assertRaises(MeasureError):
            crosscheck.interpolate(self.table(TABLE.replace('"30, 40"', '"30"')), 0.2, 0.02)


class JunctionTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.models = os.path.join(self.folder.name, "models.spice")
        with open(self.models, "w") as handle:
            handle.write(MODELS)

    def test_bin(self):
        card = crosscheck.model_card("sky130_fd_pr__pfet_01v8", 0.15, 1.07, self.models)
        self.assertEqual(card["jss"], "2e-5")
        card = crosscheck.model_card("sky130_fd_pr__pfet_01v8", 0.15, 0.42, self.models)
        self.assertEqual(card["jss"], "1e-5")

    def test_no_bin(self):
        for model, length, width in (("sky130_fd_pr__pfet_01v8", 0.15, 7.0), ("sky130_fd_pr__pfet_01v8", 0.1, 1.0),
                                     ("sky130_fd_pr__nfet_01v8", 0.15, 1.0)):
            with self.subTest(model=model, width=width), self.assertRaises(MeasureError):
                crosscheck.model_card(model, length, width, self.models)
        with self.assertRaises(MeasureError):
            crosscheck.model_card("sky130_fd_pr__pfet_01v8", 0.15, 1.0, os.path.join(self.folder.name, "absent.spice"))

    def test_drop_by_hand(self):
        # at tnom the saturation current is the card's: 2e-5 A/m2 * 0.33 um2, and 8e-10 A/m
        # along the 2.76 um perimeter less the 1.07 um gate edge (permod 1)
        card = {"jss": "2e-5", "jsws": "8e-10", "njs": "1.4", "xtis": "5", "tnom": "30", "permod": "1"}
        saturation = 2e-5 * 0.33e-12 + 8e-10 * (2.76 - 1.07) * 1e-6
        thermal = crosscheck.BOLTZMANN * (30 + crosscheck.KELVIN) / crosscheck.CHARGE
        expected = 1.4 * thermal * math.log(1 + 1e-6 / saturation)
        junction = (0.33, 2.76, 1.07)
        self.assertAlmostEqual(crosscheck.junction_drop(1e-6, [junction], card, 30), expected, places=9)

        # permod 0 keeps the whole perimeter, and a gate-edge term adds to it
        whole = 1.4 * thermal * math.log(1 + 1e-6 / (2e-5 * 0.33e-12 + 8e-10 * 2.76e-6))
        self.assertAlmostEqual(crosscheck.junction_drop(1e-6, [junction], dict(card, permod="0"), 30), whole, places=9)
        edge = 1.4 * thermal * math.log(1 + 1e-6 / (saturation + 1e-10 * 1.07e-6))
        self.assertAlmostEqual(crosscheck.junction_drop(1e-6, [junction], dict(card, jswgs="1e-10"), 30), edge, places=9)

        # two junctions share the current, and a colder junction needs more voltage
        self.assertLess(crosscheck.junction_drop(1e-6, [junction] * 2, card, 30), expected)
        self.assertGreater(crosscheck.junction_drop(1e-6, [junction], card, 25), expected)

    def test_drop_refused(self):
        card = {"jss": "2e-5", "jsws": "8e-10", "njs": "1.4", "xtis": "5", "tnom": "30"}
        for broken in ({key: value for key, value in card.items() if key != "njs"}, dict(card, jss="{2e-5*x}")):
            with self.subTest(broken=broken), self.assertRaises(MeasureError):
                crosscheck.junction_drop(1e-6, [(0.33, 2.76, 1.07)], broken, 25)
        with self.assertRaises(MeasureError):
            crosscheck.junction_drop(0.0, [(0.33, 2.76, 1.07)], card, 25)

    def test_devices(self):
        line = "X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.3317 pd=2.76 as=0.3317 ps=2.76 w=1.07 l=0.15\n"
        self.assertEqual(crosscheck.devices(line, "sky130_fd_pr__pfet_01v8"), [(0.3317, 2.76, 0.15, 1.07, "Y")])
        self.assertEqual(crosscheck.devices(line, "sky130_fd_pr__nfet_01v8"), [])
        with self.assertRaises(MeasureError):
            crosscheck.devices(line.replace(" as=0.3317", ""), "sky130_fd_pr__pfet_01v8")


class NoiseMarginTest(unittest.TestCase):
    # inv_vtc's margins of inv_1 at tt as shares of 1.8 V, and the ramp's in V
    DECK = {"nm_high": 0.403624, "nm_low": 0.382059}
    RAMP = {"nm_high": 0.726523, "nm_low": 0.687706}

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def curve(self, text):
        path = os.path.join(self.folder.name, f"curve_{len(os.listdir(self.folder.name))}.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def ramp(self, points, start_ns=5):
        # wrdata columns: time, input, time, output
        lines = [f"{(start_ns + index) * 1e-9:g} {vin:g} {(start_ns + index) * 1e-9:g} {vout:g}"
                 for index, (vin, vout) in enumerate(points)]
        return self.curve("\n".join(lines) + "\n")

    def held(self, deck, ramp=None, bound=5.0):
        rows = crosscheck.margins(deck, [("A rising", ramp or self.RAMP)], 1.8, bound)
        self.assertEqual([row["figure"].split()[0] for row in rows], ["NM_H", "NM_L"])
        return [row["holds"] for row in rows]

    def test_margins_at_the_ramp_levels(self):
        # out(0.7) = 1.73 and out(1.0) = 0.1, so NM_H = 0.73 and NM_L = 0.6
        points = [(0.0, 1.8), (0.7, 1.73), (1.0, 0.1), (1.8, 0.0)]
        for label, order in (("rising", points), ("falling", points[::-1])):
            with self.subTest(label):
                found = crosscheck.ramp_margins(self.ramp(order), 4, 0.7, 1.0)
                self.assertAlmostEqual(found["nm_high"], 0.73, places=9)
                self.assertAlmostEqual(found["nm_low"], 0.6, places=9)

    def test_settling_left_out(self):
        # the first point lies before the ramp and would pull the output at 0.7 V up
        points = [(0.7, 1.8), (0.0, 1.8), (0.7, 1.73), (1.0, 0.1), (1.8, 0.0)]
        found = crosscheck.ramp_margins(self.ramp(points, start_ns=3), 4, 0.7, 1.0)
        self.assertAlmostEqual(found["nm_high"], 0.73, places=9)

    def test_ramp_refused(self):
        points = [(0.0, 1.8), (0.7, 1.73), (1.0, 0.1), (1.8, 0.0)]
        cases = {
            "missing": (os.path.join(self.folder.name, "absent.txt"), 0.7, 1.0),
            "garbled": (self.curve("5e-09 0.0 5e-09 failed\n6e-09 1.8 6e-09 0.0\n"), 0.7, 1.0),
            "not finite": (self.ramp([(0.0, 1.8), (0.7, float("nan")), (1.8, 0.0)]), 0.7, 1.0),
            "one column": (self.curve("5e-09 0.0\n6e-09 1.8\n"), 0.7, 1.0),
            "before the ramp": (self.ramp(points), 0.7, 1.0, 20),
            "V_IL below the ramp": (self.ramp(points[1:]), 0.6, 1.0),
            "V_IH above the ramp": (self.ramp(points[:-1]), 0.7, 1.1),
            "V_IL above V_IH": (self.ramp(points), 1.0, 0.7),
        }
        for label, (path, vil, vih, *after) in cases.items():
            with self.subTest(label), self.assertRaises(MeasureError):
                crosscheck.ramp_margins(path, after[0] if after else 4, vil, vih)

    def test_agreeing(self):
        self.assertEqual(self.held(self.DECK), [True, True])

    def test_just_past_the_bound(self):
        # 4.99 mV holds and 5.01 mV fails, above and below the ramp, for each margin
        for name, place in (("nm_high", 0), ("nm_low", 1)):
            for sign in (1, -1):
                with self.subTest(name=name, sign=sign):
                    inside = dict(self.DECK, **{name: (self.RAMP[name] + sign * 0.00499) / 1.8})
                    outside = dict(self.DECK, **{name: (self.RAMP[name] + sign * 0.00501) / 1.8})
                    self.assertEqual(self.held(inside), [True, True])
                    held = self.held(outside)
                    self.assertFalse(held[place])
                    self.assertTrue(held[1 - place])

    def test_swapped_fails(self):
        swapped = {"nm_high": self.DECK["nm_low"], "nm_low": self.DECK["nm_high"]}
        self.assertEqual(self.held(swapped), [False, False])
        ramp = {"nm_high": self.RAMP["nm_low"], "nm_low": self.RAMP["nm_high"]}
        self.assertEqual(self.held(self.DECK, ramp), [False, False])

    def test_every_edge(self):
        falling = dict(self.RAMP, nm_low=self.RAMP["nm_low"] + 0.010)
        rows = crosscheck.margins(self.DECK, [("A rising", self.RAMP), ("A falling", falling)], 1.8, 5.0)
        self.assertEqual([(row["figure"].split()[0], row["holds"]) for row in rows],
                         [("NM_H", True), ("NM_L", True), ("NM_H", True), ("NM_L", False)])

    def test_compare_refused(self):
        cases = {
            "no ramp": (self.DECK, []),
            "deck without NM_L": ({"nm_high": 0.403624}, [("A rising", self.RAMP)]),
            "ramp without NM_H": (self.DECK, [("A rising", {"nm_low": 0.687706})]),
            "deck not finite": (dict(self.DECK, nm_high=float("nan")), [("A rising", self.RAMP)]),
            "ramp garbled": (self.DECK, [("A rising", dict(self.RAMP, nm_low="failed"))]),
        }
        for label, (deck, ramps) in cases.items():
            with self.subTest(label), self.assertRaises(MeasureError):
                crosscheck.margins(deck, ramps, 1.8, 5.0)


class SecondSourceTest(unittest.TestCase):
    """Each bench figure of the typical corner against its second source (doc/benches.rst)."""

    @classmethod
    def setUpClass(cls):
        run(["make", "benches", "build/extracted/.done"])
        cls.rows = crosscheck.compare_all(os.path.join(OUTPUT, "crosscheck"))

    def test_every_row_holds(self):
        failed = [row for row in self.rows if not row["holds"]]
        self.assertEqual(failed, [])

    def test_every_source(self):
        figures = " ".join(row["figure"] for row in self.rows)
        for part in ("ramp threshold", "NM_H against", "NM_L against", "tplh_ps", "tphl_ps", "y_rise_slew_ps", "y_fall_slew_ps", "delay, rising against falling",
                     "output slew, rising against falling", "tie present", "well drop at tt", "substrate drop at ss", "inv_1_leak_a0_na", "inv_1_leak_a1_na", "tap_1_leak_na", "fill_1_leak_na",
                     "fill_2_leak_na"):
            self.assertIn(part, figures)


class RowTest(unittest.TestCase):
    """tap_1 and inv_1 abutted by benches/extract.tcl, and inv_1 alone as a row."""

    def extract(self, row, owner="inv_1", name="row_test"):
        folder = os.path.join(OUTPUT, "rows", name)
        os.makedirs(folder, exist_ok=True)
        out = os.path.join(folder, f"{name}.spice")
        if os.path.exists(out):
            os.remove(out)
        done = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "benches/extract.tcl"],
            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            env={**os.environ, "SLATE_CELL": name, "SLATE_ROW": row, "SLATE_PORTS": owner,
                 "SLATE_MAG": "build/mag", "SLATE_WORK": folder, "SLATE_SPICE": out},
        )
        return done, out

    @classmethod
    def setUpClass(cls):
        run(["make", "build/gds/tap_1.gds", "build/gds/inv_1.gds"])

    def test_tap_keeps_the_well_and_substrate_apart(self):
        done, out = self.extract("tap_1 inv_1", name="row_tapped")
        self.assertEqual(done.returncode, 0, done.stderr)
        ports, body = subcircuit(out, "row_tapped")
        self.assertEqual(ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        shorts = sorted(tuple(sorted(line.split()[1:3])) for line in body if line.startswith("R"))
        self.assertEqual(shorts, [("VGND", "VNB"), ("VPB", "VPWR")])

    def test_without_tap_no_short(self):
        done, out = self.extract("inv_1", name="row_untapped")
        self.assertEqual(done.returncode, 0, done.stderr)
        ports, body = subcircuit(out, "row_untapped")
        self.assertEqual(ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"])
        self.assertEqual([line for line in body if line.startswith("R")], [])

    def test_refused(self):
        for label, row, owner in (("owner not in row", "tap_1 inv_1", "th22_1"), ("missing cell", "tap_1 nokit_1", "tap_1")):
            with self.subTest(label):
                done, out = self.extract(row, owner, name="row_refused")
                self.assertNotEqual(done.returncode, 0)
                self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()
