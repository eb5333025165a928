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
    "cell": "th22_1", "sites": 10, "seconds": 7.81, "work": 1.627, "solver": "cpsat",
    "solves": [
        {"model": "th22_1/place/w10/a0", "status": "OPTIMAL", "work": 0.1, "vars": 1096, "constraints": 4866, "detail": {}},
        {"model": "th22_1/route/w10a0/region", "status": "OPTIMAL", "work": 1.4, "vars": 4276, "constraints": 20102,
         "detail": {"least": False}},
        {"model": "th22_1/route/w10a0/region/p0/ZN", "status": "OPTIMAL", "work": 0.1, "vars": 9999, "constraints": 99999,
         "detail": {"least": True}},
        {"result": {"width": 10}},
    ],
}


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
        done = self.run_stats(self.write("th22_1.json", json.dumps(RECORD)))
        self.assertEqual(done.returncode, 0, done.stderr)
        # the first routing model, not the larger least-length one, gives the size
        self.assertEqual(done.stdout.splitlines()[1].split(),
                         ["th22_1", "10", "1", "3", "4276", "20102", "1.627", "7.8"])

    def test_failed_cell(self):
        failed = dict(RECORD, failed="th22_1: no routable layout from 10 to 14 sites")
        done = self.run_stats(self.write("th22_1.json", json.dumps(failed)))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no routable layout", done.stderr)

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
