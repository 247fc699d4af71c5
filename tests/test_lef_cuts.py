# ---------------------------------------------------------------------------
# test_lef_cuts.py: every mcon of a cell declared in its LEF
# ---------------------------------------------------------------------------

import tempfile
import tomllib
import unittest
from collections import Counter
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "signoff/yolt.toml"
BUILD     = ROOT / "build"
STRESS    = ROOT / "tests/cases/layout"
CASES     = ROOT / "tests/cases/lef_cuts"
CUT_GDS   = (67, 44)
CUT_LEF   = "mcon"
METALS    = ("li1", "met1")
CASE_CELL = "yolt__cuts"

# Statements that end at their semicolon, by block
MACRO_STATEMENTS    = {"CLASS", "FOREIGN", "ORIGIN", "SIZE", "SYMMETRY", "SITE", "SOURCE", "EEQ", "FIXEDMASK", "PROPERTY"}
PIN_STATEMENTS      = {"DIRECTION", "USE", "SHAPE", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY",
                       "MUSTJOIN", "PROPERTY"}
GEOMETRY_STATEMENTS = {"WIDTH", "CLASS"}


class CutError(Exception):
    pass


# ---------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------

class Abstract:

    def __init__(self):
        self.cuts = []
        self.metal = {}


class Reader:

    def __init__(self, path):
        self.path = path
        self.words = []
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            line = line.split("#", 1)[0].replace(";", " ; ")
            self.words += [(word, number) for word in line.split()]
        self.at = 0

    def fail(self, message):
        line = self.words[max(self.at - 1, 0)][1] if self.words else 0
        raise CutError(f"{self.path}:{line}: {message}")

    def next(self, inside):
        if self.at >= len(self.words):
            self.fail(f"the file ends inside {inside}")
        word = self.words[self.at][0]
        self.at += 1
        return word

    def statement(self, inside):
        words = []
        while (word := self.next(inside)) != ";":
            words.append(word)
        return words

    def skip_block(self, name, inside):
        while not (self.next(inside) == "END" and self.next(inside) == name):
            pass


def micron_words_to_nm(reader, words, what):
    try:
        values = [Decimal(word) * 1000 for word in words]
    except InvalidOperation:
        reader.fail(f"{what} '{' '.join(words)}' holds a word that is not a number")
    if any(value != value.to_integral_value() for value in values):
        reader.fail(f"{what} '{' '.join(words)}' is off the 1 nm grid")
    return [int(value) for value in values]


def read_geometry(reader, abstract, owner):
    layer = None
    while True:
        word = reader.next(owner)
        if word == "END":
            return
        if word == "LAYER":
            rest = reader.statement(owner)
            if not rest:
                reader.fail(f"LAYER without a name in {owner}")
            layer = rest[0]
        elif word == "RECT":
            rest = reader.statement(owner)
            if rest[:1] == ["MASK"]:
                rest = rest[2:]
            if len(rest) != 4:
                reader.fail(f"RECT in {owner} has {len(rest)} numbers, not 4")
            if layer is None:
                reader.fail(f"RECT in {owner} comes before any LAYER")
            x0, y0, x1, y1 = micron_words_to_nm(reader, rest, f"RECT in {owner}")
            box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
            if layer == CUT_LEF:
                abstract.cuts.append((owner, box))
            elif layer in METALS:
                abstract.metal.setdefault(owner, []).append((layer, box))
        elif word in ("POLYGON", "PATH", "VIA"):
            rest = reader.statement(owner)
            if word == "VIA" or layer == CUT_LEF:
                reader.fail(f"{word} in {owner}; cuts are read from RECTs only")
        elif word in GEOMETRY_STATEMENTS:
            reader.statement(owner)
        else:
            reader.fail(f"'{word}' in {owner}, which has no END")


def read_end(reader, owner, name):
    closing = reader.next(owner)
    if closing != name:
        reader.fail(f"END {closing} closes {owner}")


def read_pin(reader, abstract, name):
    owner = f"PIN {name}"
    while True:
        word = reader.next(owner)
        if word == "END":
            read_end(reader, owner, name)
            return
        if word == "PORT":
            read_geometry(reader, abstract, owner)
        elif word in PIN_STATEMENTS or word.startswith("ANTENNA"):
            reader.statement(owner)
        else:
            reader.fail(f"'{word}' in {owner}: a PORT or the PIN has no END")


def read_macro(reader, name):
    abstract, owner = Abstract(), f"MACRO {name}"
    while True:
        word = reader.next(owner)
        if word == "END":
            read_end(reader, owner, name)
            return abstract
        if word == "PIN":
            read_pin(reader, abstract, reader.next(owner))
        elif word == "OBS":
            read_geometry(reader, abstract, "OBS")
        elif word == "DENSITY":
            while reader.next(owner) != "END":
                pass
        elif word in MACRO_STATEMENTS:
            reader.statement(owner)
        else:
            reader.fail(f"'{word}' in {owner}: a PIN, an OBS or the MACRO has no END")


def read_lef(path, cell):
    if not path.is_file():
        raise CutError(f"{path}: no such LEF file")
    reader, found = Reader(path), None
    while reader.at < len(reader.words):
        word = reader.next("the library")
        if word == "MACRO":
            name = reader.next("the library")
            abstract = read_macro(reader, name)
            if name == cell:
                found = abstract
        elif word in ("UNITS", "PROPERTYDEFINITIONS"):
            reader.skip_block(word, word)
        elif word == "SITE":
            name = reader.next("the library")
            reader.skip_block(name, f"SITE {name}")
        elif word == "END":
            if reader.next("the library") != "LIBRARY":
                reader.fail("END outside any MACRO is not END LIBRARY")
            break
        else:
            reader.statement("the library")
    if found is None:
        raise CutError(f"{path}: no MACRO {cell}")
    return found


# ---------------------------------------------------------------------------
# GDS
# ---------------------------------------------------------------------------

def read_gds_cuts(path, cell):
    if not path.is_file():
        raise CutError(f"{path}: no such GDS file")
    layout, options = db.Layout(), db.LoadLayoutOptions()
    options.warn_level = 0
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        raise CutError(f"{path}: unreadable GDS ({error})")
    top = layout.cell(cell)
    if top is None:
        raise CutError(f"{path}: no cell {cell}")
    scale = Decimal(str(layout.dbu)) * 1000
    layer = layout.find_layer(*CUT_GDS)
    cuts = []
    if layer is None:
        return cuts
    shapes = top.begin_shapes_rec(layer)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            shapes.next()
            continue
        if shape.polygon is None:
            raise CutError(f"{path}: a shape on the cut layer at {shape.bbox()} is no polygon")
        polygon = shape.polygon.transformed(shapes.trans())
        box = polygon.bbox()
        if not polygon.is_box():
            raise CutError(f"{path}: the cut at {box} is not a rectangle")
        corners = [Decimal(value) * scale for value in (box.left, box.bottom, box.right, box.top)]
        if any(value != value.to_integral_value() for value in corners):
            raise CutError(f"{path}: the cut at {box} is off the 1 nm grid")
        cuts.append(tuple(int(value) for value in corners))
        shapes.next()
    return cuts


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def show(box):
    return "(" + " ".join(f"{value / 1000:.3f}" for value in box) + ")"


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# Faults of one cell. A cut under a PIN must overlap that pin's li1 or met1, and a cut under OBS must overlap
# no pin's metal, so that each cut is declared with the net it joins.
def cut_faults(lef, gds, cell):
    abstract = read_lef(lef, cell)
    drawn = Counter(read_gds_cuts(gds, cell))
    declared = Counter(box for _, box in abstract.cuts)
    faults = [f"{cell}: the cut {show(box)} of the GDS is not in the LEF" for box in sorted((drawn - declared).elements())]
    faults += [f"{cell}: the cut {show(box)} of the LEF is not in the GDS" for box in sorted((declared - drawn).elements())]
    pins = {owner: metal for owner, metal in abstract.metal.items() if owner != "OBS"}
    for owner, box in abstract.cuts:
        touched = sorted(pin for pin, metal in pins.items() if any(overlaps(box, shape) for _, shape in metal))
        if owner == "OBS" and touched:
            faults.append(f"{cell}: the cut {show(box)} under OBS lies on the metal of {', '.join(touched)}")
        elif owner != "OBS" and owner not in touched:
            faults.append(f"{cell}: the cut {show(box)} in {owner} lies on no li1 or met1 of {owner}")
    return faults


# ---------------------------------------------------------------------------
# The built library and stress cells
# ---------------------------------------------------------------------------

def built_cells():
    with open(CONFIG, "rb") as handle:
        library = tomllib.load(handle)["library"]["cells"]
    stress = sorted(path.stem for path in STRESS.glob("yolt__*.sp"))
    return [(cell, BUILD) for cell in library] + [(cell, BUILD / "stress") for cell in stress]


class BuiltCuts(unittest.TestCase):

    def test_every_built_cut_is_declared(self):
        cells = built_cells()
        self.assertGreater(len(cells), 9)
        total = 0
        for cell, build in cells:
            with self.subTest(cell=cell):
                gds, lef = build / "gds" / f"{cell}.gds", build / "views/lef" / f"{cell}.lef"
                for path in (gds, lef):
                    self.assertTrue(path.is_file(), f"{path} is not built: run make cells first")
                self.assertEqual(cut_faults(lef, gds, cell), [])
                total += len(read_gds_cuts(gds, cell))
        self.assertGreater(total, 0)

    # The field case: the router dropped a via on Y 0.06 um from a cut the LEF did not declare.
    def test_nand2_output_declares_its_cuts(self):
        lef = BUILD / "views/lef/yolt__nand2_1.lef"
        self.assertTrue(lef.is_file(), f"{lef} is not built: run make cells first")
        owners = Counter(owner for owner, _ in read_lef(lef, "yolt__nand2_1").cuts)
        self.assertGreater(owners["PIN Y"], 0, owners)
        self.assertGreater(owners["PIN VPWR"], 0, owners)
        self.assertGreater(owners["PIN VGND"], 0, owners)

    def test_built_lef_with_a_cut_removed_fails(self):
        cell = "yolt__nand2_1"
        gds, lef = BUILD / "gds" / f"{cell}.gds", BUILD / "views/lef" / f"{cell}.lef"
        for path in (gds, lef):
            self.assertTrue(path.is_file(), f"{path} is not built: run make cells first")
        lines = lef.read_text().splitlines()
        start = next(i for i, line in enumerate(lines) if line.split() == ["PIN", "Y"])
        cut = next(i for i in range(start, len(lines)) if lines[i].split() == ["LAYER", "mcon", ";"]) + 1
        removed = lines[cut].split()[1:5]
        with tempfile.TemporaryDirectory(prefix="lef-cuts-") as folder:
            edited = Path(folder) / lef.name
            edited.write_text("\n".join(lines[:cut] + lines[cut + 1:]) + "\n")
            faults = cut_faults(edited, gds, cell)
        self.assertEqual(faults, [f"{cell}: the cut ({' '.join(removed)}) of the GDS is not in the LEF"])


# ---------------------------------------------------------------------------
# Wrong inputs
# ---------------------------------------------------------------------------

# Cuts of the small case cell, which tests/cases/lef_cuts/yolt__cuts.lef declares
CASE_CUTS = [
    (145, -85, 315, 85),
    (605, -85, 775, 85),
    (145, 3995, 315, 4165),
    (605, 3995, 775, 4165),
    (375, 2805, 545, 2975),
    (375, 1105, 545, 1275),
]


def write_case_gds(path, cuts):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CASE_CELL)
    for box in cuts:
        cell.shapes(layout.layer(*CUT_GDS)).insert(db.Box(*box))
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, -240, 920, 240))
    layout.write(str(path))
    return path


class CutFaults(unittest.TestCase):

    def setUp(self):
        folder = tempfile.TemporaryDirectory(prefix="lef-cuts-")
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.gds = write_case_gds(self.folder / f"{CASE_CELL}.gds", CASE_CUTS)

    def faults(self, name):
        return cut_faults(CASES / name, self.gds, CASE_CELL)

    def assert_unreadable(self, lef, gds, expected):
        with self.assertRaises(CutError) as caught:
            cut_faults(lef, gds, CASE_CELL)
        self.assertRegex(str(caught.exception), expected)

    # ---- geometry

    def test_case_passes(self):
        self.assertEqual(self.faults("yolt__cuts.lef"), [])

    def test_missing_cut_fails(self):
        self.assertEqual(self.faults("missing_cut.lef"), ["yolt__cuts: the cut (0.375 2.805 0.545 2.975) of the GDS is not in the LEF"])

    def test_extra_cut_fails(self):
        self.assertEqual(self.faults("extra_cut.lef"), ["yolt__cuts: the cut (0.375 1.565 0.545 1.735) of the LEF is not in the GDS"])

    def test_cut_moved_5_nm_fails(self):
        self.assertEqual(self.faults("moved_cut.lef"), [
            "yolt__cuts: the cut (0.375 2.805 0.545 2.975) of the GDS is not in the LEF",
            "yolt__cuts: the cut (0.380 2.805 0.550 2.975) of the LEF is not in the GDS",
        ])

    def test_cut_under_the_wrong_pin_fails(self):
        self.assertEqual(self.faults("wrong_pin.lef"), [
            "yolt__cuts: the cut (0.375 1.105 0.545 1.275) in PIN Y lies on no li1 or met1 of PIN Y",
        ])

    def test_cut_only_in_the_gds_fails(self):
        write_case_gds(self.gds, CASE_CUTS + [(605, 1565, 775, 1735)])
        self.assertEqual(self.faults("yolt__cuts.lef"), ["yolt__cuts: the cut (0.605 1.565 0.775 1.735) of the GDS is not in the LEF"])

    def test_cut_drawn_twice_in_the_lef_fails(self):
        lef = self.folder / "twice.lef"
        text = (CASES / "yolt__cuts.lef").read_text()
        cut = "        RECT 0.375 2.805 0.545 2.975 ;\n"
        self.assertIn(cut, text)
        lef.write_text(text.replace(cut, cut + cut))
        self.assertEqual(cut_faults(lef, self.gds, CASE_CELL), ["yolt__cuts: the cut (0.375 2.805 0.545 2.975) of the LEF is not in the GDS"])

    # ---- missing and garbled inputs

    def test_unterminated_port_fails(self):
        self.assert_unreadable(CASES / "unterminated_port.lef", self.gds, r"unterminated_port\.lef:21: 'Y' in PIN Y: a PORT or the PIN has no END")

    def test_rect_with_three_numbers_fails(self):
        self.assert_unreadable(CASES / "three_numbers.lef", self.gds, r"three_numbers\.lef:16: RECT in PIN Y has 3 numbers, not 4")

    def test_missing_lef_fails(self):
        self.assert_unreadable(self.folder / "absent.lef", self.gds, r"absent\.lef: no such LEF file")

    def test_missing_gds_fails(self):
        self.gds.unlink()
        self.assert_unreadable(CASES / "yolt__cuts.lef", self.gds, r"yolt__cuts\.gds: no such GDS file")

    def test_garbled_gds_fails(self):
        self.gds.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream" * 10)
        self.assert_unreadable(CASES / "yolt__cuts.lef", self.gds, r"yolt__cuts\.gds: unreadable GDS")

    def test_cut_off_lef_fails(self):
        lef = self.folder / "cut_off.lef"
        lef.write_text((CASES / "yolt__cuts.lef").read_text()[:900])
        self.assert_unreadable(lef, self.gds, r"cut_off\.lef:\d+: the file ends inside PIN")

    def test_lef_of_another_cell_fails(self):
        lef = self.folder / "other.lef"
        lef.write_text((CASES / "yolt__cuts.lef").read_text().replace(CASE_CELL, "yolt__other"))
        self.assert_unreadable(lef, self.gds, r"other\.lef: no MACRO yolt__cuts")

    def test_gds_of_another_cell_fails(self):
        layout = db.Layout()
        layout.create_cell("yolt__other").shapes(layout.layer(*CUT_GDS)).insert(db.Box(*CASE_CUTS[0]))
        layout.write(str(self.gds))
        self.assert_unreadable(CASES / "yolt__cuts.lef", self.gds, r"yolt__cuts\.gds: no cell yolt__cuts")


if __name__ == "__main__":
    unittest.main()
