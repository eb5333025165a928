"""scripts/genstats.py: a row per generation record, and a failure for anything it cannot read."""

import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from tests.common import OUTPUT, ROOT

SCRIPT = os.path.join(ROOT, "scripts", "genstats.py")

RECORD = {
    "cell": "th22_1", "sites": 11, "bound": 10, "seconds": 7.81, "work": 1.627, "solver": "cpsat",
    "solves": [
        {"model": "th22_1/place/w10/a0", "status": "INFEASIBLE", "work": 4.0, "limit": 20.0, "vars": 1096,
         "constraints": 4866, "detail": {}},
        {"model": "th22_1/place/w11/a0", "status": "OPTIMAL", "work": 0.1, "limit": 20.0, "vars": 1096,
         "constraints": 4866, "detail": {}},
        {"model": "th22_1/route/w11a0/region", "status": "OPTIMAL", "work": 9.0, "limit": 60.0, "vars": 4276,
         "constraints": 20102, "detail": {"least": False}},
        {"model": "th22_1/route/w11a0/region/p0/ZN", "status": "OPTIMAL", "work": 0.1, "limit": 60.0, "vars": 9999,
         "constraints": 99999, "detail": {"least": True}},
        {"result": {"width": 11, "bound": 10}},
    ],
}

TAP = {"cell": "tap_1", "sites": 1, "bound": None, "seconds": 0.0, "work": 0.0, "solver": "cpsat", "solves": []}


class GenStats(unittest.TestCase):
    def setUp(self):
        os.makedirs(OUTPUT, exist_ok=True)
        self.folder = tempfile.mkdtemp(prefix="genstats_", dir=OUTPUT)
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_stats(self, *paths):
        return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)

    def test_row(self):
        done = self.run_stats(self.write("th22_1.json", json.dumps(RECORD)), self.write("tap_1.json", json.dumps(TAP)))
        self.assertEqual(done.returncode, 0, done.stderr)
        # the first routing model, not the larger least-length one, gives the size, and the
        # placement's 4 of 20 units is the largest share, above the routing's 9 of 60
        self.assertEqual(done.stdout.splitlines()[1].split(),
                         ["th22_1", "11", "10", "2", "4", "4276", "20102", "1.627", "20.0%", "7.8"])
        self.assertEqual(done.stdout.splitlines()[2].split()[:3], ["tap_1", "1", "-"])
        self.assertEqual(done.stdout.splitlines()[2].split()[8], "-")

    def test_largest_share_in_both_orders(self):
        solves = RECORD["solves"][:4]
        for order in (solves, solves[::-1]):
            with self.subTest(first=order[0]["model"]):
                record = dict(RECORD, solves=order)
                done = self.run_stats(self.write("th22_1.json", json.dumps(record)))
                self.assertEqual(done.stdout.splitlines()[1].split()[8], "20.0%")

    def test_failed_cell(self):
        failed = dict(RECORD, failed="th22_1: no routable layout from 10 to 16 sites")
        done = self.run_stats(self.write("th22_1.json", json.dumps(failed)), self.write("tap_1.json", json.dumps(TAP)))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no routable layout", done.stderr)
        # the other cells still get their rows
        self.assertEqual(done.stdout.splitlines()[2].split()[0], "tap_1")

    def test_placed_cell_without_bound(self):
        record = dict(RECORD)
        del record["bound"]
        done = self.run_stats(self.write("th22_1.json", json.dumps(record)))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no bound", done.stderr)

    def test_missing_and_garbled(self):
        for path in (os.path.join(self.folder, "absent.json"), self.write("cut.json", '{"cell": "th22_1", "sites"')):
            with self.subTest(path=path):
                done = self.run_stats(path)
                self.assertNotEqual(done.returncode, 0)
                self.assertIn("Error", done.stderr)

    def test_no_records(self):
        self.assertNotEqual(self.run_stats().returncode, 0)


if __name__ == "__main__":
    unittest.main()
