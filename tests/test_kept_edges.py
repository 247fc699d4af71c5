# ---------------------------------------------------------------------------
# test_kept_edges.py: the kept-edge bench against cases and a second simulation
# ---------------------------------------------------------------------------

import concurrent.futures
import importlib.machinery
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import unittest
import unittest.mock
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests/cases/kept_edges"
RUN    = ROOT / "build/test-kept-edges"
SCRIPT = ROOT / "benches/kept-edges"
LOADER = importlib.machinery.SourceFileLoader("kept_edges", str(SCRIPT))
SPEC   = importlib.util.spec_from_loader(LOADER.name, LOADER)
bench  = importlib.util.module_from_spec(SPEC)
LOADER.exec_module(bench)

CELL    = "yolt__tspcff_1"
VDD     = 1.8
MID     = VDD / 2
MODELS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
UNGATED = CASES / "tspcff_1_ungated.sp"
LIBERTY = {corner: ROOT / f"build/views/lib/{corner}/yolt12t.lib" for corner in ("tt_027C_1v80", "ss_125C_1v80")}
WANTED  = ["v(q0)", "v(x0.output_bar)"]

# Second simulation: the 1.5 ns clock alone at ff and 125 C over every window of the bench
PROCESS     = "ff"
TEMPERATURE = 125
SLEW_NS     = 1.5
RAMP_SHARE  = 0.6
PERIOD_NS   = 10.0
RISE_NS     = 2.0
D_MOVES_NS  = ((4.5, VDD), (9.5, 0.0), (19.5, VDD), (24.5, 0.0), (29.5, VDD), (39.5, 0.0))
D_SLEW_NS   = 0.122
LOAD_F      = 0.5e-15
STOP_NS     = 50.5
STEP_NS     = 0.01
WINDOWS_NS  = (("after_0_keeps_0",  4.5, 10.5, 0),
               ("cycle_1_keeps_0", 10.5, 20.5, 0),
               ("after_2_keeps_1", 24.5, 30.5, 1),
               ("cycle_3_keeps_1", 30.5, 40.5, 1),
               ("after_4_keeps_0", 44.5, 50.5, 0))
CROSSINGS_MEASURED = 12

# A crossing this near a window end could fall on either side of it at the bench's 50 ps step
MARGIN_NS   = 0.05

TAG         = "1500ps"
MOVE        = f"q_move_v_at_{TAG}"
COUNT       = f"q_crossings_at_{TAG}"
SECOND      = RUN / "second_simulation"
BENCH_DATA  = SECOND / f"bench/{PROCESS}_{TEMPERATURE}C/kept_edges.txt"

# The bench steps at 50 ps and this deck at 10 ps; a factor of 2 or a swapped edge lies far outside
RELATIVE = 0.05
ABSOLUTE = 0.01
SPICE_TIMEOUT_S  = 300
SCRIPT_TIMEOUT_S = 120

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class CaseError(Exception):
    pass


def folder_for(test):
    folder = RUN / test.id().rsplit(".", 1)[-1]
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------

def liberty_text(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CaseError(f"{path} cannot be read ({error.strerror}): run make to build the Liberty views") from error
    return re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")


# Bodies of the groups KIND (NAME) in TEXT, any name for None
def groups(text, kind, name, where):
    label = r"[^)]*" if name is None else r'"?' + re.escape(name) + r'"?'
    bodies = []
    for match in re.finditer(r"(?<![\w.])" + kind + r"\s*\(\s*" + label + r"\s*\)\s*\{", text):
        depth, index = 1, match.end()
        while depth:
            if index == len(text):
                raise CaseError(f"{where}: group {kind} ({name or ''}) is not closed")
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        bodies.append(text[match.end():index - 1])
    return bodies


def one_group(text, kind, name, where):
    bodies = groups(text, kind, name, where)
    if len(bodies) != 1:
        raise CaseError(f"{where}: {len(bodies)} groups {kind} ({name or ''}) where one is expected")
    return bodies[0]


# A body without its nested groups
def top_level(body, where):
    depth, kept = 0, []
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise CaseError(f"{where}: a group closes that was not opened")
        elif depth == 0:
            kept.append(character)
    return "".join(kept)


def attribute(body, name, where):
    found = re.findall(r"(?<![\w.])" + name + r"\s*:\s*([^;]*);", top_level(body, where))
    if len(found) != 1:
        raise CaseError(f"{where}: {len(found)} {name} attributes where one is expected")
    return found[0].strip().strip('"')


def number(word, where):
    word = word.strip()
    if not NUMBER.fullmatch(word):
        raise CaseError(f"{where}: '{word}' is not a number")
    return float(word)


def index_list(body, name, where):
    found = re.findall(r"(?<![\w.])" + name + r'\s*\(\s*"([^"]*)"\s*\)\s*;', top_level(body, where))
    if len(found) != 1:
        raise CaseError(f"{where}: {len(found)} {name} lists where one is expected")
    values = [number(word, f"{where} {name}") for word in found[0].split(",")]
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CaseError(f"{where}: {name} does not rise")
    return values


# CLK's max_transition and the clock slews of the rising_edge cell_rise table of CELL, both in ns
def clock_slews(path, cell):
    library = one_group(liberty_text(path), "library", None, path)
    unit = attribute(library, "time_unit", path)
    if unit != "1ns":
        raise CaseError(f"{path}: time_unit is {unit}, not 1ns")
    where = f"{path} {cell}"
    body = one_group(library, "cell", cell, where)
    clock = one_group(body, "pin", "CLK", where)
    limit = number(attribute(clock, "max_transition", f"{where} pin CLK"), f"{where} pin CLK max_transition")
    rising = []
    for pin in groups(body, "pin", None, where):
        for timing in groups(pin, "timing", "", where):
            if (attribute(timing, "timing_type", f"{where} timing") == "rising_edge"
                    and attribute(timing, "related_pin", f"{where} timing") == "CLK"):
                rising.append(timing)
    if len(rising) != 1:
        raise CaseError(f"{where}: {len(rising)} rising_edge timing groups from CLK where one is expected")
    table = one_group(rising[0], "cell_rise", None, f"{where} rising_edge")
    return limit, index_list(table, "index_1", f"{where} rising_edge cell_rise")


def slews_up_to(slews, limit):
    return [slew for slew in slews if slew <= limit * (1 + 1e-9)]


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

def subckt_ports(path, name):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CaseError(f"{path} cannot be read ({error.strerror})") from error
    for line in lines:
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CaseError(f"{path}: no subcircuit {name}")


def own_deck(netlist):
    ramp = SLEW_NS / RAMP_SHARE
    d_ramp = D_SLEW_NS / RAMP_SHARE
    points = ["0 0"]
    level = 0.0
    for middle, target in D_MOVES_NS:
        points += [f"{middle - d_ramp / 2:.6f}n {level:g}", f"{middle + d_ramp / 2:.6f}n {target:g}"]
        level = target
    nets = {"CLK": "clk", "D": "d", "Q": "q", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    ports = subckt_ports(netlist, CELL)
    if any(port not in nets for port in ports):
        raise CaseError(f"{netlist}: {CELL} has ports {' '.join(ports)}")
    lines = [f"* {CELL}: Q over every kept-edge window, second simulation at {PROCESS} and {TEMPERATURE} C",
             f".lib {MODELS} {PROCESS}", f".temp {TEMPERATURE}", f".include {netlist}",
             f"vpwr vpwr 0 {VDD:g}", "vgnd vgnd 0 0",
             f"vclk clk 0 pulse(0 {VDD:g} {RISE_NS - ramp / 2:.6f}n {ramp:.6f}n {ramp:.6f}n "
             f"{PERIOD_NS / 2 - ramp:.6f}n {PERIOD_NS:g}n)",
             f"vd d 0 pwl({' '.join(points)})",
             f"xff {' '.join(nets[port] for port in ports)} {CELL}",
             f"cq q 0 {LOAD_F:.3e}",
             f".tran {STEP_NS:g}n {STOP_NS:g}n 0 {STEP_NS:g}n"]
    for index, (_, start, stop, _) in enumerate(WINDOWS_NS):
        lines += [f".meas tran open_{index} find v(q) at={start:g}n",
                  f".meas tran high_{index} max v(q) from={start:g}n to={stop:g}n",
                  f".meas tran low_{index} min v(q) from={start:g}n to={stop:g}n"]
    lines += [f".meas tran cross_{n} when v(q)={MID:g} cross={n}" for n in range(1, CROSSINGS_MEASURED + 1)]
    return "\n".join(lines + [".end", ""])


# Figures of every window and their totals from the measures that ngspice printed; a crossing it did not find is
# printed as failed. A window that opens with Q on the other side of mid-supply from its stored value takes its
# move from the stored value's rail, and counts one crossing more unless it opens where the window before it closed.
def own_figures(log):
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*((?:open|high|low|cross)_\d+)\s*=\s*(\S+)", line)
        if match:
            if not NUMBER.fullmatch(match.group(2)):
                raise CaseError(f"measure {match.group(1)} is '{match.group(2)}', not a number")
            found[match.group(1)] = float(match.group(2))
    missing = [f"{kind}_{index}" for index in range(len(WINDOWS_NS)) for kind in ("open", "high", "low")
               if f"{kind}_{index}" not in found]
    if missing:
        raise CaseError(f"ngspice printed no {', '.join(missing)}")
    crossings = [n for n in range(1, CROSSINGS_MEASURED + 1) if f"cross_{n}" in found]
    if crossings != list(range(1, len(crossings) + 1)):
        raise CaseError(f"ngspice found crossings {crossings}, not a run from the first")
    if len(crossings) == CROSSINGS_MEASURED:
        raise CaseError(f"Q crosses {CROSSINGS_MEASURED} times or more, past what the deck measures")
    times_ns = [found[f"cross_{n}"] * 1e9 for n in crossings]

    figures = {MOVE: 0.0, COUNT: 0}
    closed = None
    for index, (name, start, stop, stored) in enumerate(WINDOWS_NS):
        near = [time for time in times_ns if min(abs(time - start), abs(time - stop)) < MARGIN_NS]
        if near:
            raise CaseError(f"Q crosses mid-supply at {near[0]:.3f} ns, too near an end of {name} to count")
        count = sum(start < time < stop for time in times_ns)
        level = found[f"open_{index}"]
        if (level > MID) != bool(stored):
            level = VDD if stored else 0.0
            count += 0 if closed == start else 1
        closed = stop
        move = max(found[f"high_{index}"] - level, level - found[f"low_{index}"])
        figures[f"q_move_v_{name}"] = move
        figures[f"q_crossings_{name}"] = count
        figures[MOVE] = max(figures[MOVE], move)
        figures[COUNT] += count
    return figures


def totals(figures):
    return {name: figures[name] for name in (MOVE, COUNT)}


def per_window(figures):
    return {name: value for name, value in figures.items() if name not in (MOVE, COUNT)}


def run_own(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "second.sp").write_text(own_deck(UNGATED))
    try:
        result = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=SPICE_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CaseError(f"ngspice did not run in {folder}: {error}") from error
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    if result.returncode:
        raise CaseError(f"ngspice in {folder} exited with {result.returncode}: see ngspice.out")
    return own_figures(log)


# The bench with its 1.5 ns instance only, beside the second simulation
def run_both():
    shutil.rmtree(SECOND, ignore_errors=True)
    with unittest.mock.patch.object(bench, "SLEWS_NS", (SLEW_NS,)):
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            bench_run = pool.submit(bench.run_pair, SECOND / "bench", UNGATED, MODELS, PROCESS, TEMPERATURE)
            own_run = pool.submit(run_own, SECOND / "own")
            return bench_run.result(), own_run.result()


def disagreements(bench_figures, own):
    found = []
    for name, value in own.items():
        if name not in bench_figures:
            found.append(f"{name}: not printed by the bench")
        elif name.startswith("q_crossings"):
            if bench_figures[name] != value:
                found.append(f"{name}: bench {bench_figures[name]}, second simulation {value}")
        elif abs(bench_figures[name] - value) > RELATIVE * abs(value) + ABSOLUTE:
            found.append(f"{name}: bench {bench_figures[name]:.6g} V, second simulation {value:.6g} V")
    return found


RESULTS = {}


def second_simulation():
    if not RESULTS:
        try:
            RESULTS["bench"], RESULTS["own"] = run_both()
        except (CaseError, bench.BenchError) as error:
            RESULTS["error"] = error
    if "error" in RESULTS:
        raise RESULTS["error"]
    return RESULTS["bench"], RESULTS["own"]


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

# Every 0.5 ns over the bench's run; Q stores 0 at 2 ns, 1 at 22 ns and 0 at 42 ns
GRID_NS = [step * 0.5 for step in range(102)]


def stored_q(time_ns):
    return VDD if 22.0 <= time_ns < 42.0 else 0.0


def synthetic_q(moves, grid=GRID_NS):
    return [moves.get(time_ns, stored_q(time_ns)) for time_ns in grid]


def synthetic_waves(instances, grid=GRID_NS):
    waves = {"time": [time_ns * 1e-9 for time_ns in grid]}
    for index, moves in enumerate(instances):
        waves[f"v(q{index})"] = synthetic_q(moves, grid)
        waves[f"v(x{index}.output_bar)"] = [VDD - value for value in synthetic_q({}, grid)]
    return waves


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

class Crossings(unittest.TestCase):

    def test_just_above_and_just_below_cross_once(self):
        self.assertEqual(bench.crossings([0.8999, 0.9001], MID), 1)
        self.assertEqual(bench.crossings([0.9001, 0.8999], MID), 1)

    def test_just_above_or_just_below_does_not_cross(self):
        self.assertEqual(bench.crossings([0.0, 0.8999, 0.0], MID), 0)
        self.assertEqual(bench.crossings([VDD, 0.9001, VDD], MID), 0)

    def test_sample_on_the_level_keeps_the_side_before(self):
        self.assertEqual(bench.crossings([0.0, MID, VDD], MID), 1)
        self.assertEqual(bench.crossings([0.0, MID, MID, 0.0], MID), 0)
        self.assertEqual(bench.crossings([MID, VDD, 0.0], MID), 1)

    def test_pulse_that_returns_crosses_twice(self):
        self.assertEqual(bench.crossings([0.0, 0.5, 1.7, 1.0, 0.2, 0.0], MID), 2)
        self.assertEqual(bench.crossings([VDD, 0.1, VDD], MID), 2)

    def test_wave_on_one_side_does_not_cross(self):
        self.assertEqual(bench.crossings([0.0, 0.4, 0.8, 0.1], MID), 0)
        self.assertEqual(bench.crossings([VDD, 1.0, 1.7], MID), 0)


class Judge(unittest.TestCase):

    TIMES = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]

    def judge(self, values, stored, start=0.0, stop=4e-9):
        return bench.judge(self.TIMES, values, start, stop, stored)

    def test_wrong_side_throughout_counts_once_from_the_rail(self):
        for stored, values in ((0, [VDD] * 5), (1, [0.0] * 5)):
            with self.subTest(stored=stored):
                move, count = self.judge(values, stored)
                self.assertAlmostEqual(move, VDD)
                self.assertEqual(count, 1)

    def test_wrong_side_after_an_adjoining_window_adds_nothing(self):
        for stored, values, crossed in ((0, [VDD] * 5, 0), (1, [0.0] * 5, 0), (0, [1.2, 0.1, 0.1, 0.1, 0.1], 1),
                                        (1, [0.6, 1.7, 1.7, 1.7, 1.7], 1)):
            with self.subTest(stored=stored, values=values):
                move, count = bench.judge(self.TIMES, values, 0.0, 4e-9, stored, follows=True)
                self.assertAlmostEqual(move, VDD if crossed == 0 else 1.2)
                self.assertEqual(count, crossed)

    # Moves from the opening level would be 1.1 V in the first two cases
    def test_wrong_side_adds_one_to_the_crossings_inside(self):
        for stored, values, crossed in ((0, [1.2, 1.5, 0.1, 0.1, 0.1], 2), (1, [0.6, 0.3, 1.7, 1.7, 1.7], 2),
                                        (0, [1.2, 0.1, 1.5, 0.1, 0.1], 4), (1, [0.6, 1.7, 0.3, 1.7, 1.7], 4)):
            with self.subTest(stored=stored, values=values):
                move, count = self.judge(values, stored)
                self.assertAlmostEqual(move, 1.5)
                self.assertEqual(count, crossed)

    def test_opening_just_past_mid_supply_counts_from_the_rail(self):
        for stored, values, crossed in ((0, [0.9001] * 5, 1), (1, [0.8999] * 5, 1),
                                        (0, [0.9001, 0.8999, 0.0, 0.0, 0.0], 2),
                                        (1, [0.8999, 0.9001, VDD, VDD, VDD], 2)):
            with self.subTest(stored=stored, values=values):
                move, count = self.judge(values, stored)
                self.assertAlmostEqual(move, 0.9001)
                self.assertEqual(count, crossed)

    def test_opening_just_inside_mid_supply_counts_from_the_opening(self):
        for stored, values, moved, crossed in ((0, [0.8999] * 5, 0.0, 0), (1, [0.9001] * 5, 0.0, 0),
                                               (0, [0.8999, 0.9001, 0.8999, 0.8999, 0.8999], 0.0002, 2),
                                               (1, [0.9001, 0.8999, 0.9001, 0.9001, 0.9001], 0.0002, 2)):
            with self.subTest(stored=stored, values=values):
                move, count = self.judge(values, stored)
                self.assertAlmostEqual(move, moved)
                self.assertEqual(count, crossed)

    def test_largest_move_first_or_last(self):
        self.assertAlmostEqual(self.judge([0.0, 0.5, 0.1, 0.2, 0.0], 0)[0], 0.5)
        self.assertAlmostEqual(self.judge([0.0, 0.1, 0.2, 0.1, 0.5], 0)[0], 0.5)

    def test_dip_or_rise_whichever_is_larger(self):
        self.assertAlmostEqual(self.judge([1.5, 1.7, 1.1, 1.5, 1.5], 1)[0], 0.4)
        self.assertAlmostEqual(self.judge([1.5, 1.1, 1.5, 2.0, 1.5], 1)[0], 0.5)

    def test_move_taken_from_the_level_at_opening(self):
        move, count = self.judge([0.0, 0.2, 0.3, 1.2, 0.3], 0, start=1e-9)
        self.assertAlmostEqual(move, 1.0)
        self.assertEqual(count, 2)

    def test_window_past_the_waveform_fails(self):
        with self.assertRaises(bench.BenchError):
            self.judge([0.0] * 5, 0, start=1e-9, stop=4.5e-9)


class Measure(unittest.TestCase):

    SMALLER = {12.0: 1.0}
    LARGER  = {12.0: 1.5, 26.0: 0.2}

    def measure(self, slews, instances, grid=GRID_NS):
        with unittest.mock.patch.object(bench, "SLEWS_NS", slews):
            return bench.measure(synthetic_waves(instances, grid))

    def test_quiet_cell_reports_nothing(self):
        figures = self.measure((0.01, 1.5), [{}, {}])
        self.assertEqual((figures["q_move_v"], figures["q_crossings"]), (0.0, 0))

    def test_worst_move_and_total_crossings_in_both_orders(self):
        for first, second in ((self.SMALLER, self.LARGER), (self.LARGER, self.SMALLER)):
            with self.subTest(first=first):
                figures = self.measure((0.01, 1.5), [first, second])
                self.assertAlmostEqual(figures["q_move_v"], 1.6)
                self.assertEqual(figures["q_crossings"], 6)
                self.assertAlmostEqual(figures["q_move_v_at_10ps"], 1.0 if first is self.SMALLER else 1.6)
                self.assertAlmostEqual(figures["q_move_v_at_1500ps"], 1.6 if first is self.SMALLER else 1.0)
                self.assertEqual(figures["q_crossings_at_10ps"], 2 if first is self.SMALLER else 4)
                self.assertEqual(figures["q_crossings_at_1500ps"], 4 if first is self.SMALLER else 2)

    def test_later_window_larger_or_earlier_window_larger(self):
        for moves, expected in (({12.0: 0.3, 33.0: 1.2}, 0.6), ({12.0: 0.7, 33.0: 1.5}, 0.7)):
            with self.subTest(moves=moves):
                self.assertAlmostEqual(self.measure((1.5,), [moves])["q_move_v"], expected)

    # Q falls in the unwatched gap after the edge at 22 ns and rises again inside after_2_keeps_1
    def test_wrong_side_opening_counted_in_both_orders(self):
        late = {24.0: 0.0, 24.5: 0.0, 25.0: 0.0}
        for first, second in ((late, {}), ({}, late)):
            with self.subTest(first=first):
                figures = self.measure((0.01, 1.5), [first, second])
                self.assertAlmostEqual(figures["q_move_v"], VDD)
                self.assertEqual(figures["q_crossings"], 2)
                self.assertAlmostEqual(figures["q_move_v_at_10ps"], VDD if first else 0.0)
                self.assertAlmostEqual(figures["q_move_v_at_1500ps"], 0.0 if first else VDD)
                self.assertEqual(figures["q_crossings_at_10ps"], 2 if first else 0)
                self.assertEqual(figures["q_crossings_at_1500ps"], 0 if first else 2)

    def test_truncated_waveform_fails(self):
        with self.assertRaises(bench.BenchError):
            self.measure((1.5,), [{}], [time_ns for time_ns in GRID_NS if time_ns <= 45.0])

    def test_move_at_first_falling_edge_is_reported(self):
        figures = self.measure((1.5,), [{8.0: 0.3, 8.5: 0.3}])
        self.assertAlmostEqual(figures["q_move_v"], 0.3)

    def test_flip_held_into_the_next_window_counts_once(self):
        rises = {time_ns: VDD for time_ns in GRID_NS if 8.0 <= time_ns < 22.0}
        falls = {time_ns: 0.0 for time_ns in GRID_NS if 27.0 <= time_ns < 42.0}
        figures = self.measure((0.01, 1.5), [rises, falls])
        self.assertEqual((figures["q_crossings_at_10ps"], figures["q_crossings_at_1500ps"]), (1, 1))


class Stimulus(unittest.TestCase):

    def test_windows_open_and_close_where_every_clock_is_flat(self):
        for slew in bench.SLEWS_NS:
            half = bench.ramp_ns(slew) / 2
            for name, start, stop, _ in bench.windows():
                self.assertTrue(0 < start < stop <= bench.stop_ns(), name)
                for middle, _ in bench.clock_moves():
                    for time in (start, stop):
                        self.assertFalse(middle - half < time < middle + half, f"{name} at {slew} ns")

    def test_no_window_holds_an_edge_that_stores(self):
        stores = [0] + [k for k in range(1, bench.EDGES) if bench.D_AT_EDGES[k] != bench.D_AT_EDGES[k - 1]]
        for name, start, stop, _ in bench.windows():
            for k in stores:
                self.assertFalse(start < bench.edge_ns(k) < stop, f"{name} holds the edge at {bench.edge_ns(k)} ns")

    def test_windows_follow_every_storing_and_keeping_cycle(self):
        self.assertEqual(bench.windows(), list(WINDOWS_NS))

    # D moves only where the slowest clock is flat: after the rising edge before, around its falling edge, and
    # before the edge that keeps Q
    def test_d_pulse_spans_the_falling_edge_before_each_kept_edge(self):
        self.assertEqual(bench.data_moves(), list(D_MOVES_NS))
        clock = bench.ramp_ns(max(bench.SLEWS_NS)) / 2
        data = bench.ramp_ns(bench.D_SLEW_NS) / 2
        for k in range(1, bench.EDGES):
            value = bench.D_AT_EDGES[k]
            if value != bench.D_AT_EDGES[k - 1]:
                continue
            rise, fall, kept = bench.edge_ns(k - 1), bench.edge_ns(k - 1) + PERIOD_NS / 2, bench.edge_ns(k)
            pulse = [(middle, level) for middle, level in bench.data_moves() if rise < middle < kept]
            self.assertEqual([level for _, level in pulse], [(1 - value) * VDD, value * VDD], f"edge {k}")
            (away, _), (back, _) = pulse
            self.assertLessEqual(rise + clock, away - data, f"edge {k}")
            self.assertLessEqual(away + data, fall - clock, f"edge {k}")
            self.assertLessEqual(fall + clock, back - data, f"edge {k}")
            self.assertLessEqual(back + data, kept - clock, f"edge {k}")

    def test_ramps_just_apart_pass_and_just_overlapping_fail(self):
        self.assertIn("1.250100n 1.8", bench.pwl([(1.0, VDD), (1.5001, 0.0)], 0.5))
        with self.assertRaises(bench.BenchError):
            bench.pwl([(1.0, VDD), (1.4999, 0.0)], 0.5)

    def test_netlist_with_an_undriven_port_fails_by_name(self):
        with self.assertRaisesRegex(bench.BenchError, "RESET_B"):
            bench.deck([], CASES / "tspcff_1_reset_port.sp", "kept_edges.txt")


class ReadWrdata(unittest.TestCase):

    def test_good_file_reads(self):
        waves = bench.read_wrdata(CASES / "wrdata_good.txt", WANTED)
        self.assertEqual(waves["v(q0)"], [0.0, 0.2, 0.01])
        self.assertEqual(waves["time"], [0.0, 1e-9, 2e-9])

    def test_columns_read_by_name(self):
        waves = bench.read_wrdata(CASES / "wrdata_reordered.txt", WANTED)
        self.assertEqual(waves["v(q0)"], [0.0, 0.2])

    def test_missing_column_fails(self):
        with self.assertRaisesRegex(bench.BenchError, r"v\(q1\)"):
            bench.read_wrdata(CASES / "wrdata_good.txt", WANTED + ["v(q1)"])

    def test_faulty_files_fail(self):
        for name in ("empty", "header_only", "one_row", "no_time", "not_a_number", "nan", "short_row", "long_row",
                     "time_back", "time_repeated"):
            with self.subTest(name), self.assertRaises(bench.BenchError):
                bench.read_wrdata(CASES / f"wrdata_{name}.txt", WANTED)

    def test_missing_file_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_wrdata(CASES / "no_such_wrdata.txt", WANTED)

    def test_column_named_twice_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.read_wrdata(CASES / "wrdata_column_twice.txt", ["v(q0)"])


class Main(unittest.TestCase):

    def run_script(self, arguments, **settings):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        environment.update({name: str(value) for name, value in settings.items()})
        result = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=SCRIPT_TIMEOUT_S)
        self.assertNotRegex(result.stdout, r"q_(move_v|crossings)\w* =", "a failed run printed figures")
        return result

    def settings(self, netlist=UNGATED):
        folder = folder_for(self)
        header = folder / "header.sp"
        header.write_text(f".lib {MODELS} tt\n.temp 27\n")
        return {"SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder / "run", "SIGNOFF_HEADER": header}

    def assert_fails(self, result, message):
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertIn(message, result.stderr)

    def test_netlist_or_folder_unset_fails(self):
        for unset in ("SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            settings = self.settings()
            del settings[unset]
            for arguments in ([], ["--pairs"]):
                with self.subTest(unset=unset, arguments=arguments):
                    self.assert_fails(self.run_script(arguments, **settings), unset)

    def test_header_unset_fails(self):
        settings = self.settings()
        del settings["SIGNOFF_HEADER"]
        self.assert_fails(self.run_script([], **settings), "SIGNOFF_HEADER")

    def test_no_jobs_fails(self):
        self.assert_fails(self.run_script(["--pairs", "--jobs", "0"], **self.settings()), "--jobs 0")

    def test_missing_models_fail(self):
        settings = self.settings()
        self.assert_fails(self.run_script(["--pairs"], **settings, PDK_ROOT=RUN / "no_such_pdk"), "PDK_ROOT")

    def test_netlist_without_the_cell_fails_by_name(self):
        settings = self.settings(CASES / "other_cell.sp")
        for arguments in ([], ["--pairs"]):
            with self.subTest(arguments=arguments):
                self.assert_fails(self.run_script(arguments, **settings), f"no subcircuit {CELL}")

    def test_missing_netlist_fails(self):
        self.assert_fails(self.run_script([], **self.settings(CASES / "no_such_netlist.sp")), "cannot be read")


class LibertyReader(unittest.TestCase):

    def test_good_library_reads(self):
        limit, slews = clock_slews(CASES / "liberty_good.lib", CELL)
        self.assertEqual(limit, 0.5)
        self.assertEqual(slews, [0.01, 0.1, 0.5, 1.5])

    def test_slew_at_the_limit_is_kept_and_past_it_left_out(self):
        self.assertEqual(slews_up_to([0.01, 0.1, 0.5, 1.5], 0.5), [0.01, 0.1, 0.5])
        self.assertEqual(slews_up_to([0.01, 0.1, 0.5, 1.5], 0.4999), [0.01, 0.1])

    def test_faulty_libraries_fail(self):
        for name in ("unclosed", "no_max_transition", "twice_max_transition", "garbled_index", "unordered_index",
                     "no_rising_edge", "no_cell_rise", "time_in_ps"):
            with self.subTest(name), self.assertRaises(CaseError):
                clock_slews(CASES / f"liberty_{name}.lib", CELL)

    def test_missing_cell_fails(self):
        with self.assertRaises(CaseError):
            clock_slews(CASES / "liberty_good.lib", "yolt__tspcff_4")

    def test_missing_library_names_make(self):
        with self.assertRaisesRegex(CaseError, "make"):
            clock_slews(CASES / "no_such_library.lib", CELL)


class SlewsAgainstLiberty(unittest.TestCase):

    def test_bench_slews_are_the_grid_up_to_max_transition(self):
        for corner, path in LIBERTY.items():
            with self.subTest(corner):
                try:
                    limit, slews = clock_slews(path, CELL)
                except CaseError as error:
                    self.fail(str(error))
                expected = slews_up_to(slews, limit)
                self.assertEqual(len(bench.SLEWS_NS), len(expected), f"{corner}: {expected}")
                for ours, theirs in zip(bench.SLEWS_NS, expected):
                    self.assertTrue(math.isclose(ours, theirs, rel_tol=1e-9), f"{corner}: {ours} against {theirs}")


class SecondSimulation(unittest.TestCase):

    def figures(self):
        try:
            return second_simulation()
        except (CaseError, bench.BenchError) as error:
            raise self.failureException(str(error)) from None

    # Q rises at the falling clock edge of 7 ns and falls at the rising one of 12 ns, so cycle_1_keeps_0 opens
    # high where after_0_keeps_0 closed; with 1 stored the same happens at 27 and 32 ns
    def test_ungated_cell_flips_in_every_held_cycle(self):
        _, own = self.figures()
        self.assertEqual([own[f"q_crossings_{name}"] for name, *_ in WINDOWS_NS], [1, 1, 1, 1, 0])
        self.assertEqual(own[COUNT], 4)
        for name, *_ in WINDOWS_NS[:-1]:
            self.assertTrue(1.7 < own[f"q_move_v_{name}"] < 1.9, f"{name}: {own}")
        self.assertLess(own["q_move_v_after_4_keeps_0"], 0.05)

    def test_bench_agrees_with_second_simulation(self):
        bench_figures, own = self.figures()
        self.assertEqual(disagreements(bench_figures, totals(own)), [])

    def test_every_window_agrees_with_second_simulation(self):
        _, own = self.figures()
        self.assertEqual(bench.windows(), list(WINDOWS_NS))
        waves = bench.read_wrdata(BENCH_DATA, ["v(q0)"])
        figures = {}
        closed = None
        for name, start, stop, stored in bench.windows():
            move, count = bench.judge(waves["time"], waves["v(q0)"], start * 1e-9, stop * 1e-9, stored,
                                      follows=closed == start)
            figures[f"q_move_v_{name}"], figures[f"q_crossings_{name}"] = move, count
            closed = stop
        self.assertEqual(disagreements(figures, per_window(own)), [])

    def test_doubled_halved_or_miscounted_figures_disagree(self):
        bench_figures, own = self.figures()
        for name, value in ((MOVE, 2 * bench_figures[MOVE]), (MOVE, bench_figures[MOVE] / 2),
                            (COUNT, bench_figures[COUNT] + 1), (COUNT, bench_figures[COUNT] - 1)):
            with self.subTest(name=name, value=value):
                self.assertTrue(disagreements({**bench_figures, name: value}, totals(own)))


# ngspice's printout of the second simulation's measures, with the first crossing that it did not find
def measure_log(opens, highs, lows, crossings_ns):
    lines = []
    for index, (level, high, low) in enumerate(zip(opens, highs, lows)):
        lines += [f"open_{index} = {level:e}", f"high_{index} = {high:e} at= 1.0e-08",
                  f"low_{index} = {low:e} at= 1.0e-08"]
    lines += [f"cross_{n} = {time * 1e-9:e}" for n, time in enumerate(crossings_ns, 1)]
    n = len(crossings_ns) + 1
    lines.append(f".meas tran cross_{n} when v(q)=0.9 cross={n} failed!")
    return "\n".join(lines) + "\n"


class Comparison(unittest.TestCase):

    OWN = {MOVE: 1.0, COUNT: 2}

    # cycle_1_keeps_0 opens at 1.7 V and cycle_3_keeps_1 at 0.5 V, the wrong sides, each where the window before
    # it closed; the crossing at 2 ns lies before every window
    OPENS       = (0.01, 1.7, 1.8, 0.5, 0.0)
    HIGHS       = (1.5,  1.8, 1.8, 1.8, 0.2)
    LOWS        = (0.0,  0.0, 0.3, 0.5, 0.0)
    CROSSINGS   = (2.0, 7.0, 12.0, 27.0, 31.0)
    MOVES       = (1.49, 1.8, 1.5, 1.3, 0.2)
    COUNTS      = (1, 1, 1, 1, 0)

    def test_just_inside_tolerance_agrees(self):
        allowed = RELATIVE * 1.0 + ABSOLUTE
        for move in (1.0 + 0.99 * allowed, 1.0 - 0.99 * allowed):
            self.assertEqual(disagreements({**self.OWN, MOVE: move}, self.OWN), [])

    def test_just_past_tolerance_disagrees(self):
        allowed = RELATIVE * 1.0 + ABSOLUTE
        for move in (1.0 + 1.01 * allowed, 1.0 - 1.01 * allowed):
            self.assertTrue(disagreements({**self.OWN, MOVE: move}, self.OWN))

    def test_missing_bench_figure_disagrees(self):
        self.assertTrue(disagreements({MOVE: 1.0}, self.OWN))

    def test_measures_read(self):
        figures = own_figures(measure_log(self.OPENS, self.HIGHS, self.LOWS, self.CROSSINGS))
        for (name, *_), move, count in zip(WINDOWS_NS, self.MOVES, self.COUNTS):
            with self.subTest(name):
                self.assertAlmostEqual(figures[f"q_move_v_{name}"], move)
                self.assertEqual(figures[f"q_crossings_{name}"], count)
        self.assertAlmostEqual(figures[MOVE], 1.8)
        self.assertEqual(figures[COUNT], 4)

    def test_faulty_measures_fail(self):
        good = measure_log(self.OPENS, self.HIGHS, self.LOWS, self.CROSSINGS)
        logs = {"no open": good.replace("open_2 =", "open_x ="),
                "crossing skipped": good.replace("cross_1 =", "cross_x ="),
                "too many crossings": measure_log(self.OPENS, self.HIGHS, self.LOWS,
                                                  [1.0 + n for n in range(CROSSINGS_MEASURED)]),
                "crossing at a window end": measure_log(self.OPENS, self.HIGHS, self.LOWS, (7.0, 10.52, 12.0)),
                "not a number": good.replace(f"high_1 = {1.8:e}", "high_1 = nan")}
        for case, log in logs.items():
            with self.subTest(case), self.assertRaises(CaseError):
                own_figures(log)


if __name__ == "__main__":
    unittest.main()
