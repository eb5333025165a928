"""A second build of the library must give the bytes of the first, which `make lib` left in build/."""

import os
import shutil
import sys
import tempfile
import unittest

from tests.common import OUTPUT, ROOT, SLATEGEN, library_cells, run

VIEWS = ("gds", "mag")


def first_difference(first, second):
    """Offset of the first byte that differs, or None when the files are equal."""
    with open(first, "rb") as handle:
        one = handle.read()
    with open(second, "rb") as handle:
        two = handle.read()
    if one == two:
        return None
    for offset, (a, b) in enumerate(zip(one, two)):
        if a != b:
            return offset
    return min(len(one), len(two))


class RebuildTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        os.makedirs(OUTPUT, exist_ok=True)
        cls.folder = tempfile.mkdtemp(prefix="rebuild_", dir=OUTPUT)
        cls.addClassCleanup(shutil.rmtree, cls.folder)

        spice = [os.path.join(ROOT, "cells", f"{cell}.spice") for cell in library_cells()]
        second = os.path.join(cls.folder, "second")
        run([SLATEGEN, "--python", sys.executable, "--out", second, *spice])
        cls.builds = [os.path.join(ROOT, "build"), second]

    def test_same_bytes(self):
        first, second = self.builds
        for cell in library_cells():
            for view in VIEWS:
                with self.subTest(cell=cell, view=view):
                    name = os.path.join(view, f"{cell}.{view}")
                    offset = first_difference(os.path.join(first, name), os.path.join(second, name))
                    self.assertIsNone(offset, f"{name}: the two builds differ at byte {offset}")

    def test_flipped_byte(self):
        original = os.path.join(self.builds[0], "gds", "inv_1.gds")
        copy = os.path.join(self.folder, "flipped.gds")
        with open(original, "rb") as handle:
            data = bytearray(handle.read())
        middle = len(data) // 2
        data[middle] ^= 0xFF
        with open(copy, "wb") as handle:
            handle.write(data)

        self.assertEqual(first_difference(original, copy), middle)


if __name__ == "__main__":
    unittest.main()
