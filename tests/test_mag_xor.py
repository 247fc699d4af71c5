# ---------------------------------------------------------------------------
# test_mag_xor.py: the .mag to GDS XOR check
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/mag-xor"
CELL = "yolt__inv_1"
BUILT_MAG = ROOT / "build/views/mag" / f"{CELL}.mag"
BUILT_GDS = ROOT / "build/gds" / f"{CELL}.gds"
BUILT_NETLIST = ROOT / "build/xschem" / f"{CELL}.spice"
SCRATCH = ROOT / "build/test-mag-xor"


def run_check(folder, environment=None):
    return subprocess.run(
        [sys.executable, str(SCRIPT), CELL, "--mag", str(folder / "mag"), "--gds", str(folder / "gds"),
         "--netlist", str(folder / "netlist"), "--run", str(folder / "run")],
        capture_output=True, text=True, env=environment, timeout=300,
    )


class MagXor(unittest.TestCase):

    def setUp(self):
        for path in (BUILT_MAG, BUILT_GDS, BUILT_NETLIST):
            self.assertTrue(path.is_file(), f"{path} is not built: run make first")
        self.folder = SCRATCH / self.id().split(".")[-1]
        shutil.rmtree(self.folder, ignore_errors=True)
        (self.folder / "mag").mkdir(parents=True)
        (self.folder / "gds").mkdir(parents=True)
        (self.folder / "netlist").mkdir(parents=True)
        self.netlist = self.folder / "netlist" / f"{CELL}.spice"
        shutil.copy(BUILT_NETLIST, self.netlist)
        self.mag = self.folder / "mag" / f"{CELL}.mag"
        self.gds = self.folder / "gds" / f"{CELL}.gds"
        shutil.copy(BUILT_MAG, self.mag)
        shutil.copy(BUILT_GDS, self.gds)

    def edit_mag(self, change):
        lines = self.mag.read_text().splitlines()
        changed = change(lines)
        self.assertNotEqual(changed, lines, "the edit changed nothing")
        self.mag.write_text("\n".join(changed) + "\n")

    def assert_fails(self, expected, environment=None):
        result = run_check(self.folder, environment)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(f"FAIL {CELL}", result.stdout)
        self.assertRegex(result.stdout, expected)

    # ---- clean pair

    def test_built_view_passes(self):
        result = run_check(self.folder)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(f"pass {CELL}", result.stdout)

    # ---- geometry

    def test_shape_moved_one_grid_step_fails(self):
        def move(lines):
            index = lines.index("<< pdiff >>") + 1
            x0, y0, x1, y1 = map(int, lines[index].split()[1:])
            lines = list(lines)
            lines[index] = f"rect {x0 + 1} {y0} {x1 + 1} {y1}"
            return lines
        self.edit_mag(move)
        self.assert_fails(r"65/20 XOR holds")

    def test_layer_only_in_mag_fails(self):
        def add_metal2(lines):
            index = lines.index("<< labels >>")
            return lines[:index] + ["<< metal2 >>", "rect 0 0 40 40"] + lines[index:]
        self.edit_mag(add_metal2)
        self.assert_fails(r"69/20 only in the GDS that Magic wrote")

    def test_layer_only_in_gds_fails(self):
        layout = db.Layout()
        layout.read(str(self.gds))
        layout.top_cell().shapes(layout.layer(69, 20)).insert(db.Box(0, 0, 200, 200))
        layout.write(str(self.gds))
        self.assert_fails(r"69/20 only in yolt__inv_1\.gds")

    def test_layer_header_deleted_fails(self):
        self.edit_mag(lambda lines: [line for line in lines if line != "<< pdiff >>"])
        self.assert_fails(r"65/20 XOR holds")

    def test_diffusion_shapes_deleted_fails(self):
        def drop_diffusion(lines):
            kept, layer = [], None
            for line in lines:
                if line.startswith("<< "):
                    layer = line
                if layer in ("<< pdiff >>", "<< ndiff >>") and line.startswith("rect "):
                    continue
                kept.append(line)
            return kept
        self.edit_mag(drop_diffusion)
        self.assert_fails(r"65/20 XOR holds")

    def test_mask_hints_deleted_fails(self):
        self.edit_mag(lambda lines: [line for line in lines if not line.startswith("string MASKHINTS_")])
        self.assert_fails(r"93/44 XOR holds")

    # ---- pins and labels

    def test_port_lines_deleted_fails(self):
        self.edit_mag(lambda lines: [line for line in lines if not line.startswith("port ")])
        self.assert_fails(r"67/16 only in yolt__inv_1\.gds")
        self.assert_fails(r"port A of the subcircuit has no port label")

    def test_label_moved_one_grid_step_fails(self):
        def move_label(lines):
            return [re.sub(r"^flabel locali s (\d+) ", lambda m: f"flabel locali s {int(m.group(1)) + 1} ", line)
                    if line.endswith(" A") else line for line in lines]
        self.edit_mag(move_label)
        self.assert_fails(r"67/5 texts differ")

    def test_label_renamed_fails(self):
        self.edit_mag(lambda lines: [line[:-2] + " B" if line.startswith("flabel") and line.endswith(" A") else line
                                     for line in lines])
        self.assert_fails(r"67/5 texts differ: missing \[\('A'")

    # ---- port numbers

    def test_port_numbers_swapped_fails(self):
        def swap(lines):
            numbers = {"port 2 ": "port 6 ", "port 6 ": "port 2 "}
            return [numbers[line[:7]] + line[7:] if line[:7] in numbers else line for line in lines]
        self.edit_mag(swap)
        self.assert_fails(r"port VGND is numbered \[6\] in the \.mag, 2 in the subcircuit")

    def test_port_order_of_subcircuit_changed_fails(self):
        text = self.netlist.read_text()
        self.netlist.write_text(text.replace(f".subckt {CELL} A VGND", f".subckt {CELL} VGND A"))
        self.assert_fails(r"port VGND is numbered \[2\] in the \.mag, 1 in the subcircuit")

    def test_port_missing_from_subcircuit_fails(self):
        text = self.netlist.read_text()
        self.netlist.write_text(text.replace(" VPWR Y\n", " VPWR\n", 1))
        self.assert_fails(r"port label Y of the \.mag is not a port of the subcircuit")

    # ---- missing and garbled inputs

    def test_missing_netlist_fails(self):
        self.netlist.unlink()
        self.assert_fails(r"no such netlist")

    def test_netlist_without_subcircuit_fails(self):
        self.netlist.write_text("* nothing here\n")
        self.assert_fails(r"no \.subckt yolt__inv_1")

    def test_missing_mag_fails(self):
        self.mag.unlink()
        self.assert_fails(r"no such \.mag file")

    def test_missing_gds_fails(self):
        self.gds.unlink()
        self.assert_fails(r"no such GDS file")

    def test_garbled_mag_fails(self):
        self.mag.write_text("hello\nthis is not a layout\n")
        self.assert_fails(r"not a Magic layout")

    def test_truncated_mag_fails(self):
        self.mag.write_text(BUILT_MAG.read_text()[:300])
        self.assert_fails(r"Magic reported")

    def test_garbled_gds_fails(self):
        self.gds.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream" * 10)
        self.assert_fails(r"unreadable GDS")

    def test_magic_missing_fails(self):
        environment = dict(os.environ, PATH="/nonexistent")
        self.assert_fails(r"magic is not on PATH", environment)


if __name__ == "__main__":
    unittest.main()
