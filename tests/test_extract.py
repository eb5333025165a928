"""Study cells extracted by benches/extract.tcl into build/study."""

import os
import re
import subprocess
import unittest

from tests.common import ROOT, run

CELL = "study_th12_1_centred"
NETLIST = os.path.join(ROOT, "build", "study", f"{CELL}.spice")
SCHEMATIC = os.path.join(ROOT, "study", f"{CELL}.spice")
DEVICE = re.compile(r"X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np]fet_01v8)\b(.*)")
# Magic may end a substrate capacitor of an inner net with a FLOATING comment
CAPACITOR = re.compile(r"C\S+ \S+ \S+ [0-9.e+-]+[a-z]*( \$ \*\*FLOATING)?$")


def lines_of(path):
    """Lines with the + continuations joined."""
    joined = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:].strip()
            elif line:
                joined.append(line)
    return joined


def subcircuit(path, name):
    """Ports and body lines of one .subckt."""
    lines = lines_of(path)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
            return words[2:], lines[start + 1:end]
    raise AssertionError(f"{path} holds no .subckt {name}")


def parameters(text):
    return {key: float(value) for key, value in re.findall(r"(\w+)=([0-9.e+-]+)", text)}


class ExtractTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        run(["make", os.path.relpath(NETLIST, ROOT)])

    def test_first_line(self):
        with open(NETLIST) as handle:
            self.assertIn("benches/extract.tcl", handle.readline())

    def test_devices_and_capacitance(self):
        ports, body = subcircuit(NETLIST, CELL)
        schematic_ports, _ = subcircuit(SCHEMATIC, CELL)
        self.assertEqual(ports, schematic_ports)

        # the generator folds devices wider than a row allows, so PMOS fingers are summed
        widths = {"nfet_01v8": [], "pfet_01v8": []}
        capacitors = 0
        for line in body:
            device = DEVICE.match(line)
            if device:
                values = parameters(device.group(6))
                self.assertAlmostEqual(values["l"], 0.15, places=3, msg=line)
                widths[device.group(5)].append(values["w"])
            elif CAPACITOR.match(line):
                capacitors += 1
            elif not line.startswith("*"):
                self.fail(f"{NETLIST}: unexpected line {line!r}")

        drawn = {"nfet_01v8": [], "pfet_01v8": []}
        for line in subcircuit(SCHEMATIC, CELL)[1]:
            device = DEVICE.match(line)
            if device:
                drawn[device.group(5)].append(parameters(device.group(6))["w"])
        self.assertEqual(len(widths["nfet_01v8"]), len(drawn["nfet_01v8"]))
        self.assertGreater(len(widths["pfet_01v8"]), len(drawn["pfet_01v8"]))
        for kind in widths:
            self.assertAlmostEqual(sum(widths[kind]), sum(drawn[kind]), places=3)
        self.assertGreater(capacitors, 0)

    def test_missing_cell(self):
        target = os.path.join("build", "study", "study_nokit_1.spice")
        done = subprocess.run(
            ["make", target], cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True,
        )
        self.assertNotEqual(done.returncode, 0, done.stdout)
        self.assertIn("study_nokit_1", done.stderr)
        self.assertFalse(os.path.exists(os.path.join(ROOT, target)))


if __name__ == "__main__":
    unittest.main()
