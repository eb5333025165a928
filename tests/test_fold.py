"""The netlists that the sizing study simulates hold the fingers that the layouts have."""

import collections
import os
import re
import sys
import tempfile
import unittest

from tests.common import ROOT, TextFiles, library_cells

sys.path.insert(0, os.path.join(ROOT, "benches"))
import sizing  # noqa: E402

MODEL = re.compile(r"sky130_fd_pr__([np])fet_01v8")


def fingers(text, ports):
    """(kind, width in nm, gate) of every transistor, a gate inside the cell read as '*'."""
    found = collections.Counter()
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "xXmM":
            continue
        model = next((MODEL.fullmatch(field) for field in fields if MODEL.fullmatch(field)), None)
        width = re.search(r"\bw=([\d.]+)", line)
        if model is None or width is None or len(fields) < 6:
            raise ValueError(f"cannot read the transistor '{line.strip()}'")
        gate = fields[2] if fields[2] in ports else "*"
        found[(model.group(1), round(float(width.group(1)) * 1000), gate)] += 1
    if not found:
        raise ValueError("the netlist holds no transistor")
    return found


def subcircuit(path, name):
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise ValueError(f"{path} holds no .subckt {name}")
    return match.group(2), match.group(1).split()


def drawn_cells():
    """Every library and study cell with transistors, with the netlist extracted from its layout."""
    cells = {}
    for cell in library_cells():
        with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
            if MODEL.search(handle.read()):
                cells[cell] = (os.path.join("cells", f"{cell}.spice"), os.path.join(ROOT, "build", "extracted", f"{cell}.spice"))
    for name in sorted(os.listdir(os.path.join(ROOT, "study"))):
        if name.endswith(".spice"):
            cell = name[:-len(".spice")]
            cells[cell] = (os.path.join("study", name), os.path.join(ROOT, "build", "study", name))
    return cells


class FoldNetlistTest(unittest.TestCase):
    def test_simulated_fingers_are_the_drawn_ones(self):
        cells = drawn_cells()
        self.assertTrue({"th12_1", "th23w2_1", "study_th12_1_centred"} <= set(cells))
        with tempfile.TemporaryDirectory() as folder:
            simulated = sizing.fold_netlists([schematic for schematic, _ in cells.values()], folder)
            for cell, (schematic, extracted) in cells.items():
                with self.subTest(cell=cell):
                    body, ports = subcircuit(simulated[schematic], cell)
                    drawn, drawn_ports = subcircuit(extracted, cell)
                    self.assertEqual(sorted(ports), sorted(drawn_ports))
                    self.assertEqual(fingers(body, ports), fingers(drawn, ports))

    def test_folded_device_is_simulated_finger_by_finger(self):
        # th12_1's 1.615 um B PMOS is drawn as 0.810 + 0.805 um
        with tempfile.TemporaryDirectory() as folder:
            schematic = os.path.join("cells", "th12_1.spice")
            path = sizing.fold_netlists([schematic], folder)[schematic]
            body, ports = subcircuit(path, "th12_1")
        found = fingers(body, ports)
        self.assertEqual((found[("p", 810, "B")], found[("p", 805, "B")], found[("p", 1615, "B")]), (1, 1, 0))


class FingerReaderTest(TextFiles, unittest.TestCase):
    PORTS = ["A", "Y"]

    def test_counts_by_kind_width_and_gate(self):
        text = ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.3 w=0.81 l=0.15\n"
                "X2 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.81 l=0.15\n")
        self.assertEqual(fingers(text, self.PORTS), {("n", 420, "A"): 1, ("p", 810, "A"): 1, ("p", 810, "*"): 1})

    def test_one_finger_more_differs(self):
        one = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n"
        two = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
        self.assertNotEqual(fingers(one, self.PORTS), fingers(two, self.PORTS))

    def test_garbled_or_empty_netlist_fails(self):
        for text in ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15\n", "X0 Y A VGND VNB nokit_nfet w=0.42 l=0.15\n", "* nothing\n"):
            with self.subTest(text=text), self.assertRaises(ValueError):
                fingers(text, self.PORTS)

    def test_missing_subcircuit_fails(self):
        path = self.write("cells.spice", ".subckt inv_1 A Y\n.ends\n")
        with self.assertRaises(ValueError):
            subcircuit(path, "th12_1")
        with self.assertRaises(OSError):
            subcircuit(os.path.join(self.folder.name, "absent.spice"), "inv_1")

    def test_without_the_generator_fails(self):
        self.addCleanup(setattr, sizing, "SLATEGEN", sizing.SLATEGEN)
        sizing.SLATEGEN = os.path.join(self.folder.name, "absent", "slategen")
        with self.assertRaisesRegex(sizing.MeasureError, "cannot run"):
            sizing.fold_netlists([os.path.join("cells", "inv_1.spice")], self.folder.name)

    def test_a_schematic_the_fold_stage_refuses_fails(self):
        path = self.write("wide.spice", ".subckt wide A VGND VNB VPB VPWR Y\nXN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.70 l=0.15\n"
                                        "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.07 l=0.15\n.ends\n")
        with self.assertRaisesRegex(sizing.MeasureError, "0.700 um wide"):
            sizing.fold_netlists([path], self.folder.name)


if __name__ == "__main__":
    unittest.main()
