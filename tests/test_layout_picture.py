# ---------------------------------------------------------------------------
# test_layout_picture.py: GDS cell pictures for the datasheets
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/layout-picture"
BUILT_GDS = ROOT / "build/gds/yolt__inv_1.gds"
SAMPLES = 40


def run_picture(*arguments, environment=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)],
        capture_output=True, text=True, env=environment, timeout=120,
    )


def write_gds(path, tops):
    layout = db.Layout()
    layout.dbu = 0.001
    metal = layout.layer(68, 20)
    for number, name in enumerate(tops):
        cell = layout.create_cell(name)
        cell.shapes(metal).insert(db.Box(0, 0, 460 * (number + 1), 4080))
    layout.write(str(path))
    return path


def write_nested_gds(path, flat):
    layout = db.Layout()
    layout.dbu = 0.001
    leaf = layout.create_cell("leaf")
    middle = layout.create_cell("middle")
    top = layout.create_cell("top")
    leaf.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 300, 300))
    middle.shapes(layout.layer(67, 20)).insert(db.Box(0, 0, 1000, 200))
    middle.insert(db.CellInstArray(leaf.cell_index(), db.Trans(100, 400)))
    top.insert(db.CellInstArray(middle.cell_index(), db.Trans(200, 300)))
    top.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 1500, 1200))
    top.shapes(layout.layer(67, 5)).insert(db.Text("A", db.Trans(500, 500)))
    if flat:
        top.flatten(True)
    layout.write(str(path))
    return path


class LayoutPicture(unittest.TestCase):

    def setUp(self):
        self.assertTrue(BUILT_GDS.is_file(), f"{BUILT_GDS} is not built: run make first")
        scratch = tempfile.TemporaryDirectory(prefix="layout-picture-")
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)
        self.out = self.folder / "picture.png"

    def assert_fails(self, *arguments, names, environment=None):
        before = sorted(self.folder.iterdir())
        result = run_picture(*arguments, environment=environment)
        self.assertNotEqual(result.returncode, 0, result.stderr)
        lines = result.stderr.splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertIn(str(names), lines[0])
        self.assertEqual(result.stdout, "")
        self.assertEqual(sorted(self.folder.iterdir()), before, "a file was left behind")
        return lines[0]

    # ---- pictures

    def test_inv_1_size_and_contents(self):
        result = run_picture(BUILT_GDS, self.out, "--width", 400)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")

        layout = db.Layout()
        layout.read(str(BUILT_GDS))
        box = layout.top_cell().dbbox()
        picture = lay.PixelBuffer.read_png(str(self.out))
        self.assertEqual(picture.width(), 400)
        self.assertEqual(picture.height(), round(400 * box.height() / box.width()))

        colours = {picture.pixel(picture.width() * i // SAMPLES, picture.height() * j // SAMPLES)
                   for i in range(SAMPLES) for j in range(SAMPLES)}
        self.assertGreater(len(colours), 4)
        self.assertEqual(picture.pixel(0, 0) & 0xffffff, 0xffffff, "background is not white")

    def test_two_runs_give_same_bytes(self):
        second = self.folder / "second.png"
        for out in (self.out, second):
            result = run_picture(BUILT_GDS, out)
            self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(self.out.read_bytes(), second.read_bytes())
        self.assertEqual(lay.PixelBuffer.read_png(str(self.out)).width(), 800)

    def test_every_hierarchy_level_is_drawn(self):
        nested = write_nested_gds(self.folder / "nested.gds", flat=False)
        flat = write_nested_gds(self.folder / "flat.gds", flat=True)
        flat_out = self.folder / "flat.png"
        for gds, out in ((nested, self.out), (flat, flat_out)):
            result = run_picture(gds, out, "--width", 300)
            self.assertEqual(result.returncode, 0, result.stderr)
        # PixelBuffer.to_bytes is missing from KLayout 0.30.8, so the images are compared with ==
        nested_image = lay.PixelBuffer.read_png(str(self.out))
        flat_image = lay.PixelBuffer.read_png(str(flat_out))
        self.assertEqual((nested_image.width(), nested_image.height()), (flat_image.width(), flat_image.height()))
        self.assertTrue(nested_image == flat_image)

    def test_cell_option_picks_one_of_two_tops(self):
        gds = write_gds(self.folder / "two.gds", ["one", "two"])
        result = run_picture(gds, self.out, "--cell", "two", "--width", 200)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(lay.PixelBuffer.read_png(str(self.out)).height(), round(200 * 4080 / 920))

    # ---- failures

    def test_missing_gds_fails(self):
        missing = self.folder / "missing.gds"
        self.assertIn("no such GDS file", self.assert_fails(missing, self.out, names=missing))

    def test_garbled_gds_fails(self):
        garbled = self.folder / "garbled.gds"
        garbled.write_bytes(b"\x17\x42junk\x00\xff")
        self.assertIn("not a GDS stream", self.assert_fails(garbled, self.out, names=garbled))

    def test_truncated_gds_fails(self):
        truncated = self.folder / "truncated.gds"
        truncated.write_bytes(BUILT_GDS.read_bytes()[:101])
        self.assertIn("unreadable GDS", self.assert_fails(truncated, self.out, names=truncated))

    def test_two_top_cells_without_cell_option_fail(self):
        gds = write_gds(self.folder / "two.gds", ["one", "two"])
        self.assertIn("--cell", self.assert_fails(gds, self.out, names=gds))

    def test_unknown_cell_fails(self):
        gds = write_gds(self.folder / "one.gds", ["one"])
        self.assertIn("no cell named three", self.assert_fails(gds, self.out, "--cell", "three", names=gds))

    def test_zero_width_fails(self):
        self.assertIn("--width 0", self.assert_fails(BUILT_GDS, self.out, "--width", 0, names=self.out))

    def test_missing_output_folder_fails(self):
        out = self.folder / "absent" / "picture.png"
        self.assert_fails(BUILT_GDS, out, names=out)

    def test_unset_pdk_root_fails(self):
        environment = dict(os.environ, PDK_ROOT="")
        self.assert_fails(BUILT_GDS, self.out, names="sky130A.lyp", environment=environment)


if __name__ == "__main__":
    unittest.main()
