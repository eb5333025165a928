"""Well shapes in the committed LEF: only in ports that have no metal."""

import os
import re
import unittest

from tests.common import ROOT, library_cells


def ports(path):
    """{pin: [layers of each of its ports]} of one LEF macro."""
    with open(path) as handle:
        text = handle.read()
    found = {}
    for pin, body in re.findall(r"(?ms)^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", text):
        found[pin] = [re.findall(r"LAYER (\S+) ;", port) for port in re.findall(r"(?ms)^\s*PORT\s*$(.*?)^\s*END\s*$", body)]
    if not found:
        raise AssertionError(f"{path} has no PIN")
    return found


class LefTest(unittest.TestCase):
    def test_rails_hold_metal_only(self):
        for cell in library_cells():
            for pin, layers in ports(os.path.join(ROOT, "lef", f"{cell}.lef")).items():
                for port in layers:
                    if any(layer == "li1" or layer.startswith("met") for layer in port):
                        with self.subTest(cell=cell, pin=pin):
                            self.assertFalse({"nwell", "pwell"} & set(port), port)

    def test_tap_rail_and_body_pins(self):
        tap = ports(os.path.join(ROOT, "lef", "tap_1.lef"))
        self.assertEqual(sorted(tap), ["VGND", "VPWR"])
        self.assertEqual(tap["VPWR"], [["li1", "met1"]])
        logic = ports(os.path.join(ROOT, "lef", "inv_1.lef"))
        self.assertEqual(logic["VPB"], [["nwell"]])
        self.assertEqual(logic["VNB"], [["pwell"]])


    def test_cell_mcons_are_obstructions(self):
        # th22_1 has met1 straps off the rails, and the rail mcons stay in the rail ports
        with open(os.path.join(ROOT, "lef", "th22_1.lef")) as handle:
            text = handle.read()
        obstruction = re.search(r"(?ms)^\s*OBS\s*$(.*?)^\s*END\s*$", text).group(1)
        cuts = re.search(r"LAYER mcon ;\n((?:\s*RECT .*\n)+)", obstruction)
        self.assertTrue(cuts, "no mcon obstruction")
        for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", cuts.group(1)):
            middle = (float(rect[1]) + float(rect[3])) / 2
            self.assertTrue(0.1 < middle < 3.23, rect)


if __name__ == "__main__":
    unittest.main()
