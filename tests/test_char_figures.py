# ---------------------------------------------------------------------------
# test_char_figures.py: Liberty and datasheet figures against ngspice
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT          = Path(__file__).resolve().parent.parent
CASES         = ROOT / "tests/cases/char_figures"
CELL          = "yolt__inv_1"
KIT_CELL      = "sky130_fd_sc_hd__inv_1"
EXTRACTED     = ROOT / "build/extracted" / f"{CELL}.spice"
KIT_EXTRACTED = ROOT / "build/extracted/kit" / f"{KIT_CELL}.spice"
LIBERTY       = Path(os.environ.get("YOLT_TT_LIBERTY", ROOT / "build/views/lib/tt_027C_1v80/yolt12t.lib"))
DATASHEET     = Path(os.environ.get("YOLT_INV_1_DATASHEET", ROOT / "doc/datasheets/inv_1.md"))
BUFFER        = "yolt__buf_2"
TIE           = "yolt__conb_1"
KIT_TIE       = "sky130_fd_sc_hd__conb_1"
TIE_EXTRACTED = "build/extracted/c"
BUFFER_DATASHEET = Path(os.environ.get("YOLT_BUF_2_DATASHEET", ROOT / "doc/datasheets/buf_2.md"))
TIE_DATASHEET    = Path(os.environ.get("YOLT_CONB_1_DATASHEET", ROOT / "doc/datasheets/conb_1.md"))
MODELS        = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
RUN           = Path(tempfile.gettempdir()) / "yolt-test-char-figures"

CORNER        = "tt_027C_1v80"
PROCESS       = "tt"
TEMPERATURE   = 27
VDD           = 1.8
LEAKAGE_GMIN  = 1e-15
DEFAULT_GMIN  = 1e-12
RAMP_SHARE    = 0.6
EDGE_START    = 100e-12
WINDOW        = 8e-9
SETTLED_V     = 1e-3
SPICE_TIMEOUT = 300

SUPPLY_LEVELS = {"VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0}
PFET          = "sky130_fd_pr__pfet_01v8_hvt"
NFET          = "sky130_fd_pr__nfet_01v8"
DEVICE_KEYS   = ("w", "l", "ad", "as", "pd", "ps")

# (slew, load) in s and F
DATASHEET_POINT = (100e-12, 6e-15)
GRID_POINT      = (0.282e-9, 0.0679e-12)
DATASHEET_ROW   = "A to Y, 100.0 ps, 6.00 fF"

# buf_2's loads are twice inv_1's, by the drive in its name
BUFFER_DATASHEET_POINT = (100e-12, 12e-15)
BUFFER_GRID_POINT      = (0.122e-9, 2 * 0.0254e-12)
BUFFER_DATASHEET_ROW   = "A to X, 100.0 ps, 12.00 fF"

# tspcff_1: a clock cycle with D toggling at a point of every table it reads, and leakage in two states of
# different Q, each written with edges of 122 ps and held for 10 us and for 100 us, the lesser mean over the last
# fifth of the holds that keep Q, as yolt char does
FLOP             = "yolt__tspcff_1"
FLOP_SLEW        = 0.122e-9
FLOP_LOAD        = 0.0035e-12
FLOP_PERIOD      = 4e-9
FLOP_FIRST       = 0.5e-9
FLOP_HOLDS       = (10e-6, 100e-6)
FLOP_LEAK_SHARE  = 0.2
FLOP_HELD_SHARE  = 0.1
FLOP_WRITE_HALF  = 1e-9
FLOP_STATES      = ("!CLK&!D&Q", "CLK&D&!Q")
LOOK             = 1e-12

# Power-up of conb_1: VPWR and VPB ramp from 0 V, every node starts at 0 V (uic), each output loaded
POWER_RAMP     = 1e-9
POWER_STOP     = 10e-9
POWER_LOAD     = 5e-15
POWER_SHARE    = 0.9

# Relative tolerances, and the absolute allowance on energy in J
TIMING_TOLERANCE       = 0.02
POWER_UP_TOLERANCE     = 0.02
POWER_UP_ALLOWANCE     = 2e-12
LEVEL_TOLERANCE        = 0.05
LEVEL_ALLOWANCE        = 2e-3
ENERGY_TOLERANCE       = 0.03
ENERGY_ALLOWANCE       = 0.2e-15
LONE_DEVICE_TOLERANCE  = 0.25
FLOP_ENERGY_TOLERANCE  = 0.03
FLOP_LEAKAGE_TOLERANCE = 0.10
KIT_LEAKAGE_TOLERANCE  = 0.02
NFET_GMIN_MARGIN       = 3.0
PFET_GMIN_MARGIN       = 1.5

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path} cannot be read ({error.strerror}): build it first") from error


def number(word, where):
    word = word.strip()
    if not NUMBER.fullmatch(word):
        raise FigureError(f"{where}: '{word}' is not a number")
    return float(word)


def liberty_text(path):
    text = re.sub(r"/\*.*?\*/", " ", read_text(path), flags=re.S)
    return text.replace("\\\n", " ")


def group_bodies(text, header, where):
    bodies = []
    for match in re.finditer(r"(?<![\w.])" + header + r"\s*\{", text):
        depth, index = 1, match.end()
        while depth:
            if index == len(text):
                raise FigureError(f"{where}: group '{match.group(0)}' is not closed")
            depth += {"{": 1, "}": -1}.get(text[index], 0)
            index += 1
        bodies.append(text[match.end():index - 1])
    return bodies


def liberty_cell(path, cell):
    bodies = group_bodies(liberty_text(path), r'cell\s*\(\s*"' + re.escape(cell) + r'"\s*\)', path)
    if len(bodies) != 1:
        raise FigureError(f"{path}: {len(bodies)} groups for cell {cell} where one is expected")
    return bodies[0]


def liberty_list(body, attribute, where):
    match = re.search(r"(?<![\w.])" + attribute + r'\s*\(((?:\s*"[^"]*"\s*,?)+)\s*\)', body)
    if not match:
        raise FigureError(f"{where}: no {attribute}")
    rows = re.findall(r'"([^"]*)"', match.group(1))
    return [[number(word, f"{where} {attribute}") for word in row.split(",")] for row in rows]


def grid_position(index, wanted, where):
    found = [position for position, value in enumerate(index) if math.isclose(value, wanted, rel_tol=1e-6)]
    if len(found) != 1:
        raise FigureError(f"{where}: {wanted} is not on the index {index}")
    return found[0]


# Value of TABLE of CELL at index_1 = slew (ns) and index_2 = load (pF)
def liberty_table(path, cell, table, slew, load):
    where = f"{path} {cell} {table}"
    bodies = group_bodies(liberty_cell(path, cell), table + r"\s*\([^)]*\)", where)
    if len(bodies) != 1:
        raise FigureError(f"{where}: {len(bodies)} tables where one is expected")
    index_1 = liberty_list(bodies[0], "index_1", where)
    index_2 = liberty_list(bodies[0], "index_2", where)
    values = liberty_list(bodies[0], "values", where)
    if len(index_1) != 1 or len(index_2) != 1:
        raise FigureError(f"{where}: an index holds more than one list")
    if len(values) != len(index_1[0]) or any(len(row) != len(index_2[0]) for row in values):
        raise FigureError(f"{where}: values do not span {len(index_1[0])} by {len(index_2[0])}")
    return values[grid_position(index_1[0], slew, where)][grid_position(index_2[0], load, where)]


# Leakage of CELL in the state WHEN, in the library's leakage unit
def liberty_leakage(path, cell, when):
    where = f"{path} {cell} leakage_power"
    found = []
    for body in group_bodies(liberty_cell(path, cell), r"leakage_power\s*\(\s*\)", where):
        state = re.search(r'\bwhen\s*:\s*"([^"]*)"\s*;', body)
        if state and state.group(1) == when:
            value = re.search(r"\bvalue\s*:\s*([^;]*);", body)
            if not value:
                raise FigureError(f'{where} when "{when}": no value')
            found.append(number(value.group(1), f'{where} when "{when}"'))
    if len(found) != 1:
        raise FigureError(f'{where}: {len(found)} groups for when "{when}" where one is expected')
    return found[0]


def liberty_pin(path, cell, pin):
    where = f"{path} {cell} pin {pin}"
    bodies = group_bodies(liberty_cell(path, cell), r'pin\s*\(\s*"' + re.escape(pin) + r'"\s*\)', where)
    if len(bodies) != 1:
        raise FigureError(f"{where}: {len(bodies)} groups where one is expected")
    return bodies[0]


# Energy of TABLE in the internal_power group of PIN whose when is WHEN ("" for none) or whose related_pin is
# RELATED, at SLEW (ns) and, for a table by load too, LOAD (pF)
def liberty_power(path, cell, pin, table, slew, load=None, when=None, related=None):
    where = f"{path} {cell} pin {pin} internal_power"
    groups = []
    for body in group_bodies(liberty_pin(path, cell, pin), r"internal_power\s*\(\s*\)", where):
        found_when = re.search(r'\bwhen\s*:\s*"([^"]*)"\s*;', body)
        found_related = re.search(r'\brelated_pin\s*:\s*"([^"]*)"\s*;', body)
        if when is not None and (found_when.group(1) if found_when else "") != when:
            continue
        if related is not None and (found_related.group(1) if found_related else "") != related:
            continue
        groups.append(body)
    where += f" when '{when}'" if related is None else f" related to {related}"
    if len(groups) != 1:
        raise FigureError(f"{where}: {len(groups)} groups where one is expected")
    tables = group_bodies(groups[0], table + r"\s*\([^)]*\)", where)
    if len(tables) != 1:
        raise FigureError(f"{where}: {len(tables)} {table} tables where one is expected")
    index_1 = liberty_list(tables[0], "index_1", where)
    values = liberty_list(tables[0], "values", where)
    if len(index_1) != 1:
        raise FigureError(f"{where}: an index holds more than one list")
    if load is None:
        if len(values) != 1 or len(values[0]) != len(index_1[0]):
            raise FigureError(f"{where}: values do not span {len(index_1[0])}")
        return values[0][grid_position(index_1[0], slew, where)]
    index_2 = liberty_list(tables[0], "index_2", where)
    if len(values) != len(index_1[0]) or any(len(row) != len(index_2[0]) for row in values):
        raise FigureError(f"{where}: values do not span {len(index_1[0])} by {len(index_2[0])}")
    return values[grid_position(index_1[0], slew, where)][grid_position(index_2[0], load, where)]


def liberty_attribute(path, name):
    match = re.search(r"(?<![\w.])" + name + r"\s*(?::\s*([^;]*)|\(([^)]*)\))\s*;", liberty_text(path))
    if not match:
        raise FigureError(f"{path}: no {name}")
    return re.sub(r"[\s\"]", "", match.group(1) or match.group(2))


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


# Figure in COLUMN and ROW of the table in the CORNER section whose introduction holds TOPIC
def datasheet_figure(path, corner, topic, unit, row, column):
    lines = read_text(path).splitlines()
    heading = re.compile(r"###\s+[\d.]+\s+Corner\s+" + re.escape(corner))
    starts = [number for number, line in enumerate(lines) if heading.fullmatch(line.strip())]
    if len(starts) != 1:
        raise FigureError(f"{path}: {len(starts)} sections for corner {corner} where one is expected")
    section = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("## ") or line.startswith("### "):
            break
        section.append(line)

    introductions = [number for number, line in enumerate(section) if line.startswith("Table ") and topic in line]
    where = f"{path} corner {corner}, table of {topic}"
    if len(introductions) != 1:
        raise FigureError(f"{where}: {len(introductions)} tables where one is expected")
    stated = re.search(r"\bin ([a-zA-Z]+)\b", section[introductions[0]])
    if not stated or stated.group(1) != unit:
        raise FigureError(f"{where}: figures are not given in {unit}")

    table = []
    for line in section[introductions[0] + 1:]:
        if line.startswith("|"):
            table.append(table_cells(line))
        elif table or line.strip():
            break
    if len(table) < 3:
        raise FigureError(f"{where}: no table follows the introduction")
    header, rows = table[0], table[2:]
    if header.count(column) != 1:
        raise FigureError(f"{where}: no single column {column}")
    found = [cells for cells in rows if cells[0].replace("`", "") == row]
    if len(found) != 1:
        raise FigureError(f"{where}: {len(found)} rows '{row}' where one is expected")
    if len(found[0]) != len(header):
        raise FigureError(f"{where}: row '{row}' has {len(found[0])} cells for {len(header)} columns")
    return number(found[0][header.index(column)], f"{where}, row '{row}', column {column}")


# ---------------------------------------------------------------------------
# Second simulation
# ---------------------------------------------------------------------------

def subckt_ports(path, name):
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise FigureError(f"{path}: no subcircuit {name}")


# Size and junctions of the one transistor of MODEL in an extracted netlist
def extracted_device(path, model):
    found = []
    for line in read_text(path).splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5] == model:
            found.append(dict(word.split("=", 1) for word in words[6:] if "=" in word))
    if len(found) != 1:
        raise FigureError(f"{path}: {len(found)} devices {model} where one is expected")
    missing = [key for key in DEVICE_KEYS if key not in found[0]]
    if missing:
        raise FigureError(f"{path}: device {model} lacks {', '.join(missing)}")
    return " ".join(f"{key}={found[0][key]}" for key in DEVICE_KEYS)


def ramp(slew):
    rise = slew / RAMP_SHARE
    fall_start = EDGE_START + WINDOW
    return (f"pwl(0 0 {EDGE_START:.6e} 0 {EDGE_START + rise:.6e} {VDD} "
            f"{fall_start:.6e} {VDD} {fall_start + rise:.6e} 0)")


# One cell with a source on each supply and on A, and Y loaded
def cell_lines(tag, name, ports, drive, load):
    lines = [f"x{tag} {' '.join(f'{tag}_{port.lower()}' for port in ports)} {name}"]
    levels = {}
    for port in ports:
        net = f"{tag}_{port.lower()}"
        if port in SUPPLY_LEVELS:
            lines.append(f"v{tag}_{port.lower()} {net} 0 {SUPPLY_LEVELS[port]}")
            levels[port] = SUPPLY_LEVELS[port]
        elif port == "A":
            lines.append(f"v{tag}_a {net} 0 {drive}")
        elif port == "Y":
            if load:
                lines.append(f"c{tag}_y {net} 0 {load:.6e}")
        else:
            raise FigureError(f"{name}: port {port} is not one of A, Y and the supplies")
    return lines


def power(tag, levels):
    return "-(" + " + ".join(f"{level}*i(v{tag}_{port.lower()})" for port, level in levels.items()) + ")"


def edge_measures(tag):
    half, low, high = 0.5 * VDD, 0.2 * VDD, 0.8 * VDD
    lines = [
        f"meas tran {tag}_delay_fall trig v({tag}_a) val={half} rise=1 targ v({tag}_y) val={half} fall=1",
        f"meas tran {tag}_delay_rise trig v({tag}_a) val={half} fall=1 targ v({tag}_y) val={half} rise=1",
        f"meas tran {tag}_slew_fall trig v({tag}_y) val={high} fall=1 targ v({tag}_y) val={low} fall=1",
        f"meas tran {tag}_slew_rise trig v({tag}_y) val={low} rise=1 targ v({tag}_y) val={high} rise=1",
    ]
    for edge, start in (("fall", EDGE_START), ("rise", EDGE_START + WINDOW)):
        end = start + WINDOW
        lines.append(f"meas tran {tag}_{edge}_level find v({tag}_y) at={end:.6e}")
        for supply in ("vpwr", "vpb"):
            lines.append(f"meas tran {tag}_{edge}_charge_{supply} integ i(v{tag}_{supply}) from={start:.6e} to={end:.6e}")
            lines.append(f"meas tran {tag}_{edge}_current_{supply} find i(v{tag}_{supply}) at={end:.6e}")
    return lines


def deck():
    for path in (EXTRACTED, KIT_EXTRACTED):
        if not path.is_file():
            raise FigureError(f"{path} is missing: run signoff extract first")
    if not MODELS.is_file():
        raise FigureError(f"{MODELS} is missing: set PDK_ROOT")
    ports = subckt_ports(EXTRACTED, CELL)
    kit_ports = subckt_ports(KIT_EXTRACTED, KIT_CELL)
    pfet = extracted_device(EXTRACTED, PFET)
    nfet = extracted_device(EXTRACTED, NFET)

    lines = [
        f"* {CELL} figures at corner {CORNER}, second simulation",
        f".lib {MODELS} {PROCESS}",
        f".include {EXTRACTED}",
        f".include {KIT_EXTRACTED}",
        f".temp {TEMPERATURE}",
        ".option method=gear reltol=1e-5",
        "",
        "* edges at the datasheet point and at the grid point",
    ]
    lines += cell_lines("d", CELL, ports, ramp(DATASHEET_POINT[0]), DATASHEET_POINT[1])
    lines += cell_lines("g", CELL, ports, ramp(GRID_POINT[0]), GRID_POINT[1])

    lines += ["", "* kit cell held at A = 0 and A = 1"]
    lines += cell_lines("k0", KIT_CELL, kit_ports, "0", 0)
    lines += cell_lines("k1", KIT_CELL, kit_ports, f"{VDD}", 0)
    kit_levels = {port: level for port, level in SUPPLY_LEVELS.items() if port in kit_ports}

    lines += [
        "",
        "* lone off devices: pull-up at A = 1, pull-down at A = 0",
        f"xp p_d p_g p_s p_b {PFET} {pfet}",
        "vp_d p_d 0 0",
        f"vp_g p_g 0 {VDD}",
        f"vp_s p_s 0 {VDD}",
        f"vp_b p_b 0 {VDD}",
        f"xn n_d n_g n_s n_b {NFET} {nfet}",
        f"vn_d n_d 0 {VDD}",
        "vn_g n_g 0 0",
        "vn_s n_s 0 0",
        "vn_b n_b 0 0",
    ]

    pfet_power = power("p", {"d": 0.0, "g": VDD, "s": VDD, "b": VDD})
    nfet_power = power("n", {"d": VDD, "g": 0.0, "s": 0.0, "b": 0.0})
    statics = {
        "pfet":     pfet_power,
        "nfet":     nfet_power,
        "kit_low":  power("k0", {**kit_levels, "A": 0.0}),
        "kit_high": power("k1", {**kit_levels, "A": VDD}),
    }
    lines += ["", ".control"]
    for label, gmin in (("low", LEAKAGE_GMIN), ("default", DEFAULT_GMIN)):
        lines += [f"option gmin={gmin:e}", "op"]
        for name, expression in statics.items():
            lines += [f"let {label}_{name} = {expression}", f"print {label}_{name}"]
    lines.append(f"tran 1p {EDGE_START + 2 * WINDOW:.6e} 0 2p")
    lines += edge_measures("d") + edge_measures("g")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Figures that ngspice prints as NAME = VALUE, each of the expected names present
def run_deck(name, text, expected):
    folder = RUN / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "figures.spice").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "figures.spice"], cwd=folder, capture_output=True, text=True,
                                timeout=SPICE_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FigureError(f"ngspice did not run in {folder}: {error}") from error
    (folder / "figures.log").write_text(result.stdout + result.stderr)

    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(" + NUMBER.pattern + r")\b", line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in expected if name not in figures]
    if result.returncode or missing:
        raise FigureError(f"ngspice in {folder} exited with {result.returncode}, lacking {', '.join(missing)}:\n"
                          + "\n".join((result.stdout + result.stderr).splitlines()[-20:]))
    return figures


def run_simulation():
    expected = [f"{label}_{name}" for label in ("low", "default") for name in ("pfet", "nfet", "kit_low", "kit_high")]
    expected += [f"{tag}_{name}" for tag in "dg" for name in
                 ("delay_fall", "delay_rise", "slew_fall", "slew_rise", "fall_level", "rise_level")]
    figures = run_deck("spice", deck(), expected)
    for tag in "dg":
        for edge, target in (("fall", 0.0), ("rise", VDD)):
            level = figures[f"{tag}_{edge}_level"]
            if abs(level - target) > SETTLED_V:
                raise FigureError(f"output of {tag} is at {level} V, not settled, at the end of the {edge} window")
    return figures


# Energy from VPWR and VPB over one window, less leakage, in J
def edge_energy(figures, tag, edge):
    energy = 0.0
    for supply in ("vpwr", "vpb"):
        energy -= VDD * figures[f"{tag}_{edge}_charge_{supply}"]
        energy += VDD * figures[f"{tag}_{edge}_current_{supply}"] * WINDOW
    return energy


# ---------------------------------------------------------------------------
# Second simulation of buf_2 and conb_1
# ---------------------------------------------------------------------------

def extracted(cell, folder="build/extracted"):
    path = ROOT / folder / f"{cell}.spice"
    if not path.is_file():
        raise FigureError(f"{path} is missing: run signoff extract first")
    return path


# buf_2 with A ramped up at EDGE_START and down a window later, and X loaded
def buffer_lines(tag, ports, slew, load):
    lines = [f"x{tag} {' '.join(f'{tag}_{port.lower()}' for port in ports)} {BUFFER}"]
    for port in ports:
        net = f"{tag}_{port.lower()}"
        if port in SUPPLY_LEVELS:
            lines.append(f"v{tag}_{port.lower()} {net} 0 {SUPPLY_LEVELS[port]}")
        elif port == "A":
            lines.append(f"v{tag}_a {net} 0 {ramp(slew)}")
        elif port == "X":
            lines.append(f"c{tag}_x {net} 0 {load:.6e}")
        else:
            raise FigureError(f"{BUFFER}: port {port} is not one of A, X and the supplies")
    half = 0.5 * VDD
    lines += [
        f".meas tran {tag}_delay_rise trig v({tag}_a) val={half} rise=1 targ v({tag}_x) val={half} rise=1",
        f".meas tran {tag}_delay_fall trig v({tag}_a) val={half} fall=1 targ v({tag}_x) val={half} fall=1",
        f".meas tran {tag}_high find v({tag}_x) at={EDGE_START + WINDOW:.6e}",
        f".meas tran {tag}_low find v({tag}_x) at={EDGE_START + 2 * WINDOW:.6e}",
    ]
    return lines


# A tie cell whose VPWR and VPB ramp from 0 V, with its outputs loaded
def tie_lines(tag, name, ports):
    lines = [f"x{tag} {' '.join(f'{tag}_{port.lower()}' for port in ports)} {name}"]
    for port in ports:
        net = f"{tag}_{port.lower()}"
        if port in ("VPWR", "VPB"):
            lines.append(f"v{tag}_{port.lower()} {net} 0 pwl(0 0 {POWER_RAMP:.6e} {VDD})")
        elif port in SUPPLY_LEVELS:
            lines.append(f"v{tag}_{port.lower()} {net} 0 {SUPPLY_LEVELS[port]}")
        elif port in ("HI", "LO"):
            lines.append(f"c{tag}_{port.lower()} {net} 0 {POWER_LOAD:.6e}")
        else:
            raise FigureError(f"{name}: port {port} is not one of HI, LO and the supplies")
    lines += [
        f".meas tran {tag}_hi_reach when v({tag}_hi)={POWER_SHARE * VDD} rise=1",
        f".meas tran {tag}_lo_highest max v({tag}_lo) from=0 to={POWER_STOP:.6e}",
        f".meas tran {tag}_hi_start max v({tag}_hi) from=0 to=1e-13",
        f".meas tran {tag}_lo_start max v({tag}_lo) from=0 to=1e-13",
        f".meas tran {tag}_hi_end find v({tag}_hi) at={POWER_STOP:.6e}",
        f".meas tran {tag}_lo_end find v({tag}_lo) at={POWER_STOP:.6e}",
    ]
    return lines


def header(title, includes):
    if not MODELS.is_file():
        raise FigureError(f"{MODELS} is missing: set PDK_ROOT")
    lines = [f"* {title} at corner {CORNER}, second simulation", f".lib {MODELS} {PROCESS}"]
    lines += [f".include {path}" for path in includes]
    return lines + [f".temp {TEMPERATURE}", ".option method=gear reltol=1e-5", ""]


def buffer_deck():
    buffer = extracted(BUFFER)
    ports = subckt_ports(buffer, BUFFER)
    lines = header(f"{BUFFER} delays", [buffer])
    lines += ["* at the datasheet point and at a point of its own load axis"]
    lines += buffer_lines("bd", ports, *BUFFER_DATASHEET_POINT)
    lines += buffer_lines("bg", ports, *BUFFER_GRID_POINT)
    lines += [f".tran 1p {EDGE_START + 2 * WINDOW:.6e} 0 2p", ".end", ""]
    return "\n".join(lines)


def tie_deck():
    tie, kit_tie = extracted(TIE, TIE_EXTRACTED), extracted(KIT_TIE, f"{TIE_EXTRACTED}/kit")
    lines = header(f"{TIE} and {KIT_TIE} power-up", [tie, kit_tie])
    lines += ["* every node at 0 V when the supplies start to rise"]
    lines += tie_lines("t", TIE, subckt_ports(tie, TIE))
    lines += tie_lines("k", KIT_TIE, subckt_ports(kit_tie, KIT_TIE))
    lines += [f".tran 1p {POWER_STOP:.6e} 0 2p uic", ".end", ""]
    return "\n".join(lines)


def run_buffer_simulation():
    expected = [f"{tag}_{name}" for tag in ("bd", "bg") for name in ("delay_rise", "delay_fall", "high", "low")]
    figures = run_deck("buffer", buffer_deck(), expected)
    for tag in ("bd", "bg"):
        for name, target in (("high", VDD), ("low", 0.0)):
            if abs(figures[f"{tag}_{name}"] - target) > SETTLED_V:
                raise FigureError(f"X of {tag} is at {figures[f'{tag}_{name}']} V, not settled, at the end of a window")
    return figures


def run_tie_simulation():
    expected = [f"{tag}_{name}" for tag in "tk" for name in
                ("hi_reach", "lo_highest", "hi_start", "lo_start", "hi_end", "lo_end")]
    figures = run_deck("tie", tie_deck(), expected)
    for tag in "tk":
        for name, target in (("hi_start", 0.0), ("lo_start", 0.0), ("hi_end", VDD), ("lo_end", 0.0)):
            if abs(figures[f"{tag}_{name}"] - target) > SETTLED_V:
                raise FigureError(f"{tag}_{name} is {figures[f'{tag}_{name}']} V where {target} V is expected")
    return figures


# ---------------------------------------------------------------------------
# Second simulation of tspcff_1
# ---------------------------------------------------------------------------

def pwl(points, stop):
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + f" {stop + 1e-9:.6e} {points[-1][1]})"


# Piecewise-linear ramps between the rails, each given by its 50 % time and new level
def edges(start, changes, slew):
    rise = slew / RAMP_SHARE
    points, level = [(0.0, VDD if start else 0.0)], start
    for time, high in changes:
        if high == level:
            continue
        points += [(time - 0.5 * rise, VDD if level else 0.0), (time + 0.5 * rise, VDD if high else 0.0)]
        level = high
    return points


def flop_lines(tag, ports, clock, data, load):
    lines = [f"x{tag} {' '.join(f'{tag}_{port.lower()}' for port in ports)} {FLOP}"]
    for port in ports:
        net = f"{tag}_{port.lower()}"
        if port in SUPPLY_LEVELS:
            lines.append(f"v{tag}_{port.lower()} {net} 0 {SUPPLY_LEVELS[port]}")
        elif port == "CLK":
            lines.append(f"v{tag}_clk {net} 0 {clock}")
        elif port == "D":
            lines.append(f"v{tag}_d {net} 0 {data}")
        elif port == "Q":
            lines.append(f"c{tag}_q {net} 0 {load:.6e}")
        else:
            raise FigureError(f"{FLOP}: port {port} is not one of CLK, D, Q and the supplies")
    return lines


# Four clock cycles, D moving in each low phase so that every edge from the second on flips Q; the window holds
# the third and fourth, from a quiet point before one rising edge to the same point before the edge two later.
def flop_cycle_window():
    return FLOP_FIRST + 2 * FLOP_PERIOD - FLOP_PERIOD / 8, FLOP_FIRST + 4 * FLOP_PERIOD - FLOP_PERIOD / 8


def flop_energy_deck():
    flop = extracted(FLOP)
    ports = subckt_ports(flop, FLOP)
    stop = FLOP_FIRST + 4 * FLOP_PERIOD
    rises = [FLOP_FIRST + cycle * FLOP_PERIOD for cycle in range(4)]
    clock = edges(False, [(time, high) for rise in rises for time, high in ((rise, True), (rise + FLOP_PERIOD / 2, False))], FLOP_SLEW)
    data = edges(False, [(rise + 0.75 * FLOP_PERIOD, cycle % 2 == 0) for cycle, rise in enumerate(rises)], FLOP_SLEW)
    start, end = flop_cycle_window()
    lines = header(f"{FLOP} energy per cycle", [flop])
    lines += flop_lines("f", ports, pwl(clock, stop), pwl(data, stop), FLOP_LOAD)
    for supply in ("vpwr", "vpb"):
        lines.append(f".meas tran f_charge_{supply} integ i(vf_{supply}) from={start:.6e} to={end:.6e}")
    lines += [f".meas tran f_start find v(f_q) at={start:.6e}", f".meas tran f_middle find v(f_q) at={start + FLOP_PERIOD:.6e}",
              f".meas tran f_end find v(f_q) at={end:.6e}"]
    lines += [f".tran 1p {stop:.6e} 0 5p", ".end", ""]
    return "\n".join(lines)


# One state of CLK, D and Q, written by a clock edge that stores Q, then held
def flop_leakage_deck(state, hold):
    levels = {}
    for word in state.split("&"):
        levels[word.lstrip("!")] = not word.startswith("!")
    if sorted(levels) != ["CLK", "D", "Q"]:
        raise FigureError(f"state '{state}' does not name CLK, D and Q")
    flop = extracted(FLOP)
    ports = subckt_ports(flop, FLOP)
    rise = FLOP_FIRST
    clock = edges(False, [(rise, True)] + ([] if levels["CLK"] else [(rise + FLOP_WRITE_HALF, False)]), FLOP_SLEW)
    data = edges(levels["Q"], [(rise + 1.5 * FLOP_WRITE_HALF, levels["D"])], FLOP_SLEW)
    stop = rise + 1.5 * FLOP_WRITE_HALF + hold
    lines = header(f"{FLOP} leakage when {state}", [flop])
    lines += flop_lines("l", ports, pwl(clock, stop), pwl(data, stop), FLOP_LOAD)
    levels_of = {port: level for port, level in SUPPLY_LEVELS.items() if port in ports}
    levels_of.update({"CLK": VDD if levels["CLK"] else 0.0, "D": VDD if levels["D"] else 0.0})
    lines += [f".option gmin={LEAKAGE_GMIN:e}", ".control", f"tran 1n {stop:.6e} 0 {hold / 200:.6e}",
              f"let leak = {power('l', levels_of)}",
              f"meas tran l_leak avg leak from={stop - FLOP_LEAK_SHARE * hold - LOOK:.6e} to={stop - LOOK:.6e}",
              f"meas tran l_q find v(l_q) at={stop - LOOK:.6e}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_flop_simulation():
    figures = run_deck("flop_energy", flop_energy_deck(), ["f_charge_vpwr", "f_charge_vpb", "f_start", "f_middle", "f_end"])
    for name, target in (("f_start", VDD), ("f_middle", 0.0), ("f_end", VDD)):
        if abs(figures[name] - target) > SETTLED_V:
            raise FigureError(f"Q of {FLOP} is at {figures[name]} V where {target} V is expected")
    for state in FLOP_STATES:
        target = VDD if "!Q" not in state.split("&") else 0.0
        powers = []
        for hold in FLOP_HOLDS:
            tag = f"flop_leakage_{state.replace('!', 'n').replace('&', '_')}_{hold * 1e6:.0f}us"
            found = run_deck(tag, flop_leakage_deck(state, hold), ["l_leak", "l_q"])
            if not powers and abs(found["l_q"] - target) > SETTLED_V:
                raise FigureError(f"Q of {FLOP} is at {found['l_q']} V at the end of the {hold * 1e6:.0f} us hold when {state}")
            if abs(found["l_q"] - target) > FLOP_HELD_SHARE * VDD:
                break
            powers.append(found["l_leak"])
        figures[f"leak_{state}"] = min(powers)
    return figures


SIMULATION = {}


def cached(name, runner):
    if name not in SIMULATION:
        try:
            SIMULATION[name] = runner()
        except FigureError as error:
            SIMULATION[name] = error
    if isinstance(SIMULATION[name], FigureError):
        raise SIMULATION[name]
    return SIMULATION[name]


def simulation():
    return cached("figures", run_simulation)


def buffer_simulation():
    return cached("buffer", run_buffer_simulation)


def tie_simulation():
    return cached("tie", run_tie_simulation)


def flop_simulation():
    return cached("flop", run_flop_simulation)


# ---------------------------------------------------------------------------
# Figures against the second simulation
# ---------------------------------------------------------------------------

class FigureCase(unittest.TestCase):

    def read(self, reader, *arguments, **keywords):
        try:
            return reader(*arguments, **keywords)
        except FigureError as error:
            raise self.failureException(str(error)) from None

    def assert_near(self, found, expected, relative, absolute, what):
        allowed = relative * abs(expected) + absolute
        self.assertLessEqual(abs(found - expected), allowed,
                             f"{what}: {found:.6g} against {expected:.6g} simulated, {allowed:.3g} allowed")


class CharFigures(FigureCase):

    def figures(self):
        return self.read(simulation)

    def assert_units(self):
        for name, unit in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("leakage_power_unit", "1nW"),
                           ("capacitive_load_unit", "1.0,pf")):
            self.assertEqual(self.read(liberty_attribute, LIBERTY, name), unit, f"{LIBERTY}: {name}")

    # Within 2 %: the datasheet rounds to 0.1 ps and both benches use the same models and ramp.
    # Rise and fall differ by 1.7 times, far outside, so a swapped edge fails.
    def test_datasheet_delay_and_slew_off_grid(self):
        figures = self.figures()
        for kind in ("delay", "slew"):
            for edge, word in (("rise", "rising"), ("fall", "falling")):
                row = f"{DATASHEET_ROW}: {kind}, output {word}"
                found = self.read(datasheet_figure, DATASHEET, CORNER, "gives delay and output slew", "ps", row, "inv_1")
                self.assert_near(found * 1e-12, figures[f"d_{kind}_{edge}"], TIMING_TOLERANCE, 0.0, row)

    # 3 % plus 0.2 fJ: the edges differ in time step and window, and 0.2 fJ is about 1 % of one edge's
    # supply energy and covers the 0.01 fJ rounding of the datasheet. Half the load's C V^2 is 110 fJ here.
    def test_liberty_energy_per_edge_on_grid(self):
        self.assert_units()
        figures = self.figures()
        slew, load = GRID_POINT
        half_load = 0.5 * load * VDD ** 2
        for table, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            found = self.read(liberty_table, LIBERTY, CELL, table, slew * 1e9, load * 1e12)
            expected = edge_energy(figures, "g", edge) - half_load
            self.assert_near(found * 1e-12, expected, ENERGY_TOLERANCE, ENERGY_ALLOWANCE, f"{table} at {slew} s, {load} F")

    def test_datasheet_cycle_energy_off_grid(self):
        figures = self.figures()
        load = DATASHEET_POINT[1]
        expected = edge_energy(figures, "d", "rise") + edge_energy(figures, "d", "fall") - load * VDD ** 2
        found = self.read(datasheet_figure, DATASHEET, CORNER, "gives the internal energy", "fJ", DATASHEET_ROW, "inv_1")
        self.assert_near(found * 1e-15, expected, ENERGY_TOLERANCE, ENERGY_ALLOWANCE, f"energy at {DATASHEET_ROW}")

    # Within 25 %: the lone device lacks the junctions of the conducting one. The default gmin adds about
    # 1.8 pA across each reverse-biased junction, which would swamp the pull-down figure.
    def test_liberty_leakage_against_lone_off_device(self):
        self.assert_units()
        figures = self.figures()
        for when, device, margin in (("A", "pfet", PFET_GMIN_MARGIN), ("!A", "nfet", NFET_GMIN_MARGIN)):
            found = self.read(liberty_leakage, LIBERTY, CELL, when) * 1e-9
            lone, default = figures[f"low_{device}"], figures[f"default_{device}"]
            print(f"\n{CELL} when {when}: Liberty {found * 1e12:.4g} pW, lone {device} off {lone * 1e12:.4g} pW "
                  f"at gmin {LEAKAGE_GMIN:g} (ratio {found / lone:.3f}), {default * 1e12:.4g} pW at gmin {DEFAULT_GMIN:g}")
            self.assert_near(found, lone, LONE_DEVICE_TOLERANCE, 0.0, f'leakage when "{when}"')
            self.assertLess(found * margin, default, f'leakage when "{when}" is not well below the default gmin figure')

    # Within 2 %: the datasheet gives three digits and simulates the same netlist at the same gmin.
    def test_datasheet_kit_leakage(self):
        figures = self.figures()
        for state, name in (("!A", "low_kit_low"), ("A", "low_kit_high")):
            found = self.read(datasheet_figure, DATASHEET, CORNER, "gives the leakage", "pW", state, KIT_CELL)
            self.assert_near(found * 1e-12, figures[name], KIT_LEAKAGE_TOLERANCE, 0.0, f"{KIT_CELL} leakage {state}")


class SecondFigures(FigureCase):

    # Within 2 %, as for inv_1. At this point rise and fall differ by a sixth, so a swapped edge fails, and a load
    # axis not scaled by the drive has no 50.8 fF on it.
    def test_buffer_delay_on_its_own_load_axis(self):
        figures = self.read(buffer_simulation)
        slew, load = BUFFER_GRID_POINT
        for table, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            found = self.read(liberty_table, LIBERTY, BUFFER, table, slew * 1e9, load * 1e12)
            self.assert_near(found * 1e-9, figures[f"bg_delay_{edge}"], TIMING_TOLERANCE, 0.0,
                             f"{BUFFER} {table} at {slew} s, {load} F")

    def test_buffer_datasheet_delay_off_grid(self):
        figures = self.read(buffer_simulation)
        for edge, word in (("rise", "rising"), ("fall", "falling")):
            row = f"{BUFFER_DATASHEET_ROW}: delay, output {word}"
            found = self.read(datasheet_figure, BUFFER_DATASHEET, CORNER, "gives delay and output slew", "ps", row, "buf_2")
            self.assert_near(found * 1e-12, figures[f"bd_delay_{edge}"], TIMING_TOLERANCE, 0.0, row)

    # Within 2 % plus 2 ps: the datasheet starts from the operating point with every source at 0 V and this bench
    # from uic. HI after the wrong start is at least 30 % sooner, and the supply alone reaches 90 % at 900 ps.
    def test_tie_power_up(self):
        figures = self.read(tie_simulation)
        for cell, tag in (("conb_1", "t"), (KIT_TIE, "k")):
            found = self.read(datasheet_figure, TIE_DATASHEET, CORNER, "after power-up", "ps", "HI", cell)
            self.assert_near(found * 1e-12, figures[f"{tag}_hi_reach"], POWER_UP_TOLERANCE, POWER_UP_ALLOWANCE,
                             f"{cell} HI reaching {POWER_SHARE:.0%} of the supply")
            found = self.read(datasheet_figure, TIE_DATASHEET, CORNER, "during power-up", "mV", "LO", cell)
            self.assert_near(found * 1e-3, figures[f"{tag}_lo_highest"], LEVEL_TOLERANCE, LEVEL_ALLOWANCE,
                             f"{cell} highest LO")


class FlopFigures(FigureCase):

    # Within 3 % plus 0.2 fJ, as for inv_1's edges. The cycle holds Q rising and falling on CLK, CLK falling with D
    # and Q high and with both low, and D rising and falling with CLK low; the load's C V^2 is drawn once. At
    # tt_027C_1v80 the least part is 1.8 fJ (D rising), so a factor of 2 in any part moves the sum by more than the
    # 1.7 fJ allowed.
    def test_liberty_energy_of_a_clock_cycle_with_data_toggling(self):
        figures = self.read(flop_simulation)
        slew, load = FLOP_SLEW * 1e9, FLOP_LOAD * 1e12
        parts = [
            self.read(liberty_power, LIBERTY, FLOP, "Q", "rise_power", slew, load, related="CLK"),
            self.read(liberty_power, LIBERTY, FLOP, "Q", "fall_power", slew, load, related="CLK"),
            self.read(liberty_power, LIBERTY, FLOP, "CLK", "fall_power", slew, when="D&Q"),
            self.read(liberty_power, LIBERTY, FLOP, "CLK", "fall_power", slew, when="!D&!Q"),
            self.read(liberty_power, LIBERTY, FLOP, "D", "rise_power", slew, when=""),
            self.read(liberty_power, LIBERTY, FLOP, "D", "fall_power", slew, when=""),
        ]
        found = sum(parts) * 1e-12
        supplied = -VDD * (figures["f_charge_vpwr"] + figures["f_charge_vpb"])
        expected = supplied - FLOP_LOAD * VDD ** 2
        print(f"\n{FLOP} cycle at {FLOP_SLEW * 1e12:.0f} ps, {FLOP_LOAD * 1e15:.1f} fF: Liberty {found * 1e15:.3f} fJ "
              f"({', '.join(f'{part * 1e3:.3f}' for part in parts)} fJ), simulated {expected * 1e15:.3f} fJ")
        self.assert_near(found, expected, FLOP_ENERGY_TOLERANCE, ENERGY_ALLOWANCE, "energy of a clock cycle with D toggling")

    # Within 10 %: both benches write the state alike and read the same window. The two states differ by about
    # twice, so a swapped state or a figure off by 2 fails.
    def test_liberty_leakage_in_two_states_of_different_q(self):
        figures = self.read(flop_simulation)
        for state in FLOP_STATES:
            found = self.read(liberty_leakage, LIBERTY, FLOP, state) * 1e-9
            expected = figures[f"leak_{state}"]
            print(f"\n{FLOP} when {state}: Liberty {found * 1e12:.4g} pW, simulated {expected * 1e12:.4g} pW")
            self.assert_near(found, expected, FLOP_LEAKAGE_TOLERANCE, 0.0, f'{FLOP} leakage when "{state}"')


# ---------------------------------------------------------------------------
# Readers on bad input
# ---------------------------------------------------------------------------

class Readers(unittest.TestCase):

    def setUp(self):
        self.folder = RUN / "readers" / self.id().split(".")[-1]
        shutil.rmtree(self.folder, ignore_errors=True)
        self.folder.mkdir(parents=True)

    def variant(self, sample, old, new):
        text = (CASES / sample).read_text()
        self.assertIn(old, text, f"{sample} has no '{old}' to change")
        path = self.folder / sample
        path.write_text(text.replace(old, new))
        return path

    def liberty(self, path, table="rise_power"):
        return liberty_table(path, CELL, table, 0.122, 0.0095)

    def datasheet(self, path, row=f"{DATASHEET_ROW}: delay, output falling", column="inv_1"):
        return datasheet_figure(path, CORNER, "gives delay and output slew", "ps", row, column)

    def test_samples_read(self):
        self.assertEqual(self.liberty(CASES / "inv_1.lib"), 0.02263859)
        self.assertEqual(self.liberty(CASES / "inv_1.lib", "fall_power"), -0.01628280)
        self.assertEqual(liberty_leakage(CASES / "inv_1.lib", CELL, "!A"), 0.0002399018)
        self.assertEqual(liberty_attribute(CASES / "inv_1.lib", "capacitive_load_unit"), "1.0,pf")
        self.assertEqual(self.datasheet(CASES / "inv_1.md"), 68.3)
        self.assertEqual(datasheet_figure(CASES / "inv_1.md", "ss_125C_1v80", "gives the leakage", "pW", "A", "inv_1"), 30.29)

    def tie(self, path, topic="after power-up", unit="ps", row="HI", column="conb_1"):
        return datasheet_figure(path, CORNER, topic, unit, row, column)

    def test_new_samples_read(self):
        self.assertEqual(liberty_table(CASES / "buf_2.lib", BUFFER, "cell_rise", 0.122, 0.0508), 0.3457641)
        self.assertEqual(self.tie(CASES / "conb_1.md"), 1100.7)
        self.assertEqual(self.tie(CASES / "conb_1.md", column=KIT_TIE), 900.0)
        self.assertEqual(self.tie(CASES / "conb_1.md", "during power-up", "mV", "LO"), 135.6)
        self.assertEqual(datasheet_figure(CASES / "conb_1.md", "ss_125C_1v80", "after power-up", "ps", "HI", "conb_1"), 1153.8)

    # The template's loads are not buf_2's, so a point of the template's axis is not on the table's.
    def test_liberty_point_of_the_template_axis(self):
        with self.assertRaisesRegex(FigureError, "0.0254 is not on the index"):
            liberty_table(CASES / "buf_2.lib", BUFFER, "cell_rise", 0.122, 0.0254)
        path = self.variant("buf_2.lib", 'index_2 ("0.01900000, 0.05080000, 0.1358000");', "")
        with self.assertRaisesRegex(FigureError, "no index_2"):
            liberty_table(path, BUFFER, "cell_rise", 0.122, 0.0508)
        path = self.variant("buf_2.lib", "0.05080000, 0.1358000", "0.0508x000, 0.1358000")
        with self.assertRaisesRegex(FigureError, "not a number"):
            liberty_table(path, BUFFER, "cell_rise", 0.122, 0.0508)

    def test_tie_datasheet_missing_or_garbled(self):
        with self.assertRaisesRegex(FigureError, "cannot be read"):
            self.tie(self.folder / "none.md")
        path = self.variant("conb_1.md", "after power-up, in ps", "after power-up, in ns")
        with self.assertRaisesRegex(FigureError, "not given in ps"):
            self.tie(path)
        path = self.variant("conb_1.md", "| HI | 1100.7 |", "| HI_1 | 1100.7 |")
        with self.assertRaisesRegex(FigureError, "0 rows 'HI'"):
            self.tie(path)
        path = self.variant("conb_1.md", "| LO | 135.6 |", "| LO | 135,6 |")
        with self.assertRaisesRegex(FigureError, "not a number"):
            self.tie(path, "during power-up", "mV", "LO")
        with self.assertRaisesRegex(FigureError, "no single column"):
            self.tie(CASES / "conb_1.md", column="sky130_fd_sc_hd__conb_1 Liberty")

    def flop(self, path, pin="CLK", table="fall_power", slew=0.122, load=None, when="D&Q", related=None):
        return liberty_power(path, FLOP, pin, table, slew, load, when=when, related=related)

    def test_flop_sample_reads(self):
        path = CASES / "tspcff_1.lib"
        self.assertEqual(self.flop(path), 0.004285310)
        self.assertEqual(self.flop(path, when="!D&!Q", table="rise_power", slew=0.053), 0.008053834)
        self.assertEqual(self.flop(path, pin="D", when=""), 0.009930452)
        self.assertEqual(self.flop(path, pin="Q", table="rise_power", load=0.0035, when=None, related="CLK"), 0.01073445)
        self.assertEqual(self.flop(path, pin="Q", slew=0.053, load=0.0013, when=None, related="CLK"), 0.01093518)
        self.assertEqual(liberty_leakage(path, FLOP, "CLK&D&!Q"), 0.009623395)

    def test_flop_sample_missing_or_garbled(self):
        with self.assertRaisesRegex(FigureError, "cannot be read"):
            self.flop(self.folder / "none.lib")
        with self.assertRaisesRegex(FigureError, "internal_power when 'D&!Q': 0 groups"):
            self.flop(CASES / "tspcff_1.lib", when="D&!Q")
        with self.assertRaisesRegex(FigureError, "pin QN: 0 groups"):
            self.flop(CASES / "tspcff_1.lib", pin="QN", when=None, related="CLK")
        with self.assertRaisesRegex(FigureError, "related to D: 0 groups"):
            self.flop(CASES / "tspcff_1.lib", pin="Q", load=0.0035, when=None, related="D")
        with self.assertRaisesRegex(FigureError, "0.1 is not on the index"):
            self.flop(CASES / "tspcff_1.lib", slew=0.1)
        path = self.variant("tspcff_1.lib", '"0.004249617, 0.004285310"', '"0.004249617, 0.00428S310"')
        with self.assertRaisesRegex(FigureError, "not a number"):
            self.flop(path)
        path = self.variant("tspcff_1.lib", '"0.004249617, 0.004285310"', '"0.004249617"')
        with self.assertRaisesRegex(FigureError, "values do not span 2"):
            self.flop(path)
        path = self.variant("tspcff_1.lib", '"0.007048840, 0.01073445" );', '"0.007048840" );')
        with self.assertRaisesRegex(FigureError, "values do not span 2 by 2"):
            self.flop(path, pin="Q", table="rise_power", load=0.0035, when=None, related="CLK")
        path = self.variant("tspcff_1.lib", 'when : "!D&!Q";', 'when : "D&Q";')
        with self.assertRaisesRegex(FigureError, "when 'D&Q': 2 groups"):
            self.flop(path)
        with self.assertRaisesRegex(FigureError, "does not name CLK, D and Q"):
            flop_leakage_deck("CLK&D", FLOP_HOLDS[0])
        with self.assertRaisesRegex(FigureError, "port GATE is not one of CLK, D, Q"):
            flop_lines("f", ["CLK", "GATE", "Q"], "0", "0", 1e-15)

    def test_second_decks_refuse_missing_or_unknown_input(self):
        with self.assertRaisesRegex(FigureError, "is missing: run signoff extract first"):
            extracted("yolt__none_1")
        with self.assertRaisesRegex(FigureError, "port A is not one of HI, LO"):
            tie_lines("t", TIE, ["A", "HI", "VPWR"])
        with self.assertRaisesRegex(FigureError, "port Y is not one of A, X"):
            buffer_lines("b", ["A", "Y", "VPWR"], 100e-12, 12e-15)

    def test_liberty_missing_file(self):
        with self.assertRaisesRegex(FigureError, "cannot be read"):
            self.liberty(self.folder / "none.lib")
        with self.assertRaisesRegex(FigureError, "cannot be read"):
            liberty_leakage(self.folder / "none.lib", CELL, "A")

    def test_liberty_missing_table_cell_or_point(self):
        path = self.variant("inv_1.lib", "rise_power (", "rise_current (")
        with self.assertRaisesRegex(FigureError, "0 tables"):
            self.liberty(path)
        path = self.variant("inv_1.lib", 'cell ("yolt__inv_1")', 'cell ("yolt__inv_2")')
        with self.assertRaisesRegex(FigureError, "0 groups for cell"):
            self.liberty(path)
        with self.assertRaisesRegex(FigureError, "not on the index"):
            liberty_table(CASES / "inv_1.lib", CELL, "rise_power", 0.1, 0.0095)
        path = self.variant("inv_1.lib", 'when : "A";', 'when : "B";')
        with self.assertRaisesRegex(FigureError, '0 groups for when "A"'):
            liberty_leakage(path, CELL, "A")

    def test_liberty_garbled_number(self):
        path = self.variant("inv_1.lib", "0.02263859", "0.0226x859")
        with self.assertRaisesRegex(FigureError, "not a number"):
            self.liberty(path)
        path = self.variant("inv_1.lib", "0.002713639", "nan")
        with self.assertRaisesRegex(FigureError, "not a number"):
            liberty_leakage(path, CELL, "A")
        path = self.variant("inv_1.lib", '"0.01277549, 0.02263859, 0.04759156"', '"0.01277549, 0.02263859"')
        with self.assertRaisesRegex(FigureError, "do not span"):
            self.liberty(path)

    def test_datasheet_missing_file(self):
        with self.assertRaisesRegex(FigureError, "cannot be read"):
            self.datasheet(self.folder / "none.md")

    def test_datasheet_missing_table_row_or_column(self):
        path = self.variant("inv_1.md", "### 3.1 Corner tt_027C_1v80", "### 3.1 Corner tt_025C_1v80")
        with self.assertRaisesRegex(FigureError, "0 sections"):
            self.datasheet(path)
        path = self.variant("inv_1.md", "gives delay and output slew", "gives timing")
        with self.assertRaisesRegex(FigureError, "0 tables"):
            self.datasheet(path)
        path = self.variant("inv_1.md", "output slew at three points off both libraries' grids, in ps",
                            "output slew at three points off both libraries' grids, in ns")
        with self.assertRaisesRegex(FigureError, "not given in ps"):
            self.datasheet(path)
        with self.assertRaisesRegex(FigureError, "0 rows"):
            self.datasheet(CASES / "inv_1.md", row=f"{DATASHEET_ROW}: slew, output falling")
        with self.assertRaisesRegex(FigureError, "no single column"):
            self.datasheet(CASES / "inv_1.md", column="inv_2")

    def test_datasheet_garbled_or_empty_number(self):
        path = self.variant("inv_1.md", "| 68.3 |", "| 68,3 |")
        with self.assertRaisesRegex(FigureError, "not a number"):
            self.datasheet(path)
        with self.assertRaisesRegex(FigureError, "not a number"):
            datasheet_figure(CASES / "inv_1.md", "ss_125C_1v80", "gives the leakage", "pW", "A",
                             "sky130_fd_sc_hd__inv_1 Liberty")


if __name__ == "__main__":
    unittest.main()
