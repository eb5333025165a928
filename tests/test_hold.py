"""The hold bench: its runs and their merged instances, its worst case, and the operating point against a long hold."""

import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

from tests.common import OUTPUT, ROOT, run

sys.path.insert(0, os.path.join(ROOT, "benches"))

import crosscheck  # noqa: E402
import hold  # noqa: E402
import sizing  # noqa: E402
from char.gates import GATES  # noqa: E402
from char.ngspice import MeasureError, printed, run_deck  # noqa: E402


def moves(cell, held):
    return [hold.describe(path) for path in hold.sequences(GATES[cell], held)]


class SequenceTest(unittest.TestCase):
    def test_th22(self):
        self.assertEqual(moves("th22_1", 1), ["A", "B"])
        self.assertEqual(moves("th22_1", 0), ["A", "B"])

    def test_th23w2(self):
        # every order of two inputs back to NULL, and each pair together, but never all three
        self.assertEqual(sorted(moves("th23w2_1", 1)), sorted([
            "A", "B", "C", "A, then B", "A, then C", "B, then A", "B, then C", "C, then A", "C, then B",
            "A and B", "A and C", "B and C"]))
        # A alone, or B and C together, would set it
        self.assertEqual(moves("th23w2_1", 0), ["B", "C"])

    def test_no_run_decides_the_output(self):
        for cell in hold.CELLS:
            gate = GATES[cell]
            for held in (1, 0):
                for path in hold.sequences(gate, held):
                    values = {name: held for name in gate.inputs}
                    for names in path:
                        values.update({name: 1 - held for name in names})
                        self.assertEqual(gate.next(values, held), held, (cell, held, path))

    def test_pair_moves_together(self):
        config = {"settle_ns": 2.0, "edge_ns": 0.05, "hold_ns": 2.0}
        path = [("A",), ("B", "C")]
        points, states = hold.levels(GATES["th23w2_1"], 1, path, hold.spans(path, 2, config), config)
        self.assertEqual(points["A"], [(0.0, 1), (2.0, 1), (2.05, 0)])
        self.assertEqual(points["B"], [(0.0, 1), (8.0, 1), (8.05, 0)])
        self.assertEqual(points["B"], points["C"])
        self.assertEqual(states, [{"A": 0, "B": 1, "C": 1}, {"A": 0, "B": 0, "C": 0}])


class MergeTest(unittest.TestCase):
    config = {"settle_ns": 2.0, "hold_ns": 2.0}

    def test_longest(self):
        self.assertEqual([hold.describe(path) for path in hold.longest(hold.sequences(GATES["th22_1"], 1))], ["A", "B"])
        self.assertEqual(sorted(hold.describe(path) for path in hold.longest(hold.sequences(GATES["th23w2_1"], 1))), sorted([
            "A, then B", "A, then C", "B, then A", "B, then C", "C, then A", "C, then B", "A and B", "A and C", "B and C"]))
        self.assertEqual([hold.describe(path) for path in hold.longest(hold.sequences(GATES["th23w2_1"], 0))], ["B", "C"])

    def test_every_state_visited(self):
        for cell in ("th22_1", "th23w2_1", "th33_1"):
            for held in (1, 0):
                runs = hold.sequences(GATES[cell], held)
                visited = hold.cover(cell, held, hold.longest(runs))
                self.assertEqual(visited, {tuple(path) for path in runs}, (cell, held))

    def test_state_left_out(self):
        # every plan one longest run short of the full one
        for cell in ("th22_1", "th23w2_1", "th33_1"):
            for held in (1, 0):
                plan = hold.longest(hold.sequences(GATES[cell], held))
                for dropped in plan:
                    with self.assertRaises(MeasureError) as caught:
                        hold.cover(cell, held, [path for path in plan if path is not dropped])
                    self.assertIn(hold.describe(dropped), str(caught.exception))

    def test_prefix_in_place_of_its_run(self):
        plan = hold.longest(hold.sequences(GATES["th23w2_1"], 1))
        cut = [path[:1] if hold.describe(path) == "C, then B" else path for path in plan]
        with self.assertRaises(MeasureError) as caught:
            hold.cover("th23w2_1", 1, cut)
        self.assertIn("C, then B", str(caught.exception))

    def test_garbled_plan(self):
        plan = hold.longest(hold.sequences(GATES["th23w2_1"], 1))
        for bad in ([("D",)], "AB", [], [("A",), "B"], [("A",), ()], None):
            with self.assertRaises(MeasureError, msg=repr(bad)):
                hold.cover("th23w2_1", 1, plan + [bad])
        # A alone sets th23w2_1, so it is no state held at 0
        with self.assertRaises(MeasureError) as caught:
            hold.cover("th23w2_1", 0, [[("B",)], [("C",)], [("A",)]])
        self.assertIn("A is not one of its runs", str(caught.exception))

    def test_hold_times_kept(self):
        self.assertEqual(hold.spans([("A",), ("B",)], 2, self.config), [(2.0, 8.0), (8.0, 12.0)])
        self.assertEqual(hold.spans([("A", "B")], 2, self.config), [(2.0, 8.0)])
        # each state is held from its move as long as its own run was, up to the stop of one instance per run
        for cell in ("th22_1", "th23w2_1", "th33_1"):
            runs = [path for held in (1, 0) for path in hold.sequences(GATES[cell], held)]
            most = max(len(path) for path in runs)
            stop = 2.0 + (most + 1) * 2.0
            for path in runs:
                span = hold.spans(path, most, self.config)[-1]
                self.assertEqual(span[1] - span[0], stop - (2.0 + (len(path) - 1) * 2.0), (cell, path))


class WorstTest(unittest.TestCase):
    def runs(self, high, low):
        return [{"held": 1, "transient": a, "operating_point": b} for a, b in high] + \
               [{"held": 0, "transient": a, "operating_point": b} for a, b in low]

    def test_lowest_high_in_both_orders(self):
        for high in ([(0.99, 1.0), (0.97, 1.0)], [(0.97, 1.0), (0.99, 1.0)]):
            self.assertEqual(hold.worst(self.runs(high, [(0.0, 0.0)]), 1), 0.97)
        for high in ([(0.99, 0.2), (0.97, 1.0)], [(0.97, 1.0), (0.99, 0.2)]):
            self.assertEqual(hold.worst(self.runs(high, [(0.0, 0.0)]), 1), 0.2)

    def test_highest_low_in_both_orders(self):
        for low in ([(0.01, 0.0), (0.03, 0.0)], [(0.03, 0.0), (0.01, 0.0)]):
            self.assertEqual(hold.worst(self.runs([(1.0, 1.0)], low), 0), 0.03)
        for low in ([(0.01, 0.8), (0.03, 0.0)], [(0.03, 0.0), (0.01, 0.8)]):
            self.assertEqual(hold.worst(self.runs([(1.0, 1.0)], low), 0), 0.8)

    def test_no_run_of_a_level(self):
        with self.assertRaises(MeasureError):
            hold.worst(self.runs([(1.0, 1.0)], []), 0)


class DeckTest(unittest.TestCase):
    pins = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    driver = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    config = {"settle_ns": 2.0, "edge_ns": 0.05, "hold_ns": 2.0, "step_ns": 0.001, "max_step_ns": 0.02}

    def test_instances_and_start(self):
        lines, tags = hold.deck("th22_1", self.pins, self.driver, 1.8, self.config)
        self.assertEqual([(held, hold.describe(path)) for _, held, path, _ in tags], [(1, "A"), (1, "B"), (0, "A"), (0, "B")])
        text = "\n".join(lines)
        self.assertEqual(text.count(" th22_1"), 4)
        # each run is held where it starts
        self.assertIn(".nodeset v(z_h0)=1.8 v(x_h0.zn)=0", text)
        self.assertIn(".nodeset v(z_l2)=0 v(x_l2.zn)=1.8", text)
        self.assertIn("meas tran tran_h0_1 min v(z_h0) from=2n to=6n", text)
        self.assertIn("meas tran tran_l2_1 max v(z_l2) from=2n to=6n", text)
        self.assertEqual(text.count("\nop\n"), 1)

    def test_operating_point_at_the_end_state(self):
        lines, _ = hold.deck("th22_1", self.pins, self.driver, 1.8, self.config)
        # run h0 ends with A back at 0: its driver's own input holds 1.8 V, B's holds 0
        self.assertTrue(any(line.startswith("v_h0_A drv_h0_A 0 dc 1.8 ") for line in lines))
        self.assertTrue(any(line.startswith("v_h0_B drv_h0_B 0 dc 0 ") for line in lines))

    def test_merged_runs(self):
        pins = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Z"]
        lines, tags = hold.deck("th23w2_1", pins, self.driver, 1.8, self.config)
        self.assertEqual(len(tags), 11)
        text = "\n".join(lines)
        self.assertEqual(text.count(" th23w2_1"), 11)
        self.assertIn("tran 0.001n 12n 0 0.02n", text)
        first = next(tag for tag, held, path, _ in tags if held and hold.describe(path) == "A, then B")
        together = next(tag for tag, held, path, _ in tags if held and hold.describe(path) == "A and B")
        self.assertIn(f"meas tran tran_{first}_1 min v(z_{first}) from=2n to=8n", text)
        self.assertIn(f"meas tran tran_{first}_2 min v(z_{first}) from=8n to=12n", text)
        self.assertIn(f"meas tran tran_{together}_1 min v(z_{together}) from=2n to=8n", text)
        self.assertNotIn(f"tran_{together}_2", text)
        # the first op sees A back at 0, the second also B
        self.assertTrue(any(line.startswith(f"v_{first}_A drv_{first}_A 0 dc 1.8 ") for line in lines))
        self.assertTrue(any(line.startswith(f"v_{first}_B drv_{first}_B 0 dc 0 ") for line in lines))
        control = lines[lines.index(".control"):]
        self.assertEqual(control.count("op"), 2)
        second = control.index("op", control.index("op") + 1)
        self.assertIn(f"alter v_{first}_B dc = 1.8", control[:second])
        self.assertNotIn(f"alter v_{together}_A dc = 1.8", control)
        self.assertIn(f"let op_{first}_2 = v(z_{first})", control[second:])

    def test_deck_refuses_a_state_left_out(self):
        with mock.patch.object(hold, "longest", lambda runs: runs[1:]):
            with self.assertRaises(MeasureError) as caught:
                hold.deck("th22_1", self.pins, self.driver, 1.8, self.config)
        self.assertIn("passes through A", str(caught.exception))

    def test_refused(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        netlist = os.path.join(folder.name, "cells.spice")
        header = os.path.join(folder.name, "header.spice")
        with open(netlist, "w") as handle:
            handle.write(".subckt inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
        with open(header, "w") as handle:
            handle.write("* no models\n")
        with self.assertRaises(MeasureError):
            hold.measure("th22_1", header, [netlist], folder.name, 1.8, self.config)
        with self.assertRaises(MeasureError):
            hold.measure("th22_1", header, [os.path.join(folder.name, "absent.spice")], folder.name, 1.8, self.config)

    def test_command_refuses_without_its_run(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, "benches/hold.py"], cwd=ROOT, env=environment, capture_output=True, text=True)
        self.assertEqual(done.returncode, 1)
        self.assertIn("cannot start", done.stderr)
        given = dict(environment, SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n", SIGNOFF_DIR=".", SIGNOFF_VDD="1.8")
        for cells, says in ((["nokit_1"], "nokit_1"), ([], "empty list")):
            done = subprocess.run([sys.executable, "benches/hold.py", "--cells", *cells], cwd=ROOT, env=given,
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 1)
            self.assertIn(says, done.stderr)
            self.assertNotIn("Traceback", done.stderr)


class LongHoldTest(unittest.TestCase):
    """The operating point of a held state against a long hold at the slow corner (doc/hold.rst)."""

    @classmethod
    def setUpClass(cls):
        run(["make", "build/extracted/.done"])
        cls.config = sizing.settings(section="hold")
        cls.corner = crosscheck.corner("ss")
        cls.folder = os.path.join(OUTPUT, "hold")
        os.makedirs(cls.folder, exist_ok=True)
        cls.header = os.path.join(cls.folder, "header.spice")
        with open(cls.header, "w") as handle:
            handle.write(crosscheck.models(cls.corner))
        with open(os.path.join(ROOT, "build", "extracted", "inv_1.spice")) as handle:
            cls.driver = handle.read()
        with open(os.path.join(ROOT, "cells", "th22_1.spice")) as handle:
            cls.schematic = handle.read()

    def compare(self, name, schematic, falls=False):
        """Output of run 'A' held at 1: the bench's operating point, then the end of a long hold,
        and where it falls, the time from the move to half of VDD."""
        netlist = os.path.join(self.folder, f"{name}.spice")
        with open(netlist, "w") as handle:
            handle.write(self.driver + schematic)
        vdd = self.corner["vdd"]
        runs = hold.measure("th22_1", self.header, [netlist], os.path.join(self.folder, name), vdd, self.config)
        point = next(entry["operating_point"] for entry in runs if entry["held"] == 1 and entry["moves"] == "A")

        settle = self.config["settle_ns"]
        body = [
            f"vdd vpwr 0 {vdd}",
            f"va da 0 pwl(0 0 {settle}n 0 {settle + self.config['edge_ns']}n {vdd})",
            "vb db 0 0",
            "xda da 0 0 vpwr vpwr a inv_1",
            "xdb db 0 0 vpwr vpwr b inv_1",
            "xhold a b 0 0 vpwr vpwr z th22_1",
            ".control",
            f"tran 0.01n {self.config['long_hold_us']}u 0 {self.config['long_hold_step_us']}u",
            f"meas tran final find v(z) at={self.config['long_hold_us']}u",
        ]
        names = ["final"]
        if falls:
            body.append(f"meas tran crossing when v(z)={vdd / 2} fall=1")
            names.append("crossing")
        body.append(".endc")
        log = run_deck(os.path.join(self.folder, name), "long_hold", f'.include "{self.header}"\n', [netlist], body,
                       title="long hold")
        values = printed(log, names)
        return point, values["final"] / vdd, values.get("crossing")

    def test_held(self):
        point, final, _ = self.compare("held", self.schematic)
        self.assertGreater(point, 0.5)
        self.assertLessEqual(abs(point - final), self.config["long_hold_share"])

    def test_lost_hold_device(self):
        lost = "".join(line for line in self.schematic.splitlines(True) if not line.startswith("XNHZ "))
        self.assertNotEqual(lost, self.schematic)
        point, final, crossing = self.compare("lost", lost, falls=True)
        self.assertLess(point, 0.5)
        self.assertLessEqual(abs(point - final), self.config["long_hold_share"])
        # leakage decides well inside the hold, and long after the bench's own transient
        self.assertLess(crossing, self.config["long_hold_us"] * 1e-6 / 4)
        self.assertGreater(crossing, self.config["hold_ns"] * 1e-9 * 100)

    def test_stepping_is_refused(self):
        # Without its first Newton solve the operating point falls back to gmin stepping,
        # which drops the nodesets.
        header = os.path.join(self.folder, "stepping.spice")
        with open(header, "w") as handle:
            handle.write(crosscheck.models(crosscheck.corner("tt")) + ".option noopiter\n")
        netlist = os.path.join(self.folder, "stepping_cells.spice")
        with open(netlist, "w") as handle:
            handle.write(self.driver + self.schematic)
        with self.assertRaises(MeasureError) as caught:
            hold.measure("th22_1", header, [netlist], os.path.join(self.folder, "stepping"), 1.8, self.config)
        self.assertIn("held state", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
