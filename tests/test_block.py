"""The ncl_add4 netlist and its Icarus testbench, on the cells' Verilog models."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

from tests.common import ROOT, library_cells

sys.path.insert(0, os.path.join(ROOT, "block"))
import netlist  # noqa: E402
import write_platform  # noqa: E402

BLOCK = os.path.join(ROOT, "block")
LOGIC = ("inv_1", "inv_2", "buf_2", "conb_1", "th12_1", "th22_1", "th23w2_1", "th33_1")
ROUTED = os.path.join(ROOT, "build", "block", "results", "slate", "ncl_add4", "base")


def simulate(folder, design, cells=LOGIC):
    """The testbench's exit status and output on one netlist."""
    models = [os.path.join(ROOT, "verilog", f"{cell}.v") for cell in cells]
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


class RoutedTest(unittest.TestCase):
    """The block as the flow leaves it (make block)."""

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="routed_")
        self.addCleanup(shutil.rmtree, self.folder)

    def masters(self, odb, cells):
        env = {**os.environ, "SLATE_ODB": odb, "SLATE_CELLS": " ".join(cells)}
        return subprocess.run(["openroad", "-no_init", "-exit", os.path.join(BLOCK, "masters.tcl")], cwd=self.folder, env=env,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True)

    def test_testbench_on_the_routed_netlist(self):
        routed = os.path.join(ROUTED, "6_final.v")
        self.assertTrue(os.path.exists(routed), "run make block first")
        status, text = simulate(self.folder, routed, library_cells())
        self.assertEqual(status, 0, text[-2000:])
        self.assertIn("ncl_add4 testbench: PASS, 512 words", text)

    def test_master_list(self):
        odb = os.path.join(ROUTED, "6_final.odb")
        done = self.masters(odb, library_cells())
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        self.assertIn("every row cell is placed", done.stdout)
        # the same block with its one conb_1 taken out
        lacking = os.path.join(self.folder, "lacking.odb")
        script = os.path.join(self.folder, "remove.tcl")
        with open(script, "w") as handle:
            handle.write(f"read_db {odb}\nset tie [[ord::get_db_block] findInst tie]\n$tie setDoNotTouch 0\n"
                         f"odb::dbInst_destroy $tie\nwrite_db {lacking}\nexit\n")
        removed = subprocess.run(["openroad", "-no_init", "-exit", script], cwd=self.folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        self.assertTrue(os.path.exists(lacking), removed.stdout + removed.stderr)
        done = self.masters(lacking, library_cells())
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("the block lacks conb_1", done.stdout + done.stderr)

    def test_master_list_needs_a_database(self):
        garbled = os.path.join(self.folder, "garbled.odb")
        with open(garbled, "w") as handle:
            handle.write("not a database\n")
        for path, message in ((os.path.join(self.folder, "absent.odb"), "no database"), (garbled, "cannot read")):
            done = self.masters(path, ["inv_1"])
            self.assertNotEqual(done.returncode, 0)
            self.assertIn(message, done.stdout + done.stderr)


class PlatformTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="platform_")
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, source, lefs):
        lib = os.path.join(ROOT, "lib", "slate__tt_025C_1v80.lib")
        gds = os.path.join(ROOT, "build", "gds", "inv_1.gds")
        write_platform.write(source, os.path.join(self.folder, "slate"), lefs, lib, [gds])

    def test_missing_platform(self):
        with self.assertRaisesRegex(write_platform.PlatformError, "no sky130hs platform"):
            self.write(os.path.join(self.folder, "absent"), [os.path.join(ROOT, "lef", "inv_1.lef")])

    def test_missing_lef(self):
        source = os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hs")
        with self.assertRaisesRegex(write_platform.PlatformError, "no LEF of th99_1"):
            self.write(source, [os.path.join(ROOT, "lef", "inv_1.lef"), os.path.join(self.folder, "th99_1.lef")])

    def test_wells_in_the_technology(self):
        source = os.path.join(os.environ["FLOW_HOME"], "platforms", "sky130hs")
        self.write(source, [os.path.join(ROOT, "lef", "inv_1.lef")])
        with open(os.path.join(self.folder, "slate", "slate.tlef")) as handle:
            text = handle.read()
        self.assertLess(text.index("LAYER nwell"), text.index("LAYER li1"))
        self.assertLess(text.index("LAYER pwell"), text.index("LAYER li1"))


if __name__ == "__main__":
    unittest.main()
