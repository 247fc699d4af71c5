# ---------------------------------------------------------------------------
# test_flow_recipe.py: a user's design through ORFS on the Yolt platform
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = ROOT / "flow/platform/yolt12t"
CHECK = ROOT / "flow/route-violations"
RECIPE = ROOT / "tests/cases/flow/config.mk"
COUNTER = ROOT / "tests/cases/flow/counter/config.mk"
COUNTER_ASYNC = ROOT / "tests/cases/flow/counter_async_reset/config.mk"
REGISTERS = PLATFORM / "registers.tcl"
TEMPLATE = ROOT / "template/yolt12t.toml"
VIEWS = ROOT / "build/views"
SCRATCH = ROOT / "build/test-flow-recipe"
METRIC = "detailedroute__route__drc_errors"
FLOW_CORES = 2
FLOW_TIMEOUT_S = 600

# A report of three violations, as the detailed router writes it
REPORT = """violation type: Short
\tsrcs: inst:buf_2_0 net:n_0_0
\tbbox = (24.5250, 30.0050) - (24.6950, 30.1750) on Layer li1
violation type: Metal Spacing
\tsrcs: inst:buf_2_0 net:y_0
\tbbox = (25.3850, 31.3650) - (25.4450, 31.5350) on Layer li1
violation type: Min Area
\tsrcs: net:n_0_0
\tbbox = (24.5250, 30.0050) - (24.6950, 30.1750) on Layer li1
"""


def quiet_environment():
    """The caller's make variables stay out of a flow started here."""
    return {name: value for name, value in os.environ.items() if name not in {"MAKEFLAGS", "MFLAGS", "MAKELEVEL"}}


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise AssertionError(f"FLOW_HOME ({home}) holds no OpenROAD-flow-scripts")
    return Path(home)


def count_violations(metrics, report):
    return subprocess.run([sys.executable, str(CHECK), "--metrics", str(metrics), "--report", str(report)],
                          capture_output=True, text=True, timeout=60)


# ---------------------------------------------------------------------------
# The violation count
# ---------------------------------------------------------------------------

class RouteViolations(unittest.TestCase):

    def setUp(self):
        self.folder = SCRATCH / "count" / self.id().split(".")[-1]
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        self.metrics = self.folder / "5_2_route.json"
        self.report = self.folder / "5_route_drc.rpt"

    def write(self, metrics, report):
        self.metrics.write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
        self.report.write_text(report)

    def assert_fails(self, expected):
        result = count_violations(self.metrics, self.report)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn("FAIL route-violations", result.stdout)
        self.assertRegex(result.stdout, expected)

    def test_clean_run_passes(self):
        self.write({METRIC: 0, "detailedroute__route__wirelength": 172}, "")
        result = count_violations(self.metrics, self.report)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("PASS route-violations: 0 detailed-route violations", result.stdout)

    def test_violations_fail(self):
        self.write({METRIC: 3}, REPORT)
        self.assert_fails("3 detailed-route violations")

    def test_missing_metrics_fail(self):
        self.report.write_text("")
        self.assert_fails("5_2_route.json: .*No such file")

    def test_garbled_metrics_fail(self):
        self.write('{"detailedroute__route__drc_errors": 0', "")
        self.assert_fails("5_2_route.json: ")

    def test_absent_count_fails(self):
        self.write({"detailedroute__route__wirelength": 172}, "")
        self.assert_fails(f"no {METRIC}")

    def test_count_that_is_no_count_fails(self):
        for value in ("0", -1, 0.0, True, None):
            with self.subTest(value=value):
                self.write({METRIC: value}, "")
                self.assert_fails("not a count")

    def test_missing_report_fails(self):
        self.metrics.write_text(json.dumps({METRIC: 0}))
        self.assert_fails("5_route_drc.rpt: .*No such file")

    def test_report_without_entries_fails(self):
        self.write({METRIC: 0}, "Short at (24.5, 30.0)\n")
        self.assert_fails("no 'violation type:' entry")

    def test_report_that_disagrees_fails(self):
        self.write({METRIC: 0}, REPORT)
        self.assert_fails("counts 0 violations but .* lists 3")


# ---------------------------------------------------------------------------
# The library block's netlist
# ---------------------------------------------------------------------------

class LibraryNetlist(unittest.TestCase):

    def setUp(self):
        self.folder = SCRATCH / "netlist" / self.id().split(".")[-1]
        shutil.rmtree(self.folder, ignore_errors=True)
        (self.folder / "cells").mkdir(parents=True)
        (self.folder / "lef").mkdir()
        self.out = self.folder / "yolt_library.v"

    def cell(self, name, ports, devices, pins):
        (self.folder / "cells" / f"{name}.sp").write_text(
            f".subckt yolt__{name} {ports} VGND VNB VPB VPWR\n{devices}.ends\n")
        body = "".join(f"    PIN {pin}\n        DIRECTION {direction} ;\n        USE SIGNAL ;\n    END {pin}\n"
                       for pin, direction in pins)
        (self.folder / "lef" / f"yolt__{name}.lef").write_text(f"MACRO yolt__{name}\n{body}END yolt__{name}\n")

    def generate(self, cells):
        config = self.folder / "yolt.toml"
        config.write_text(f"[library]\ncells = {json.dumps(cells)}\n")
        return subprocess.run([sys.executable, str(ROOT / "block/library/netlist.py"), "--config", str(config),
                               "--cells", str(self.folder / "cells"), "--lef", str(self.folder / "lef"),
                               "--lanes", "2", "--out", str(self.out)], capture_output=True, text=True, timeout=60)

    def assert_refused(self, result, expected):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertRegex(result.stderr, expected)
        self.assertFalse(self.out.exists())

    def test_every_cell_with_devices_is_placed_and_switches(self):
        device = "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
        self.cell("nand2_1", "A B Y", device, [("A", "INPUT"), ("B", "INPUT"), ("Y", "OUTPUT")])
        self.cell("conb_1", "HI LO", device, [("HI", "OUTPUT"), ("LO", "OUTPUT")])
        self.cell("tap_1", "", "", [])
        result = self.generate(["yolt__nand2_1", "yolt__conb_1", "yolt__tap_1"])
        self.assertEqual(result.returncode, 0, result.stderr)
        text = self.out.read_text()
        self.assertTrue(text.startswith("// Generated by block/library/netlist.py"), text)
        self.assertIn("yolt__nand2_1 nand2_1_1 (.A(a_1), .B(nand2_1_1_b), .Y(y_1));", text)
        self.assertIn("yolt__conb_1 conb_1_0 (.HI(conb_1_0_hi), .LO(conb_1_0_lo));", text)
        self.assertIn("input  nand2_1_0_b;", text)
        self.assertNotIn("tap_1", text)

    def test_missing_config_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "block/library/netlist.py"), "--config",
                                 str(self.folder / "none.toml"), "--out", str(self.out)],
                                capture_output=True, text=True, timeout=60)
        self.assert_refused(result, "none.toml: .*No such file")

    def test_cell_without_source_fails(self):
        self.assert_refused(self.generate(["yolt__inv_1"]), r"inv_1\.sp: .*No such file")

    def test_garbled_lef_fails(self):
        self.cell("inv_1", "A Y", "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n", [])
        (self.folder / "lef/yolt__inv_1.lef").write_text("MACRO yolt__inv_1\n    PIN A\n    END A\nEND yolt__inv_1\n")
        self.assert_refused(self.generate(["yolt__inv_1"]), "pin A of yolt__inv_1 has no USE or DIRECTION")

    def flip_flop(self, storage, name="tspcff_1"):
        devices = "XM1 Q D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
        if storage:
            devices = f"* storage: {storage}\n{devices}"
        self.cell(name, "CLK D Q", devices, [("CLK", "INPUT"), ("D", "INPUT"), ("Q", "OUTPUT")])

    def test_sequential_cell_is_clocked_from_the_clock_port(self):
        self.cell("inv_1", "A Y", "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n",
                  [("A", "INPUT"), ("Y", "OUTPUT")])
        self.flip_flop("ff IQ IQ_N next_state D clocked_on CLK")
        result = self.generate(["yolt__inv_1", "yolt__tspcff_1"])
        self.assertEqual(result.returncode, 0, result.stderr)
        text = self.out.read_text()
        self.assertIn("module yolt_library (\n    CLK,", text)
        self.assertIn("input  CLK;", text)
        self.assertIn("yolt__inv_1 inv_1_1 (.A(a_1), .Y(y_1));", text)
        self.assertIn("yolt__tspcff_1 tspcff_1_0 (.CLK(CLK), .D(y_0), .Q(tspcff_1_0_q));", text)
        self.assertIn("yolt__tspcff_1 tspcff_1_1 (.CLK(CLK), .D(y_1), .Q(tspcff_1_1_q));", text)
        self.assertIn("output tspcff_1_1_q;", text)
        self.assertIn("output y_1;", text)

    def test_sequential_cell_ahead_of_the_chain_takes_its_end(self):
        self.flip_flop("ff IQ IQ_N next_state D clocked_on CLK")
        self.cell("inv_1", "A Y", "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n",
                  [("A", "INPUT"), ("Y", "OUTPUT")])
        result = self.generate(["yolt__tspcff_1", "yolt__inv_1"])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("yolt__tspcff_1 tspcff_1_0 (.CLK(CLK), .D(y_0), .Q(tspcff_1_0_q));", self.out.read_text())

    def test_latch_enable_and_extra_input(self):
        device = "XM1 Q D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
        self.cell("plat_1", "GATE D B Q", f"* storage: latch IQ IQ_N data_in D & !B enable GATE\n{device}",
                  [("D", "INPUT"), ("B", "INPUT"), ("GATE", "INPUT"), ("Q", "OUTPUT")])
        result = self.generate(["yolt__plat_1"])
        self.assertEqual(result.returncode, 0, result.stderr)
        text = self.out.read_text()
        self.assertIn("yolt__plat_1 plat_1_1 (.GATE(CLK), .D(a_1), .B(plat_1_1_b), .Q(plat_1_1_q));", text)
        self.assertIn("input  plat_1_1_b;", text)

    def test_no_sequential_cell_gives_no_clock_port(self):
        self.cell("inv_1", "A Y", "XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n",
                  [("A", "INPUT"), ("Y", "OUTPUT")])
        result = self.generate(["yolt__inv_1"])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertNotIn("CLK", self.out.read_text())

    def test_clocked_cell_without_storage_is_refused(self):
        self.flip_flop("", name="dfxtp_1")
        self.assert_refused(self.generate(["yolt__dfxtp_1"]), r"clock or gate input, but .*dfxtp_1\.sp holds no storage line")

    def test_garbled_storage_line_fails(self):
        cases = {
            "ff": "a storage line reads",
            "flop IQ IQ_N next_state D clocked_on CLK": "a storage line reads",
            "ff IQ IQ_N next_state D": "a storage line reads",
            "ff IQ IQ_N next_state D clocked_on": "a storage line reads",
            "ff IQ IQ_N next_state clocked_on CLK": "a storage line reads",
            "ff IQ IQ_N clocked_on CLK next_state D": "a storage line reads",
            "latch IQ IQ_N next_state D clocked_on CLK": "a storage line reads",
            "ff IQ IQ next_state D clocked_on CLK": "must differ",
            "ff IQ IQ_N next_state D clocked_on CLK;": "clocked_on is no expression",
            "ff IQ IQ_N next_state (D clocked_on CLK": "next_state is no expression",
            "ff IQ IQ_N next_state D & & D clocked_on CLK": "next_state is no expression",
            "ff IQ IQ_N next_state D CLK clocked_on CLK": "next_state is no expression",
            "ff IQ IQ_N next_state D clocked_on 1": "clocked_on reads no pin",
            "ff IQ IQ_N next_state D clocked_on CK": "clocked_on reads 'CK', which is no port",
            "ff IQ IQ_N next_state D clocked_on D": "reads D as data and clock",
        }
        for storage, expected in cases.items():
            with self.subTest(storage=storage):
                self.out.unlink(missing_ok=True)
                self.flip_flop(storage)
                self.assert_refused(self.generate(["yolt__tspcff_1"]), expected)

    def test_second_storage_line_fails(self):
        self.flip_flop("ff IQ IQ_N next_state D clocked_on CLK")
        source = self.folder / "cells/tspcff_1.sp"
        source.write_text("* storage: ff IQ IQ_N next_state D clocked_on CLK\n" + source.read_text())
        self.assert_refused(self.generate(["yolt__tspcff_1"]), r"tspcff_1\.sp:3: a second storage line")

    def test_clock_that_is_no_lef_input_fails(self):
        device = "XM1 Q D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
        self.cell("tspcff_1", "CLK D Q", f"* storage: ff IQ IQ_N next_state D clocked_on CLK\n{device}",
                  [("D", "INPUT"), ("Q", "OUTPUT")])
        self.assert_refused(self.generate(["yolt__tspcff_1"]), "reads CLK, which is no input pin of its LEF")

    def test_unreadable_source_fails(self):
        (self.folder / "cells/tspcff_1.sp").write_bytes(b"* storage: ff \xff\xfe\n.subckt yolt__tspcff_1 CLK D Q\n")
        self.assert_refused(self.generate(["yolt__tspcff_1"]), r"tspcff_1\.sp: .*codec can't decode")

    def test_source_without_subcircuit_fails(self):
        (self.folder / "cells/tspcff_1.sp").write_text("* storage: ff IQ IQ_N next_state D clocked_on CLK\n")
        self.assert_refused(self.generate(["yolt__tspcff_1"]), r"tspcff_1\.sp: no \.subckt")

    def test_library_without_a_chain_fails(self):
        self.cell("conb_1", "HI LO", "XM1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15\n",
                  [("HI", "OUTPUT"), ("LO", "OUTPUT")])
        self.assert_refused(self.generate(["yolt__conb_1"]), "nothing to chain")


# ---------------------------------------------------------------------------
# The platform's tap check
# ---------------------------------------------------------------------------

class TapDistance(unittest.TestCase):
    """Taps from the platform's tapcell.tcl on an inverter's floorplan, with the check that follows them."""

    def setUp(self):
        self.lef = VIEWS / "lef"
        self.lib = VIEWS / "lib/tt_027C_1v80/yolt12t.lib"
        for path in (self.lef / "yolt12t_site.lef", self.lef / "yolt__tap_1.lef", self.lef / "yolt__inv_1.lef", self.lib):
            self.assertTrue(path.is_file(), f"{path} is not built: run make first")
        self.folder = SCRATCH / "taps" / self.id().split(".")[-1]
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)
        (self.folder / "template").mkdir()
        shutil.copy(TEMPLATE, self.folder / "template/yolt12t.toml")
        (self.folder / "one.v").write_text("module one (a, y);\n  input a;\n  output y;\n"
                                           "  yolt__inv_1 inverter (.A(a), .Y(y));\nendmodule\n")

    def place_taps(self, core_width_um, after=""):
        tech = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
        self.assertTrue(tech.is_file(), f"{tech}: no technology LEF (is PDK_ROOT set?)")
        script = self.folder / "taps.tcl"
        script.write_text("\n".join([
            f"read_lef {tech}",
            f"read_lef {self.lef / 'yolt12t_site.lef'}",
            f"read_lef {self.lef / 'yolt__tap_1.lef'}",
            f"read_lef {self.lef / 'yolt__inv_1.lef'}",
            f"read_liberty {self.lib}",
            f"read_verilog {self.folder / 'one.v'}",
            "link_design one",
            f"initialize_floorplan -die_area {{0 0 {core_width_um + 9.2:.2f} 48.96}} "
            f"-core_area {{4.60 4.08 {core_width_um + 4.6:.2f} 44.88}} -site yolt12t",
            f"source {PLATFORM / 'tapcell.tcl'}",
            after,
            "puts TAPS-DONE",
        ]) + "\n")
        environment = quiet_environment() | {"YOLT_HOME": str(self.folder), "TAP_CELL_NAME": "yolt__tap_1"}
        return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], capture_output=True,
                              text=True, env=environment, timeout=120, cwd=self.folder)

    def assert_refused(self, result, expected):
        self.assertNotIn("TAPS-DONE", result.stdout, result.stdout + result.stderr)
        self.assertRegex(result.stdout + result.stderr, expected)

    def test_taps_cover_every_site(self):
        result = self.place_taps(50.6)
        self.assertIn("TAPS-DONE", result.stdout, result.stdout + result.stderr)
        self.assertRegex(result.stdout, r"every site lies within 1[0-4]\.\d\d um of a tap of its well \(LU.2 allows 15 um\)")

    def test_missing_tap_fails(self):
        after = ("foreach inst [[ord::get_db_block] getInsts] {\n"
                 "  if {[[$inst getMaster] getName] eq {yolt__tap_1}} { odb::dbInst_destroy $inst; break }\n"
                 "}\n"
                 "yolt_check_tap_distance yolt__tap_1 15 1.765")
        self.assert_refused(self.place_taps(50.6, after), r"row sites lie over 15 um \(LU.2\) from a tap")

    def test_core_too_narrow_for_a_tap_fails(self):
        self.assert_refused(self.place_taps(9.2), r"row sites lie over 15 um \(LU.2\) from a tap")

    def test_template_without_the_rule_fails(self):
        template = self.folder / "template/yolt12t.toml"
        template.write_text("".join(line for line in template.read_text().splitlines(keepends=True)
                                    if not line.startswith("max_tap_distance")))
        self.assert_refused(self.place_taps(50.6), "gives no value of max_tap_distance")

    def test_missing_template_fails(self):
        (self.folder / "template/yolt12t.toml").unlink()
        self.assert_refused(self.place_taps(50.6), "cannot read the row template")


# ---------------------------------------------------------------------------
# The platform's register check
# ---------------------------------------------------------------------------

class AsyncRegisters(unittest.TestCase):
    """registers.tcl on small designs in Yosys, as synthesis runs it after reading the sources."""

    def check(self, verilog, top):
        folder = SCRATCH / "registers" / self.id().split(".")[-1]
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "design.v").write_text(verilog)
        (folder / "check.tcl").write_text("\n".join([
            "yosys -import",
            f"read_verilog -defer -sv {folder / 'design.v'}",
            f"hierarchy -check -top {top}",
            f"source {REGISTERS}",
            f"write_rtlil {folder / 'after.il'}",
            "puts CHECK-DONE",
        ]) + "\n")
        return subprocess.run(["yosys", "-q", "-c", str(folder / "check.tcl")], capture_output=True, text=True,
                              env=quiet_environment(), timeout=120, cwd=folder)

    def assert_refused(self, result, *expected):
        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output)
        self.assertNotIn("CHECK-DONE", output)
        self.assertIn("yolt__tspcff_1 has no set or reset", output)
        for text in expected:
            self.assertIn(text, output)

    def test_synchronous_reset_passes(self):
        result = self.check("module top (input clk, input reset, input d, output reg q);\n"
                            "  always @(posedge clk) if (reset) q <= 1'b0; else q <= d;\nendmodule\n", "top")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("no register has an asynchronous set, reset or load", result.stdout)
        self.assertIn("CHECK-DONE", result.stdout)

    def test_asynchronous_reset_is_named(self):
        result = self.check("module top (input clk, input reset_n, input d, output reg [1:0] q);\n"
                            "  always @(posedge clk or negedge reset_n) if (!reset_n) q <= 2'b0; else q <= {q[0], d};\n"
                            "endmodule\n", "top")
        self.assert_refused(result, "register top.q has an asynchronous set or reset", "1 register(s)")

    def test_asynchronous_set_is_named(self):
        result = self.check("module top (input clk, input set, input d, output reg q);\n"
                            "  always @(posedge clk or posedge set) if (set) q <= 1'b1; else q <= d;\nendmodule\n", "top")
        self.assert_refused(result, "register top.q has an asynchronous set or reset")

    def test_set_and_reset_are_named(self):
        result = self.check("module top (input clk, input set, input reset, input d, output reg q);\n"
                            "  always @(posedge clk or posedge set or posedge reset)\n"
                            "    if (reset) q <= 1'b0; else if (set) q <= 1'b1; else q <= d;\nendmodule\n", "top")
        self.assert_refused(result, "register top.q has an asynchronous set and reset")

    def test_asynchronous_load_is_named(self):
        result = self.check("module top (input clk, input load, input value, input d, output reg q);\n"
                            "  always @(posedge clk or posedge load) if (load) q <= value; else q <= d;\nendmodule\n",
                            "top")
        self.assert_refused(result, "register top.q has an asynchronous load")

    def test_register_in_a_submodule_is_named(self):
        result = self.check("module inner (input clk, input reset, input d, output reg q);\n"
                            "  always @(posedge clk or posedge reset) if (reset) q <= 1'b0; else q <= d;\nendmodule\n"
                            "module top (input clk, input reset, input d, output q, output reg r);\n"
                            "  always @(posedge clk) r <= d;\n"
                            "  inner held (.clk(clk), .reset(reset), .d(d), .q(q));\nendmodule\n", "top")
        self.assert_refused(result, "register top.held.q has an asynchronous set or reset", "1 register(s)")
        self.assertNotIn("top.r", result.stdout + result.stderr)

    def test_reset_tied_off_passes(self):
        result = self.check("module inner (input clk, input reset, input d, output reg q);\n"
                            "  always @(posedge clk or posedge reset) if (reset) q <= 1'b0; else q <= d;\nendmodule\n"
                            "module top (input clk, input d, output q);\n"
                            "  inner held (.clk(clk), .reset(1'b0), .d(d), .q(q));\nendmodule\n", "top")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("CHECK-DONE", result.stdout)

    def test_each_register_is_named(self):
        result = self.check("module inner (input clk, input reset, input d, output reg q);\n"
                            "  always @(posedge clk or posedge reset) if (reset) q <= 1'b0; else q <= d;\nendmodule\n"
                            "module top (input clk, input reset, input set, input d, output q, output p, output reg r);\n"
                            "  always @(posedge clk or posedge set) if (set) r <= 1'b1; else r <= d;\n"
                            "  inner first (.clk(clk), .reset(reset), .d(d), .q(q));\n"
                            "  inner second (.clk(clk), .reset(1'b0), .d(d), .q(p));\nendmodule\n", "top")
        self.assert_refused(result, "register top.first.q has an asynchronous set or reset",
                            "register top.r has an asynchronous set or reset", "2 register(s)")
        self.assertNotIn("second", result.stdout + result.stderr)

    def test_initial_value_is_named(self):
        result = self.check("module top (input clk, input d, output reg [1:0] q, output reg r);\n"
                            "  initial q = 2'b01;\n  always @(posedge clk) q <= {q[0], d};\n"
                            "  always @(posedge clk) r <= d;\nendmodule\n", "top")
        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output)
        self.assertNotIn("CHECK-DONE", output)
        self.assertIn("register top.q has an initial value", output)
        self.assertIn("1 register(s) with an initial", output)
        self.assertNotIn("top.r", output)

    def test_initial_value_in_a_declaration_is_named(self):
        result = self.check("module inner (input clk, input d, output reg q = 1'b1);\n"
                            "  always @(posedge clk) q <= d;\nendmodule\n"
                            "module top (input clk, input d, output q);\n"
                            "  inner held (.clk(clk), .d(d), .q(q));\nendmodule\n", "top")
        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output)
        self.assertIn("register top.held.q has an initial value", output)

    def test_design_is_left_as_read(self):
        result = self.check("module top (input clk, input d, output reg q);\n  always @(posedge clk) q <= d;\nendmodule\n",
                            "top")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        after = (SCRATCH / "registers/test_design_is_left_as_read/after.il").read_text()
        self.assertIn("process", after)
        self.assertNotIn("$dff", after)


# ---------------------------------------------------------------------------
# The recipe: stock ORFS Makefile, Yolt platform, detailed routing
# ---------------------------------------------------------------------------

def run_recipe(config, work, target):
    shutil.rmtree(work, ignore_errors=True)
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={config}", f"PLATFORM_DIR={PLATFORM}",
               f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}", target]
    return subprocess.run(command, capture_output=True, text=True, env=quiet_environment(), cwd=ROOT,
                          timeout=FLOW_TIMEOUT_S)


def masters(database, work):
    """Instance name and master of each instance in a database, one pair a line."""
    script = work / "masters.tcl"
    script.write_text(f"read_db {database}\n"
                      "foreach inst [[ord::get_db_block] getInsts] {\n"
                      "  puts \"INSTANCE [$inst getName] [[$inst getMaster] getName]\"\n"
                      "}\n")
    listed = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)], capture_output=True,
                            text=True, env=quiet_environment(), timeout=120)
    if listed.returncode != 0:
        raise AssertionError(listed.stdout + listed.stderr)
    return [line.split()[1:] for line in listed.stdout.splitlines() if line.startswith("INSTANCE ")]


class FlowRecipe(unittest.TestCase):

    def assert_routed_clean(self, work, design):
        logs, reports = work / f"logs/yolt12t/{design}/base", work / f"reports/yolt12t/{design}/base"
        counted = count_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
        self.assertEqual(counted.returncode, 0, counted.stdout + counted.stderr)
        self.assertIn("PASS route-violations: 0 detailed-route violations", counted.stdout)

    def test_chain_routes_without_violations(self):
        work = SCRATCH / "chain"
        result = run_recipe(RECIPE, work, "route")
        self.assertEqual(result.returncode, 0, (result.stdout + result.stderr)[-4000:])
        self.assertIn("every site lies within", result.stdout)
        self.assert_routed_clean(work, "yolt_chain")

        stages = [master for name, master in masters(work / "results/yolt12t/yolt_chain/base/5_route.odb", work)
                  if name.startswith("stage_")]
        self.assertEqual(stages.count("yolt__buf_2"), 10, stages)
        self.assertEqual(stages.count("yolt__inv_1"), 10, stages)

    def test_counter_routes_without_violations(self):
        work = SCRATCH / "counter"
        result = run_recipe(COUNTER, work, "route")
        self.assertEqual(result.returncode, 0, (result.stdout + result.stderr)[-4000:])
        self.assertIn("no register has an asynchronous set, reset or load", result.stdout)
        self.assertIn("every site lies within", result.stdout)
        self.assert_routed_clean(work, "yolt_counter")

        placed = masters(work / "results/yolt12t/yolt_counter/base/5_route.odb", work)
        registers = [name for name, master in placed if master == "yolt__tspcff_1"]
        self.assertEqual(len(registers), 4, placed)
        clock_buffers = [master for name, master in placed if name.startswith("clkbuf_")]
        self.assertTrue(clock_buffers, placed)
        self.assertEqual(set(clock_buffers), {"yolt__buf_2"}, placed)

    def test_asynchronous_reset_stops_synthesis(self):
        work = SCRATCH / "counter_async_reset"
        result = run_recipe(COUNTER_ASYNC, work, "synth")
        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output[-4000:])
        self.assertIn("yolt12t: register yolt_counter_async.count has an asynchronous set or reset", output)
        self.assertIn("yolt__tspcff_1 has no set or reset", output)
        self.assertFalse((work / "results/yolt12t/yolt_counter_async/base/1_2_yosys.v").exists())


if __name__ == "__main__":
    unittest.main()
