# ---------------------------------------------------------------------------
# test_glitch.py: the glitch bench against a second simulation
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import unittest
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests/cases/glitch"
CELL      = "yolt__tspcff_1"
EXTRACTED = ROOT / "build/extracted" / f"{CELL}.spice"
CONFIG    = "signoff/yolt.toml"
BENCH     = "glitch"
MODELS    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
RUN       = ROOT / "build/test-glitch"

CORNER      = "tt_027C_1v80"
PROCESS     = "tt"
TEMPERATURE = 27
VDD         = 1.8

# Stimulus: clock slews (20 to 80 %) of the two instances, rising edges, D's one move and Q's load
SLEWS_S      = {"fast": 0.01e-9, "slow": 1.5e-9}
RAMP_SHARE   = 0.6
RISES_S      = (1e-9, 13e-9, 25e-9, 37e-9)
HIGH_S       = 6e-9
D_RISE_S     = 24e-9
D_RAMP_S     = 0.05e-9
LOAD_F       = 0.5e-15
STOP_S       = 43e-9
STEP_S       = 2e-12

# Windows of the edges that keep Q, and the nodes measured in each
WINDOWS = {
    "rise_q0": (13e-9, 19e-9),
    "fall_q0": (19e-9, 24e-9),
    "fall_q1": (31e-9, 36e-9),
    "rise_q1": (37e-9, 43e-9),
}
MEASURED = {
    "q":          ("rise_q0", "fall_q0", "fall_q1", "rise_q1"),
    "output_bar": ("rise_q0", "fall_q0", "fall_q1", "rise_q1"),
    "precharged": ("fall_q1", "rise_q1"),
}

# The bench steps at 5 ps and this simulation at 2 ps; a factor of 2 or a swapped edge lies far outside
RELATIVE  = 0.05
ABSOLUTE  = 1e-3
SPICE_TIMEOUT_S   = 300
SIGNOFF_TIMEOUT_S = 600

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class GlitchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

def subckt_ports(path, name):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise GlitchError(f"{path} cannot be read ({error.strerror}): build it first") from error
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise GlitchError(f"{path}: no subcircuit {name}")


def clock(slew):
    ramp = slew / RAMP_SHARE
    points = [(0.0, 0.0)]
    for rise in RISES_S:
        points += [(rise, 0.0), (rise + ramp, VDD)]
        if rise + HIGH_S < STOP_S:
            points += [(rise + HIGH_S, VDD), (rise + HIGH_S + ramp, 0.0)]
    return "pwl(" + " ".join(f"{time:.9e} {level:g}" for time, level in points) + ")"


def vector_names():
    names = []
    for tag in SLEWS_S:
        names += [f"v(q_{tag})", f"v(x{tag}.output_bar)", f"v(x{tag}.precharged)"]
    return names


def glitch_deck(netlist, data):
    if not MODELS.is_file():
        raise GlitchError(f"{MODELS} is missing: set PDK_ROOT")
    ports = subckt_ports(netlist, CELL)
    lines = [f"* {CELL} at the clock edges that keep Q, second simulation at {CORNER}",
             f".lib {MODELS} {PROCESS}", f".include {netlist}", f".temp {TEMPERATURE}",
             "vpwr vpwr 0 {VDD}".format(VDD=VDD), "vgnd vgnd 0 0",
             f"vd d 0 pwl(0 0 {D_RISE_S:.9e} 0 {D_RISE_S + D_RAMP_S:.9e} {VDD})"]
    for tag, slew in SLEWS_S.items():
        nets = {"CLK": f"clk_{tag}", "D": "d", "Q": f"q_{tag}", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr",
                "VPWR": "vpwr"}
        missing = [port for port in ports if port not in nets]
        if missing:
            raise GlitchError(f"{netlist}: {CELL} has ports {', '.join(missing)} that the test does not drive")
        lines += [f"vclk_{tag} clk_{tag} 0 {clock(slew)}",
                  f"x{tag} " + " ".join(nets[port] for port in ports) + f" {CELL}",
                  f"cq_{tag} q_{tag} 0 {LOAD_F:.6e}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran {STEP_S:.6e} {STOP_S:.6e} 0 {STEP_S:.6e}", f"wrdata {data} " + " ".join(vector_names()),
              ".endc", ".end", ""]
    return "\n".join(lines)


# Columns of a wrdata file written with wr_singlescale and wr_vecnames
def read_wrdata(path, wanted):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise GlitchError(f"{path} cannot be read ({error.strerror})") from error
    if not lines:
        raise GlitchError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise GlitchError(f"{path}: the first line is not a header of time and vectors")
    missing = [name for name in wanted if name.lower() not in names]
    if missing:
        raise GlitchError(f"{path}: no column {', '.join(missing)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise GlitchError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        for column, word in zip(columns, words):
            if not NUMBER.fullmatch(word):
                raise GlitchError(f"{path}:{number}: '{word}' is not a number")
            column.append(float(word))
    times = columns[0]
    if len(times) < 2:
        raise GlitchError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise GlitchError(f"{path}: time does not increase")
    if times[0] > 0 or times[-1] < STOP_S * (1 - 1e-9):
        raise GlitchError(f"{path}: the waveform spans {times[0]:g} to {times[-1]:g} s, not 0 to {STOP_S:g} s")
    return dict(zip(names, columns))


def level_at(times, values, at):
    for index in range(1, len(times)):
        if times[index] >= at:
            share = (at - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise GlitchError(f"{at:g} s lies past the waveform's end at {times[-1]:g} s")


# Largest move from the level held at START, either way, over START to STOP
def excursion(times, values, start, stop):
    if not times[0] <= start < stop <= times[-1]:
        raise GlitchError(f"window {start:g} to {stop:g} s lies outside the waveform")
    held = level_at(times, values, start)
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    return max(abs(value - held) for value in inside + [level_at(times, values, stop)])


# The bench's figures, each the larger of the two instances
def figures_of(waves):
    times = waves["time"]
    figures = {}
    for node, windows in MEASURED.items():
        for window in windows:
            start, stop = WINDOWS[window]
            found = []
            for tag in SLEWS_S:
                name = f"v(q_{tag})" if node == "q" else f"v(x{tag}.{node})"
                found.append(excursion(times, waves[name], start, stop))
            figures[f"{node}_{window}_v"] = max(found)
    figures["q_worst_v"] = max(figures[f"q_{window}_v"] for window in MEASURED["q"])
    return figures


def simulate(netlist):
    folder = RUN / "spice"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "glitch.sp").write_text(glitch_deck(netlist, "glitch.txt"))
    try:
        result = subprocess.run(["ngspice", "-b", "glitch.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=SPICE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise GlitchError(f"ngspice did not run in {folder}: {error}") from error
    log = result.stdout + result.stderr
    (folder / "glitch.log").write_text(log)
    if result.returncode or re.search(r"^\s*error\b", log, re.I | re.M):
        raise GlitchError(f"ngspice in {folder} failed (exit {result.returncode}):\n"
                          + "\n".join(log.splitlines()[-20:]))
    return figures_of(read_wrdata(folder / "glitch.txt", vector_names()))


# ---------------------------------------------------------------------------
# The bench through signoff
# ---------------------------------------------------------------------------

# Figures that ngspice printed as NAME = VALUE in the log of the bench's run, each of WANTED once
def logged_figures(path, wanted):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GlitchError(f"{path} cannot be read ({error.strerror})") from error
    figures = {}
    for line in text.splitlines():
        match = re.match(r"(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if not NUMBER.fullmatch(value):
            raise GlitchError(f"{path}: {name} is '{value}', not a number")
        if name in figures:
            raise GlitchError(f"{path}: {name} is printed twice")
        figures[name] = float(value)
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise GlitchError(f"{path}: no figure {', '.join(missing)}")
    return figures


def figure_names():
    names = [f"{node}_{window}_v" for node, windows in MEASURED.items() for window in windows]
    return names + ["q_worst_v"]


# The bench as signoff runs it, read from the ngspice log of that run
def run_bench():
    out = RUN / "signoff"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--out", str(out)]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise GlitchError(f"{' '.join(command)} did not run: {error}") from error
    if result.returncode:
        raise GlitchError(f"{' '.join(command)} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return logged_figures(out / "spec" / BENCH / CORNER / "run.log", figure_names())


# Names whose bench figure lies outside the tolerance of the second simulation's
def disagreements(bench, own):
    found = []
    for name, value in own.items():
        if name not in bench:
            found.append(f"{name}: not printed by the bench")
        elif abs(bench[name] - value) > RELATIVE * abs(value) + ABSOLUTE:
            found.append(f"{name}: bench {bench[name]:.6g} V, second simulation {value:.6g} V")
    return found


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

RESULTS = {}


def results():
    if not RESULTS:
        try:
            RESULTS["own"] = simulate(EXTRACTED)
            RESULTS["bench"] = run_bench()
        except GlitchError as error:
            RESULTS["error"] = error
    if "error" in RESULTS:
        raise RESULTS["error"]
    return RESULTS["bench"], RESULTS["own"]


class GlitchBench(unittest.TestCase):

    def setUp(self):
        if not EXTRACTED.is_file():
            self.skipTest(f"{EXTRACTED} is not built: make build/extracted/{CELL}.spice first")

    def figures(self):
        try:
            return results()
        except GlitchError as error:
            raise self.failureException(str(error)) from None

    def test_bench_agrees_with_second_simulation(self):
        bench, own = self.figures()
        self.assertEqual(disagreements(bench, own), [])

    def test_doubled_figures_disagree(self):
        bench, own = self.figures()
        for name, value in own.items():
            if value > 2 * ABSOLUTE:
                self.assertTrue(disagreements({**bench, name: 2 * bench[name]}, own), f"{name} doubled")

    def test_swapped_edges_disagree(self):
        bench, own = self.figures()
        for node, windows in MEASURED.items():
            for first in windows:
                for second in windows:
                    a, b = f"{node}_{first}_v", f"{node}_{second}_v"
                    if abs(own[a] - own[b]) > 2 * (RELATIVE * max(own[a], own[b]) + ABSOLUTE):
                        swapped = {**bench, a: bench[b], b: bench[a]}
                        self.assertTrue(disagreements(swapped, own), f"{a} swapped with {b}")


class Readers(unittest.TestCase):

    def test_missing_netlist_fails(self):
        with self.assertRaises(GlitchError):
            glitch_deck(CASES / "no_such_netlist.spice", "glitch.txt")

    def test_netlist_without_cell_fails(self):
        with self.assertRaises(GlitchError):
            glitch_deck(CASES / "other_cell.spice", "glitch.txt")

    def test_garbled_wrdata_fails(self):
        with self.assertRaises(GlitchError):
            read_wrdata(CASES / "garbled.txt", ["v(q_fast)"])

    def test_short_row_fails(self):
        with self.assertRaises(GlitchError):
            read_wrdata(CASES / "short_row.txt", ["v(q_fast)"])

    def test_missing_column_fails(self):
        with self.assertRaises(GlitchError):
            read_wrdata(CASES / "good.txt", ["v(q_slow)"])

    def test_time_going_back_fails(self):
        with self.assertRaises(GlitchError):
            read_wrdata(CASES / "time_back.txt", ["v(q_fast)"])

    def test_truncated_waveform_fails(self):
        with self.assertRaises(GlitchError):
            read_wrdata(CASES / "truncated.txt", ["v(q_fast)"])

    def test_empty_file_fails(self):
        with self.assertRaises(GlitchError):
            read_wrdata(CASES / "empty.txt", ["v(q_fast)"])

    def test_good_wrdata_reads(self):
        waves = read_wrdata(CASES / "good.txt", ["v(q_fast)"])
        self.assertEqual(waves["v(q_fast)"][:3], [0.0, 0.0, 0.2])


class Excursion(unittest.TestCase):

    TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]

    def test_rise_larger_than_dip(self):
        self.assertAlmostEqual(excursion(self.TIMES, [1.0, 1.3, 0.9, 1.0, 1.0], 0.0, 4.0), 0.3)

    def test_dip_larger_than_rise(self):
        self.assertAlmostEqual(excursion(self.TIMES, [1.0, 1.1, 0.6, 1.0, 1.0], 0.0, 4.0), 0.4)

    def test_held_level_taken_at_the_start(self):
        self.assertAlmostEqual(excursion(self.TIMES, [0.0, 1.0, 1.2, 1.0, 1.0], 1.0, 4.0), 0.2)

    def test_window_past_the_end_fails(self):
        with self.assertRaises(GlitchError):
            excursion(self.TIMES, [0.0] * 5, 1.0, 4.5)

    def test_larger_instance_is_taken_in_both_orders(self):
        times = [0.0, 13e-9, 14e-9, 20e-9, 32e-9, 38e-9, STOP_S]
        quiet = [0.0] * len(times)
        bump = [0.0, 0.0, 0.05, 0.0, 0.0, 0.0, 0.0]
        for fast, slow in ((bump, quiet), (quiet, bump)):
            waves = {"time": times}
            for tag, values in (("fast", fast), ("slow", slow)):
                waves[f"v(q_{tag})"] = values
                waves[f"v(x{tag}.output_bar)"] = quiet
                waves[f"v(x{tag}.precharged)"] = quiet
            figures = figures_of(waves)
            self.assertAlmostEqual(figures["q_rise_q0_v"], 0.05)
            self.assertAlmostEqual(figures["q_worst_v"], 0.05)


class Comparison(unittest.TestCase):

    def test_just_inside_tolerance_agrees(self):
        own = {"q_rise_q0_v": 0.100}
        allowed = RELATIVE * 0.100 + ABSOLUTE
        self.assertEqual(disagreements({"q_rise_q0_v": 0.100 + 0.99 * allowed}, own), [])
        self.assertEqual(disagreements({"q_rise_q0_v": 0.100 - 0.99 * allowed}, own), [])

    def test_just_past_tolerance_disagrees(self):
        own = {"q_rise_q0_v": 0.100}
        allowed = RELATIVE * 0.100 + ABSOLUTE
        self.assertTrue(disagreements({"q_rise_q0_v": 0.100 + 1.01 * allowed}, own))
        self.assertTrue(disagreements({"q_rise_q0_v": 0.100 - 1.01 * allowed}, own))

    def test_missing_bench_figure_disagrees(self):
        self.assertTrue(disagreements({}, {"q_rise_q0_v": 0.1}))

    def test_log_reads(self):
        figures = logged_figures(CASES / "run_log.txt", ["q_rise_q0_v", "output_bar_rise_q0_v"])
        self.assertEqual(figures, {"q_rise_q0_v": 0.021, "output_bar_rise_q0_v": 0.64})

    def test_log_without_a_figure_fails(self):
        with self.assertRaises(GlitchError):
            logged_figures(CASES / "run_log.txt", ["q_rise_q0_v", "q_fall_q0_v"])

    def test_garbled_log_fails(self):
        with self.assertRaises(GlitchError):
            logged_figures(CASES / "run_garbled_log.txt", ["q_rise_q0_v"])

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(GlitchError):
            logged_figures(CASES / "run_twice_log.txt", ["q_rise_q0_v"])

    def test_missing_log_fails(self):
        with self.assertRaises(GlitchError):
            logged_figures(CASES / "no_such_run.log", ["q_rise_q0_v"])


if __name__ == "__main__":
    unittest.main()
