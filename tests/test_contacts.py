"""Tests for checks/contacts.py on small GDS cells and on the built library."""

import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

from tests.common import ROOT, RefusedInputs, run_check, write_gds

SCRIPT = os.path.join(ROOT, "checks", "contacts.py")

DIFF = (65, 20)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
LI1_TEXT = (67, 5)


def transistor(gate_x, height, source, drain, pad=True, bottom=300):
    """Shapes of one NMOS finger with licon stacks on both sides, in nm."""
    shapes = {DIFF: [], POLY: [], LICON: [], LI1: []}
    shapes[DIFF].append(db.Box(gate_x - 385, bottom, gate_x + 385, bottom + height))
    shapes[POLY].append(db.Box(gate_x - 75, bottom - 130, gate_x + 75, bottom + height + 500))
    pad_y = bottom + height + 200
    shapes[POLY].append(db.Box(gate_x - 135, pad_y, gate_x + 135, pad_y + 330))
    if pad:
        shapes[LICON].append(db.Box(gate_x - 85, pad_y + 80, gate_x + 85, pad_y + 250))
    shapes[LI1].append(db.Box(gate_x - 85, pad_y + 80, gate_x + 85, pad_y + 250))
    for x, count in ((gate_x - 240, source), (gate_x + 240, drain)):
        for j in range(count):
            y = bottom + 40 + 340 * j
            shapes[LICON].append(db.Box(x - 85, y, x + 85, y + 170))
        if count:
            shapes[LI1].append(db.Box(x - 85, bottom - 40, x + 85, bottom + 40 + 340 * count))
    return shapes


def joined(*parts):
    shapes = {}
    for part in parts:
        for layer, items in part.items():
            shapes.setdefault(layer, []).extend(items)
    return shapes


class ContactsTest(RefusedInputs, unittest.TestCase):
    plain = transistor(1000, 420, 1, 1)
    partial_template = "[rules]\nlicon = 0.17\n"

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write_cell(self, name, shapes, texts=(), reverse=False, tops=1):
        texts = [(LI1_TEXT, *text) for text in texts]
        return write_gds(self.folder.name, name, shapes, texts, reverse, tops)

    def run_check(self, *arguments):
        return run_check(SCRIPT, self.folder.name, *arguments)

    def summary(self, text, name):
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0] == name and fields[-1] in ("PASS", "FAIL", "ERROR"):
                return fields
        self.fail(f"no summary row for {name} in report:\n{text}")

    def listed(self, text, name):
        part = text.split("Nodes on fewer than two licons", 1)[1]
        return [line for line in part.splitlines() if line.split() and line.split()[0] == name]

    # One licon against two

    def test_one_licon_where_one_fits(self):
        path = self.write_cell("fits_one", transistor(1000, 585, 1, 1), texts=[("Y", 1240, 500)])

        done, text = self.run_check(path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(self.summary(text, "fits_one"), ["fits_one", "2", "2", "0", "1", "0", "PASS"])
        rows = self.listed(text, "fits_one")
        self.assertEqual(len(rows), 3)
        self.assertIn("the schematic's width gives a 0.585 um finger, and two licons need 0.590 um", rows[0])
        self.assertIn(" internal ", rows[0])
        self.assertIn(" Y ", rows[1])
        self.assertIn("gate pad", rows[2])

    def test_one_licon_where_two_fit(self):
        path = self.write_cell("fits_two", transistor(1000, 590, 2, 1))

        done, text = self.run_check(path)
        self.assertEqual(done.returncode, 1, done.stderr)
        self.assertEqual(self.summary(text, "fits_two")[-1], "FAIL")
        rows = self.listed(text, "fits_two")
        self.assertEqual(len(rows), 2)
        self.assertIn("(1.230, 0.595)", rows[0])
        self.assertIn("0.590 um of diffusion holds 2 licons, and one is drawn", rows[0])

    def test_two_licons(self):
        path = self.write_cell("doubled", transistor(1000, 590, 2, 2))

        done, text = self.run_check(path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(self.summary(text, "doubled"), ["doubled", "2", "0", "0", "1", "0", "PASS"])
        self.assertEqual([row.split()[1] for row in self.listed(text, "doubled")], ["gate"])

    # Listing order

    def test_two_single_nodes_in_both_orders(self):
        single = transistor(1000, 420, 1, 1)
        double = transistor(3000, 930, 3, 2)
        forward = self.write_cell("forward", joined(single, double))
        backward = self.write_cell("backward", joined(double, single), reverse=True)
        swapped = self.write_cell("swapped", joined(transistor(1000, 930, 3, 2), transistor(3000, 420, 1, 1)))

        done, text = self.run_check(forward, backward, swapped)
        self.assertEqual(done.returncode, 0, done.stderr)
        for name, first, second in (("forward", "0.770", "1.230"), ("backward", "0.770", "1.230"), ("swapped", "2.770", "3.230")):
            rows = [row for row in self.listed(text, name) if " ndiff " in row]
            self.assertEqual(len(rows), 2, text)
            self.assertIn(f"({first}, 0.510)", rows[0])
            self.assertIn(f"({second}, 0.510)", rows[1])
            self.assertIn("gives a 0.420 um finger", rows[0])
            self.assertEqual(self.summary(text, name)[1:4], ["4", "2", "0"])

    # Nodes with no licon

    def test_gate_with_no_contact(self):
        path = self.write_cell("open_gate", transistor(1000, 420, 1, 1, pad=False))

        done, text = self.run_check(path)
        self.assertEqual(done.returncode, 2)
        self.assertEqual(self.summary(text, "open_gate")[-1], "ERROR")
        rows = [row for row in self.listed(text, "open_gate") if " gate " in row]
        self.assertEqual(len(rows), 1)
        self.assertIn("no licon, so the gate is floating", rows[0])

    def test_series_node_and_open_terminal(self):
        # two gates on one diffusion, the middle column left bare
        left = transistor(1000, 420, 1, 0)
        right = transistor(1480, 420, 0, 1)
        path = self.write_cell("series", joined(left, right))
        done, text = self.run_check(path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(self.summary(text, "series")[1:4], ["2", "2", "1"])

        path = self.write_cell("open_drain", transistor(1000, 420, 1, 0))
        done, text = self.run_check(path)
        self.assertEqual(done.returncode, 2)
        self.assertTrue(any("no licon on a diffusion" in row for row in self.listed(text, "open_drain")))

    def test_licon_enclosure(self):
        for name, shift, code in (("enclosed", 0, 0), ("short", 5, 2)):
            shapes = transistor(1000, 420, 1, 1)
            shapes[LICON] = [box.moved(0, -shift) if box.bottom < 720 else box for box in shapes[LICON]]
            done, text = self.run_check(self.write_cell(name, shapes))
            self.assertEqual(done.returncode, code, text)
        self.assertIn("the licon lacks 0.040 um of diffusion around it", text)

    def test_licon_without_li1(self):
        shapes = transistor(1000, 420, 1, 1)
        shapes[LI1] = shapes[LI1][:1]
        path = self.write_cell("bare", shapes)

        done, text = self.run_check(path)
        self.assertEqual(done.returncode, 2)
        self.assertIn("is not covered by li1", text)

    def test_unread_file_in_the_summary(self):
        path = os.path.join(self.folder.name, "absent.gds")
        done, text = self.run_check(path)
        self.assertEqual(done.returncode, 2)
        self.assertEqual(self.summary(text, path)[-1], "ERROR")


class LibraryCountTest(unittest.TestCase):
    """The check's counts against the contacts of the built .mag files."""

    def nodes(self, cell):
        done = subprocess.run(
            [sys.executable, SCRIPT, "--list", os.path.join(ROOT, "build", "gds", f"{cell}.gds")],
            capture_output=True, text=True, cwd=ROOT,
        )
        self.assertEqual(done.returncode, 0, done.stderr)
        nodes = []
        for line in done.stdout.splitlines():
            name, kind, net, x0, y0, x1, y1, licons, status = line.split("\t")
            box = [round(float(v) * 1000) for v in (x0, y0, x1, y1)]
            nodes.append((kind, net, box, int(licons), status))
        return nodes

    def magic_contacts(self, cell):
        """Centres (nm) of every contact rectangle of the .mag, by Magic type."""
        contacts = {"ndiffc": [], "pdiffc": [], "polycont": []}
        current = None
        with open(os.path.join(ROOT, "build", "mag", f"{cell}.mag")) as handle:
            for line in handle:
                match = re.match(r"<< (\w+) >>", line)
                if match:
                    current = match.group(1)
                elif line.startswith("rect ") and current in contacts:
                    x0, y0, x1, y1 = (int(v) * 5 for v in line.split()[1:5])
                    contacts[current].append(((x0 + x1) // 2, (y0 + y1) // 2))
        return contacts

    def test_th22_matches_magic(self):
        nodes = self.nodes("th22_1")
        contacts = self.magic_contacts("th22_1")
        kinds = {"ndiff": "ndiffc", "pdiff": "pdiffc", "gate": "polycont"}
        for kind, magic_type in kinds.items():
            self.assertEqual(sum(n[3] for n in nodes if n[0] == kind), len(contacts[magic_type]), kind)
        for kind, net, (x0, y0, x1, y1), licons, _ in nodes:
            inside = [c for c in contacts[kinds[kind]] if x0 <= c[0] <= x1 and y0 <= c[1] <= y1]
            self.assertEqual(len(inside), licons, f"{kind} {net} at {x0}, {y0}")

    def test_inv_by_hand(self):
        # 0.42 um NMOS holds one licon a side, 1.05 um PMOS three, the pad one
        found = sorted((kind, net, licons) for kind, net, _, licons, _ in self.nodes("inv_1"))
        self.assertEqual(found, [
            ("gate", "A", 1),
            ("ndiff", "VGND", 1), ("ndiff", "Y", 1),
            ("pdiff", "VPWR", 3), ("pdiff", "Y", 3),
        ])

    def test_tap_by_hand(self):
        found = sorted((kind, net, licons) for kind, net, _, licons, _ in self.nodes("tap_1"))
        self.assertEqual(found, [("tap", "VGND", 2), ("tap", "VPWR", 2)])


if __name__ == "__main__":
    unittest.main()
