"""Magic's GDS of every generated .mag must match slategen's own GDS."""

import os
import shutil
import sys
import tempfile
import unittest

import klayout.db as db

from tests.common import MAGICRC, OUTPUT, ROOT, SLATEGEN, library_cells, run

TEMPLATE = os.path.join(ROOT, "tests", "cases", "template_cell")
METAL1 = (68, 20)


def magic_gds(mag_folder, cell, gds):
    run(
        ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "scripts/mag2gds.tcl"],
        SLATE_CELL=cell, SLATE_MAG=mag_folder, SLATE_GDS=gds,
    )


def layer_xor(first, second):
    """First differing box (um) of each layer/datatype whose polygons differ."""
    layouts = []
    for path in (first, second):
        layout = db.Layout()
        layout.read(path)
        layouts.append(layout)
    dbu = layouts[0].dbu
    keys = sorted({(info.layer, info.datatype) for layout in layouts for info in layout.layer_infos()})

    differences = {}
    for key in keys:
        regions = []
        for layout in layouts:
            index = layout.find_layer(*key)
            region = db.Region()
            if index is not None:
                # Region skips text, so labels never count as shapes
                region = db.Region(layout.top_cell().begin_shapes_rec(index))
                region = region.transformed(db.ICplxTrans(layout.dbu / dbu, 0, False, 0, 0))
            regions.append(region)
        difference = regions[0] ^ regions[1]
        if not difference.is_empty():
            box = min((polygon.bbox() for polygon in difference.each()), key=lambda box: (box.bottom, box.left))
            differences[key] = box.to_dtype(dbu)
    return differences


class ViewsTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        os.makedirs(OUTPUT, exist_ok=True)
        cls.folder = tempfile.mkdtemp(prefix="views_", dir=OUTPUT)
        cls.addClassCleanup(shutil.rmtree, cls.folder)

        # the library as `make lib` drew it
        cls.library = os.path.join(ROOT, "build")

        cls.template = os.path.join(cls.folder, "template")
        run([SLATEGEN, "--python", sys.executable, "--out", cls.template,
             "--placement", f"{TEMPLATE}.place", f"{TEMPLATE}.spice"])

    def check_views(self, build, cell):
        written = os.path.join(self.folder, f"{cell}.magic.gds")
        magic_gds(os.path.join(build, "mag"), cell, written)
        differences = layer_xor(os.path.join(build, "gds", f"{cell}.gds"), written)
        if differences:
            lines = [f"layer {layer}/{datatype} first at {box}" for (layer, datatype), box in differences.items()]
            self.fail(f"{cell}: Magic's GDS differs from slategen's\n  " + "\n  ".join(lines))

    def test_library_cells(self):
        for cell in library_cells():
            with self.subTest(cell=cell):
                self.check_views(self.library, cell)

    def test_template_cell(self):
        self.check_views(self.template, "template_cell")

    def test_moved_rectangle(self):
        with open(os.path.join(self.library, "mag", "inv_1.mag")) as handle:
            lines = handle.read().splitlines(keepends=True)

        # one .mag unit is 5 nm under magscale 1 2
        self.assertIn("magscale 1 2\n", lines)
        first = lines.index("<< metal1 >>\n") + 1
        word, *corners = lines[first].split()
        self.assertEqual(word, "rect")
        left, bottom, right, top = map(int, corners)
        lines[first] = f"rect {left + 1} {bottom} {right + 1} {top}\n"

        moved = os.path.join(self.folder, "moved")
        os.makedirs(moved)
        with open(os.path.join(moved, "inv_1.mag"), "w") as handle:
            handle.writelines(lines)
        written = os.path.join(moved, "inv_1.gds")
        magic_gds(moved, "inv_1", written)

        differences = layer_xor(os.path.join(self.library, "gds", "inv_1.gds"), written)
        self.assertEqual(set(differences), {METAL1})


if __name__ == "__main__":
    unittest.main()
