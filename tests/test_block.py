"""The ncl_add4 netlist and its Icarus testbench, on the cells' Verilog models."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

from tests.common import ROOT

sys.path.insert(0, os.path.join(ROOT, "block"))
import netlist  # noqa: E402

BLOCK = os.path.join(ROOT, "block")
LOGIC = ("inv_1", "conb_1", "th12_1", "th22_1", "th23w2_1")


def simulate(folder, design):
    """The testbench's exit status and output on one netlist."""
    models = [os.path.join(ROOT, "verilog", f"{cell}.v") for cell in LOGIC]
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", os.path.join(BLOCK, "tb_ncl_add4.v"), design, *models],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode:
        raise AssertionError(f"iverilog failed: {compiled.stderr}")
    done = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=folder, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


class BlockTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="block_")
        self.addCleanup(shutil.rmtree, self.folder)

    def test_netlist_is_generated(self):
        with open(os.path.join(BLOCK, "ncl_add4.v")) as handle:
            self.assertEqual(handle.read(), netlist.verilog(netlist.adder()))

    def test_every_logic_cell(self):
        with open(os.path.join(BLOCK, "ncl_add4.v")) as handle:
            used = set(re.findall(r"(?m)^\s+(\w+_\d+) \w+ \(", handle.read()))
        self.assertEqual(used, set(LOGIC))

    def test_testbench_passes(self):
        status, text = simulate(self.folder, os.path.join(BLOCK, "ncl_add4.v"))
        self.assertEqual(status, 0, text[-2000:])
        self.assertIn("ncl_add4 testbench: PASS, 512 words", text)

    def test_th12_in_place_of_a_th22_fails(self):
        copy = os.path.join(self.folder, "copy")
        os.makedirs(os.path.join(copy, "block"))
        shutil.copy(os.path.join(BLOCK, "ncl_add4.v"), os.path.join(copy, "block"))
        with open(os.path.join(ROOT, "tests", "faults", "block_th12.patch")) as handle:
            patched = subprocess.run(["patch", "-p1", "--batch"], cwd=copy, stdin=handle, capture_output=True, text=True)
        self.assertEqual(patched.returncode, 0, patched.stdout)
        status, text = simulate(self.folder, os.path.join(copy, "block", "ncl_add4.v"))
        self.assertNotEqual(status, 0, text[-2000:])
        self.assertIn("asserted before its last needed input", text)


if __name__ == "__main__":
    unittest.main()
