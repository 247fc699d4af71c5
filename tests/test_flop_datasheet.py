# ---------------------------------------------------------------------------
# test_flop_datasheet.py: tspcff_1 datasheet figures against ngspice
# ---------------------------------------------------------------------------

import os
import unittest
from pathlib import Path

from test_char_figures import (CORNER, MODELS, PROCESS, RAMP_SHARE, ROOT, TEMPERATURE, VDD, FigureCase, FigureError,
                               datasheet_figure, run_deck, subckt_ports)

FLOP       = "yolt__tspcff_1"
EXTRACTED  = ROOT / "build/extracted" / f"{FLOP}.spice"
DATASHEET  = Path(os.environ.get("YOLT_TSPCFF_1_DATASHEET", ROOT / "doc/datasheets/tspcff_1.md"))

# The datasheet's middle point: clock and data slew, load
SLEW       = 100e-12
LOAD       = 6e-15
POINT      = "100.0 ps, 6.00 fF"

# Rising clock edges at 50 % every PERIOD from FIRST; data moves in the middle of the low phase before an edge
FIRST      = 0.5e-9
PERIOD     = 4e-9
CYCLES     = 4

# Relative tolerances, and the absolute allowance on energy in J. Leakage over two cycles is below 1e-19 J.
TIMING_TOLERANCE = 0.02
ENERGY_TOLERANCE = 0.03
ENERGY_ALLOWANCE = 0.2e-15


def rising(cycle):
    return FIRST + cycle * PERIOD


# Straight ramps through the given levels, each edge placed by its 50 % time
def pwl(changes):
    ramp = SLEW / RAMP_SHARE
    points, level = ["0 0"], 0.0
    for at, high in changes:
        target = VDD if high else 0.0
        if target != level:
            points += [f"{at - 0.5 * ramp:.6e} {level}", f"{at + 0.5 * ramp:.6e} {target}"]
            level = target
    return "pwl(" + " ".join(points) + ")"


def clock_changes():
    changes = []
    for cycle in range(CYCLES):
        changes += [(rising(cycle), True), (rising(cycle) + 0.5 * PERIOD, False)]
    return changes


# One instance: data toggling (0, 1, 0, 1 stored) or held low, output loaded
def instance(tag, ports, toggling):
    data = [(rising(cycle) - 0.25 * PERIOD, cycle % 2 == 1) for cycle in range(1, CYCLES)] if toggling else []
    sources = {"VPWR": str(VDD), "VPB": str(VDD), "VGND": "0", "VNB": "0", "CLK": pwl(clock_changes()), "D": pwl(data)}
    lines = [f"x{tag} {' '.join(f'{tag}_{port.lower()}' for port in ports)} {FLOP}"]
    for port in ports:
        if port in sources:
            lines.append(f"v{tag}_{port.lower()} {tag}_{port.lower()} 0 {sources[port]}")
        elif port == "Q":
            lines.append(f"c{tag}_q {tag}_q 0 {LOAD:.6e}")
        else:
            raise FigureError(f"{FLOP}: port {port} is not one of CLK, D, Q and the supplies")
    return lines


def energy(tag, start, end):
    return [f"meas tran {tag}_{supply} integ i(v{tag}_{supply}) from={start:.6e} to={end:.6e}" for supply in ("vpwr", "vpb")]


def run_flop_simulation():
    if not EXTRACTED.is_file():
        raise FigureError(f"{EXTRACTED} is missing: run signoff extract first")
    if not MODELS.is_file():
        raise FigureError(f"{MODELS} is missing: set PDK_ROOT")
    ports = subckt_ports(EXTRACTED, FLOP)
    ramp = SLEW / RAMP_SHARE
    half = 0.5 * VDD
    lines = [
        f"* {FLOP} datasheet figures at corner {CORNER}, second simulation",
        f".lib {MODELS} {PROCESS}",
        f".include {EXTRACTED}",
        f".temp {TEMPERATURE}",
        ".option method=gear reltol=1e-5",
        "",
    ]
    lines += instance("t", ports, True)
    lines += instance("s", ports, False)
    lines += ["", ".control", f"tran 5e-12 {rising(CYCLES) - 0.5 * ramp:.6e} 0 20e-12"]
    lines += energy("t", rising(1) - 0.5 * ramp, rising(3) - 0.5 * ramp)
    lines += energy("s", rising(2) - 0.5 * ramp, rising(3) - 0.5 * ramp)
    lines += [
        f"meas tran delay_rise trig v(t_clk) val={half} td={rising(1) - ramp:.6e} rise=1 targ v(t_q) val={half} td={rising(1) - ramp:.6e} rise=1",
        f"meas tran delay_fall trig v(t_clk) val={half} td={rising(2) - ramp:.6e} rise=1 targ v(t_q) val={half} td={rising(2) - ramp:.6e} fall=1",
        f"meas tran stored_one find v(t_q) at={rising(2) - ramp:.6e}",
        f"meas tran stored_zero find v(t_q) at={rising(3) - ramp:.6e}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    names = ["t_vpwr", "t_vpb", "s_vpwr", "s_vpb", "delay_rise", "delay_fall", "stored_one", "stored_zero"]
    figures = run_deck("flop", "\n".join(lines), names)
    if figures["stored_one"] < 0.9 * VDD or figures["stored_zero"] > 0.1 * VDD:
        raise FigureError(f"{FLOP} stores {figures['stored_one']:.3f} V and {figures['stored_zero']:.3f} V "
                          f"where 1 and 0 are written")
    return {
        "toggling": -VDD * (figures["t_vpwr"] + figures["t_vpb"]) / 2,
        "steady": -VDD * (figures["s_vpwr"] + figures["s_vpb"]),
        "delay_rise": figures["delay_rise"],
        "delay_fall": figures["delay_fall"],
    }


SIMULATION = {}


def flop_simulation():
    if "flop" not in SIMULATION:
        try:
            SIMULATION["flop"] = run_flop_simulation()
        except FigureError as error:
            SIMULATION["flop"] = error
    if isinstance(SIMULATION["flop"], FigureError):
        raise SIMULATION["flop"]
    return SIMULATION["flop"]


class FlopDatasheet(FigureCase):

    # Within 3 % and 0.2 fJ: the page subtracts leakage and steps differently. With D held low the precharged
    # node is discharged in every cycle and with D high it is not, so a swapped row is far outside.
    def test_clock_energy_per_cycle(self):
        figures = self.read(flop_simulation)
        for row, name in ((f"D toggling, {POINT}", "toggling"), (f"D and Q low, {POINT}", "steady")):
            found = self.read(datasheet_figure, DATASHEET, CORNER, "over one whole clock cycle", "fJ", row, "tspcff_1")
            self.assert_near(found * 1e-15, figures[name], ENERGY_TOLERANCE, ENERGY_ALLOWANCE, row)

    def test_clock_to_output(self):
        figures = self.read(flop_simulation)
        for edge, word in (("rise", "rising"), ("fall", "falling")):
            row = f"CLK to Q, {POINT}: delay, output {word}"
            found = self.read(datasheet_figure, DATASHEET, CORNER, "gives the delay from the rising edge", "ps", row, "tspcff_1")
            self.assert_near(found * 1e-12, figures[f"delay_{edge}"], TIMING_TOLERANCE, 0.0, row)

    def test_missing_page_or_row_fails(self):
        missing = ROOT / "tests/cases/datasheet/none.md"
        with self.assertRaises(FigureError):
            datasheet_figure(missing, CORNER, "over one whole clock cycle", "fJ", f"D toggling, {POINT}", "tspcff_1")
        with self.assertRaisesRegex(FigureError, "0 rows 'D toggling, 1.0 ps"):
            datasheet_figure(DATASHEET, CORNER, "over one whole clock cycle", "fJ", "D toggling, 1.0 ps, 6.00 fF", "tspcff_1")
