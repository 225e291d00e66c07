"""Tests of our own LU.b and wide-line space measurement, on layouts drawn at run time."""

import io
import os
import re
import struct
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "rules.py"
CASES = ROOT / "tests" / "cases"

try:
    import klayout.db as db
except ImportError:
    db = None

from tools import rules


# Pythons of this machine that may carry KLayout's module, in the order make rules tries them
PYTHONS = [name for name in (os.environ.get("PYTHON_EXE"), "python3", "/usr/bin/python3") if name]


def interpreters():
    """(name, executable) of each Python in PYTHONS, executable None where klayout won't import.

    Names that start the same environment are given once. A virtual environment links to its
    base Python's binary, so the environment is told by sys.prefix and not by the binary.
    """
    found, seen = [], set()
    for name in PYTHONS:
        try:
            check = subprocess.run([name, "-c", "import sys, klayout.db; print(sys.executable); print(sys.prefix)"],
                                   capture_output=True, text=True, timeout=60)
        except OSError:
            found.append((name, None))
            continue
        if check.returncode != 0:
            found.append((name, None))
            continue
        executable, prefix = check.stdout.split("\n")[:2]
        if prefix not in seen:
            seen.add(prefix)
            found.append((name, executable))
    return found


def probed_python():
    """The first Python in PYTHONS whose klayout passes the script's probe, else None."""
    for name in PYTHONS:
        try:
            probe = subprocess.run([name, str(SCRIPT), "--probe"], capture_output=True, timeout=120)
        except OSError:
            continue
        if probe.returncode == 0:
            return name
    return None


def probe_here():
    """Why this Python can't run the rule tests in process, or None where it can."""
    if db is None or rules.db is None:
        return "no klayout or numpy module"
    try:
        return rules.klayout_problem()
    except Exception as error:
        return f"the probe failed with {type(error).__name__}: {error}"


TOLERANCE_UM = 0.002
PLACE_TOLERANCE_UM = 0.01

# Typed in from the SG13G2 Layout Rules, section 2 (Layer Table), so a wrong layer map is caught
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD:block": (7, 21),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}

FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


def draw(path, boxes, top="slice", children=(), extra_tops=()):
    """Write a GDS of boxes (layer, x1, y1, x2, y2 in um) or polygons (layer, [(x, y), ...]).

    Child cells are placed in top.

    children holds (name, boxes, dx, dy) for one placement of each child, extra_tops the names
    of further empty top cells.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, *corners in boxes:
        if len(corners) == 1:
            shape = db.DPolygon([db.DPoint(x, y) for x, y in corners[0]])
        else:
            shape = db.DBox(*corners)
        cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    for name, child_boxes, dx, dy in children:
        child = layout.create_cell(name)
        for layer, *corners in child_boxes:
            child.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*corners))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(dx, dy)))
    for name in extra_tops:
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 0.2, 1))
    layout.write(str(path))


# Case files of tests/cases/rules_*.txt, written out as GDS at test time

CASE_NUMBER = re.compile(r"^-?\d+(\.\d+)?$")
CASE_LAYER = re.compile(r"^(\d+)/(\d+)$")


def read_case(text, source):
    """The cell name, grid and boxes of a case, each box as (layer, datatype, x1, y1, x2, y2) in grid steps.

    Any line that is not a comment, cell, grid_um or box line raises ValueError.
    """
    settings, boxes = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{source} line {number}"
        if not words or words[0].startswith("#"):
            continue
        if words[0] in ("cell", "grid_um") and len(words) == 2:
            if words[0] in settings:
                raise ValueError(f"{where}: a second {words[0]}")
            settings[words[0]] = words[1]
        elif len(words) == 5 and CASE_LAYER.match(words[0]) and all(CASE_NUMBER.match(word) for word in words[1:]):
            layer, datatype = map(int, CASE_LAYER.match(words[0]).groups())
            boxes.append((where, layer, datatype, *map(float, words[1:])))
        else:
            raise ValueError(f"{where}: not a cell, grid_um or box line: {line!r}")

    for name in ("cell", "grid_um"):
        if name not in settings:
            raise ValueError(f"{source}: no {name} line")
    if not re.match(r"^\w+$", settings["cell"]):
        raise ValueError(f"{source}: cell name {settings['cell']!r} is not one word")
    if not CASE_NUMBER.match(settings["grid_um"]) or float(settings["grid_um"]) <= 0:
        raise ValueError(f"{source}: grid_um {settings['grid_um']!r} is not a positive number")
    grid = float(settings["grid_um"])
    if not boxes:
        raise ValueError(f"{source}: no boxes")

    steps = []
    for where, layer, datatype, *corners in boxes:
        on_grid = [round(value / grid) for value in corners]
        if any(abs(value / grid - step) > 1e-6 for value, step in zip(corners, on_grid)):
            raise ValueError(f"{where}: a corner off the {grid} um grid")
        x1, y1, x2, y2 = on_grid
        if x1 >= x2 or y1 >= y2:
            raise ValueError(f"{where}: x1 y1 is not below and left of x2 y2")
        steps.append((layer, datatype, *on_grid))
    return SimpleNamespace(cell=settings["cell"], grid_um=grid, boxes=steps)


# GDSII record types, each with the data type of its payload
RECORDS = {"HEADER": (0x00, 0x02), "BGNLIB": (0x01, 0x02), "LIBNAME": (0x02, 0x06), "UNITS": (0x03, 0x05),
           "ENDLIB": (0x04, 0x00), "BGNSTR": (0x05, 0x02), "STRNAME": (0x06, 0x06), "ENDSTR": (0x07, 0x00),
           "BOUNDARY": (0x08, 0x00), "LAYER": (0x0D, 0x02), "DATATYPE": (0x0E, 0x02), "XY": (0x10, 0x03),
           "ENDEL": (0x11, 0x00)}


def gds_record(name, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), *RECORDS[name]) + payload


def gds_real(value):
    """A positive value as a GDSII eight-byte real: a base-16 exponent offset by 64, then a 56-bit fraction."""
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def gds_text(text):
    data = text.encode("ascii")
    return data + b"\0" * (len(data) % 2)


def write_gds(path, layout):
    """A GDS of the layout's one cell, each box a boundary of five points.

    The stream is written here and not by KLayout, so every Python reads the same bytes, and a
    Python without klayout can still write the cases for the others.
    """
    no_time = struct.pack(">12h", *[0] * 12)
    stream = [gds_record("HEADER", struct.pack(">h", 600)),
              gds_record("BGNLIB", no_time),
              gds_record("LIBNAME", gds_text("LIB")),
              gds_record("UNITS", gds_real(layout.grid_um) + gds_real(layout.grid_um * 1e-6)),
              gds_record("BGNSTR", no_time),
              gds_record("STRNAME", gds_text(layout.cell))]
    for layer, datatype, x1, y1, x2, y2 in layout.boxes:
        stream += [gds_record("BOUNDARY"),
                   gds_record("LAYER", struct.pack(">h", layer)),
                   gds_record("DATATYPE", struct.pack(">h", datatype)),
                   gds_record("XY", struct.pack(">10i", x1, y1, x2, y1, x2, y2, x1, y2, x1, y1)),
                   gds_record("ENDEL")]
    stream += [gds_record("ENDSTR"), gds_record("ENDLIB")]
    path.write_bytes(b"".join(stream))


def run_rules(*arguments):
    """rules.main in this process, which is much faster than a new interpreter for each case."""
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        try:
            status = rules.main(["rules.py", *map(str, arguments)])
        except SystemExit as exit:
            status = exit.code
    return SimpleNamespace(returncode=status, stdout=output.getvalue(), stderr=errors.getvalue())


def run_script(*arguments, python=None):
    return subprocess.run([python or sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def figures(output):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def message(output, name):
    for line in output.splitlines():
        if line.startswith(name + ":"):
            return line
    raise AssertionError(f"no {name} message in {output!r}")


class LayoutCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def measure(self, boxes, **options):
        path = Path(self.folder.name) / "slice.gds"
        draw(path, boxes, **options)
        return run_rules(path)

    def assertFigure(self, result, name, value, place=None):
        found = figures(result.stdout)
        self.assertIn(name, found, result.stdout + result.stderr)
        self.assertAlmostEqual(found[name], value, delta=TOLERANCE_UM, msg=result.stdout)
        if place is not None:
            stem = name[:-3]
            self.assertAlmostEqual(found[stem + "_x_um"], place[0], delta=PLACE_TOLERANCE_UM, msg=result.stdout)
            self.assertAlmostEqual(found[stem + "_y_um"], place[1], delta=PLACE_TOLERANCE_UM, msg=result.stdout)

    def assertNotMeasured(self, result, name, text):
        line = message(result.stdout, name)
        self.assertIn(text, line)
        self.assertTrue(line.endswith(", not measured"), line)
        self.assertNotIn(name, figures(result.stdout))

    def assertNothingMeasured(self, result):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("summary: 0 broken (none), 0 met, 12 not measured", result.stdout)
        self.assertIn("gave no rule anything to measure", result.stderr)


# LU.b

TIE = [("Activ", 0, 0, 1, 1), ("pSD", 0, 0, 1, 1)]


def n_plus_at(distance, sign=1, size=0.2):
    """A small N+ square whose far corner is distance um from the tie's nearest corner, on a 3-4-5 slope.

    Going up and right (sign 1) the near corner of the tie is (1, 1), going down and left it is (0, 0).
    """
    dx, dy = 0.6 * distance, 0.8 * distance
    if sign > 0:
        corner = (1 + dx, 1 + dy)
        return ("Activ", corner[0] - size, corner[1] - size, *corner), corner
    corner = (-dx, -dy)
    return ("Activ", *corner, corner[0] + size, corner[1] + size), corner


class LatchUpTests(LayoutCase):
    def test_each_side_of_20_um(self):
        for distance, status in ((19.9, 0), (20.1, 1)):
            with self.subTest(distance=distance):
                n_plus, corner = n_plus_at(distance)
                result = self.measure(TIE + [n_plus])
                self.assertEqual(result.returncode, status, result.stdout + result.stderr)
                self.assertFigure(result, "lu_b_um", distance, corner)
                self.assertIn("LU.b met" if status == 0 else "LU.b broken", result.stdout)

    def test_every_part_of_an_area_counts(self):
        # The near end is 5 um from the tie and the far end 25 um
        result = self.measure(TIE + [("Activ", 6, 0.2, 26, 0.8)])
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(result, "lu_b_um", 25.0)

    def test_worst_of_two_in_either_order(self):
        for first, second in ((20.3, 20.1), (20.1, 20.3), (19.5, 20.2), (20.2, 19.5)):
            for reverse in (False, True):
                with self.subTest(first=first, second=second, reverse=reverse):
                    up, up_corner = n_plus_at(first, 1)
                    down, down_corner = n_plus_at(second, -1)
                    areas = [down, up] if reverse else [up, down]
                    result = self.measure(TIE + areas)
                    self.assertEqual(result.returncode, 1, result.stdout)
                    worst, place = max((first, up_corner), (second, down_corner))
                    self.assertFigure(result, "lu_b_um", worst, place)

    def test_nearest_of_two_ties_counts(self):
        # A second tie to the right leaves the square's left edge 12 um from a tie, not 20.1
        n_plus, corner = n_plus_at(20.1)
        x, y = corner
        second = [("Activ", x + 11.8, y - 0.5, x + 13, y + 0.5), ("pSD", x + 11.8, y - 0.5, x + 13, y + 0.5)]
        result = self.measure(TIE + [n_plus] + second)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(result, "lu_b_um", 12.0, (x - 0.2, y - 0.1))

    def test_tie_with_a_slanted_edge(self):
        # The far corner of the square at (12.2, 12.2) is 22.4 / root 2 from the edge x + y = 2
        tie = [("Activ", [(0, 0), (2, 0), (0, 2)]), ("pSD", -1, -1, 3, 3)]
        result = self.measure(tie + [("Activ", 12, 12, 12.2, 12.2)])
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(result, "lu_b_um", 22.4 / 2 ** 0.5, (12.2, 12.2))

    def test_only_n_plus_outside_a_well_counts(self):
        n_plus, corner = n_plus_at(19.9)
        others = [("Activ", 30, 0, 31, 1), ("NWell", 29, -1, 32, 2),
                  ("Activ", 30, 10, 31, 11), ("PWell:block", 29, 9, 32, 12),
                  ("Activ", 30, 20, 31, 21), ("nSD:block", 29, 19, 32, 22)]
        result = self.measure(TIE + [n_plus] + others)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(result, "lu_b_um", 19.9, corner)

    def test_p_plus_in_a_well_is_no_tie(self):
        n_plus, corner = n_plus_at(20.1)
        x, y = corner
        near = [("Activ", x + 2, y, x + 3, y + 1), ("pSD", x + 2, y, x + 3, y + 1),
                ("NWell", x + 1.5, y - 0.5, x + 3.5, y + 1.5),
                ("Activ", x - 3, y, x - 2, y + 1), ("pSD", x - 3, y, x - 2, y + 1),
                ("PWell:block", x - 3.5, y - 0.5, x - 1.5, y + 1.5)]
        result = self.measure(TIE + [n_plus] + near)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(result, "lu_b_um", 20.1, corner)

    def test_child_cell_is_flattened(self):
        n_plus, corner = n_plus_at(20.1)
        child = ("nmos", [("Activ", 0, 0, 0.2, 0.2)], corner[0] - 0.2, corner[1] - 0.2)
        result = self.measure(TIE, children=[child])
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(result, "lu_b_um", 20.1, corner)

    def test_no_tie_at_all_fails(self):
        # A met M1.e beside it must not let the layout pass
        for extra in ([], line_pair("Metal1", 0.31, 0.23, 1.1)):
            with self.subTest(metal=bool(extra)):
                result = self.measure([("Activ", 0, 0, 1, 1)] + extra)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
                self.assertNotMeasured(result, "lu_b_um", "no substrate tie for the N+ Activ outside a well")
                self.assertIn("LU.b not measured, as the layout has N+ Activ outside a well and no substrate tie",
                              result.stderr)
                self.assertNotIn("LU.b met", result.stdout)
                self.assertIn("summary: 0 broken (none)", result.stdout)

    def test_no_tie_outranks_a_broken_rule(self):
        result = self.measure([("Activ", 0, 0, 1, 1)] + line_pair("Metal1", 0.31, 0.21, 1.1))
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("M1.e broken", result.stdout)
        self.assertIn("no substrate tie", result.stderr)

    def test_no_n_plus_is_not_measured(self):
        result = self.measure([("Metal1", 0, 0, 0.2, 5)])
        self.assertNothingMeasured(result)
        self.assertNotMeasured(result, "lu_b_um", "no N+ Activ outside a well")
        self.assertNotIn("LU.b met", result.stdout)

    def test_no_n_plus_beside_a_measured_rule(self):
        # P+ Activ alone, a tie with nothing to tie
        result = self.measure(TIE + line_pair("Metal1", 0.31, 0.23, 1.1))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotMeasured(result, "lu_b_um", "no N+ Activ outside a well")
        self.assertFigure(result, "m1_e_um", 0.23)


# Space beside a wide line

def line_pair(layer, width, space, length, other_width=0.2, other_length=None, other_offset=0.0):
    """A wide line at x 0 to width and a neighbour to its right, space um away."""
    other_length = length if other_length is None else other_length
    return [(layer, 0, 0, width, length),
            (layer, width + space, other_offset, width + space + other_width, other_offset + other_length)]


class WideLineTests(LayoutCase):
    def test_metal1_each_side_of_the_limit(self):
        for space, status in ((0.21, 1), (0.23, 0)):
            with self.subTest(space=space):
                result = self.measure(line_pair("Metal1", 0.31, space, 1.1))
                self.assertEqual(result.returncode, status, result.stdout)
                self.assertFigure(result, "m1_e_um", space, (0.31 + space / 2, 0.55))
                self.assertIn("M1.e broken" if status else "M1.e met", result.stdout)

    def test_metal1_line_not_wider_than_0u3(self):
        for width in (0.29, 0.3):
            with self.subTest(width=width):
                result = self.measure(line_pair("Metal1", width, 0.21, 1.1))
                self.assertNothingMeasured(result)
                self.assertNotMeasured(result, "m1_e_um", "no line on Metal1 wider than 0.3 um")

    def test_metal1_run_of_1_um_or_less_does_not_count(self):
        cases = {"short neighbour": dict(other_length=0.9, other_offset=1.0),
                 "shifted neighbour": dict(other_length=2.0, other_offset=1.1),
                 "run of exactly 1 um": dict(other_length=1.0, other_offset=0.5)}
        for label, options in cases.items():
            with self.subTest(label):
                result = self.measure(line_pair("Metal1", 0.31, 0.21, 2.0, **options))
                self.assertNothingMeasured(result)
                self.assertNotMeasured(result, "m1_e_um", "nothing beside a line on Metal1")

    def test_metal1_run_above_1_um_counts(self):
        for offset, length, middle in ((0.9, 2.0, 1.45), (0.5, 1.01, 1.005)):
            with self.subTest(offset=offset, length=length):
                result = self.measure(line_pair("Metal1", 0.31, 0.21, 2.0, other_length=length, other_offset=offset))
                self.assertEqual(result.returncode, 1, result.stdout)
                self.assertFigure(result, "m1_e_um", 0.21, (0.415, middle))

    def test_nearer_short_neighbour_leaves_the_farther_long_one(self):
        boxes = [("Metal1", 0, 0, 0.31, 3.0), ("Metal1", 0.52, 0, 0.72, 0.5), ("Metal1", 0.61, 0.7, 0.81, 3.0)]
        result = self.measure(boxes)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(result, "m1_e_um", 0.3, (0.46, 1.85))

    def test_metal1_worst_of_two_in_either_order(self):
        for left, right in ((0.20, 0.21), (0.21, 0.20), (0.21, 0.25), (0.25, 0.21)):
            with self.subTest(left=left, right=right):
                boxes = [("Metal1", -left - 0.2, 0, -left, 1.1)] + line_pair("Metal1", 0.31, right, 1.1)
                result = self.measure(boxes)
                self.assertEqual(result.returncode, 1, result.stdout)
                worst = min(left, right)
                x = -left / 2 if left < right else 0.31 + right / 2
                self.assertFigure(result, "m1_e_um", worst, (x, 0.55))

    def test_notch_in_one_polygon(self):
        # A U of a 0.31 um arm and a 0.2 um arm, 0.21 um apart for 1.5 um
        boxes = [("Metal1", 0, -0.2, 0.72, 0), ("Metal1", 0, 0, 0.31, 1.5), ("Metal1", 0.52, 0, 0.72, 1.5)]
        result = self.measure(boxes)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(result, "m1_e_um", 0.21, (0.415, 0.75))

    def test_horizontal_lines(self):
        boxes = [("Metal1", 0, 0, 1.1, 0.31), ("Metal1", 0, 0.52, 1.1, 0.72)]
        result = self.measure(boxes)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(result, "m1_e_um", 0.21, (0.55, 0.415))

    def test_slanted_lines(self):
        # 45 degree lines, 0.354 um wide and 0.15 root 2 apart
        wide = ("Metal1", [(0, 0), (2, 2), (1.75, 2.25), (-0.25, 0.25)])
        narrow = ("Metal1", [(-0.4, 0.4), (1.6, 2.4), (1.45, 2.55), (-0.55, 0.55)])
        for boxes in ([wide, narrow], [narrow, wide]):
            result = self.measure(boxes)
            self.assertEqual(result.returncode, 1, result.stdout)
            self.assertFigure(result, "m1_e_um", 0.15 * 2 ** 0.5, (0.675, 1.325))

    def test_metal1_lines_wider_than_10_um(self):
        for space, status in ((0.59, 1), (0.61, 0)):
            with self.subTest(space=space):
                result = self.measure(line_pair("Metal1", 10.1, space, 10.5))
                self.assertEqual(result.returncode, status, result.stdout)
                self.assertFigure(result, "m1_f_um", space, (10.1 + space / 2, 5.25))
                self.assertFigure(result, "m1_e_um", space)

    def test_metal1_10_um_rule_needs_width_and_run(self):
        cases = {"10 um wide": (line_pair("Metal1", 10.0, 0.59, 10.5), "no line on Metal1 wider than 10 um"),
                 "9.9 um run": (line_pair("Metal1", 10.1, 0.59, 20, other_length=9.9),
                                "nothing beside a line on Metal1 wider than 10 um over a run above 10 um")}
        for label, (boxes, text) in cases.items():
            with self.subTest(label):
                result = self.measure(boxes)
                self.assertEqual(result.returncode, 0, result.stdout)
                self.assertNotMeasured(result, "m1_f_um", text)
                self.assertFigure(result, "m1_e_um", 0.59)

    def test_metal2_to_metal5_each_side_of_the_limit(self):
        for metal in range(2, 6):
            for space, status in ((0.23, 1), (0.25, 0)):
                with self.subTest(metal=metal, space=space):
                    result = self.measure(line_pair(f"Metal{metal}", 0.4, space, 1.1))
                    self.assertEqual(result.returncode, status, result.stdout)
                    self.assertFigure(result, f"m{metal}_e_um", space, (0.4 + space / 2, 0.55))
                    self.assertIn(f"M{metal}.e {'broken' if status else 'met'}", result.stdout)
                    for other in {1, 2, 3, 4, 5} - {metal}:
                        self.assertNotMeasured(result, f"m{other}_e_um", f"no line on Metal{other}")

    def test_metal2_to_metal5_width_and_run(self):
        cases = {"0.35 um wide": (line_pair("Metal3", 0.35, 0.23, 1.1), "no line on Metal3 wider than 0.39 um"),
                 "0.39 um wide": (line_pair("Metal3", 0.39, 0.23, 1.1), "no line on Metal3 wider than 0.39 um"),
                 "1 um run": (line_pair("Metal3", 0.4, 0.23, 2, other_length=1.0, other_offset=0.5),
                              "nothing beside a line on Metal3 wider than 0.39 um over a run above 1 um")}
        for label, (boxes, text) in cases.items():
            with self.subTest(label):
                result = self.measure(boxes)
                self.assertNothingMeasured(result)
                self.assertNotMeasured(result, "m3_e_um", text)

        result = self.measure(line_pair("Metal3", 0.4, 0.23, 2, other_length=1.01, other_offset=0.5))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertFigure(result, "m3_e_um", 0.23, (0.515, 1.005))

    def test_width_of_0u35_is_wide_on_metal1_only(self):
        result = self.measure(line_pair("Metal2", 0.35, 0.23, 1.1))
        self.assertNothingMeasured(result)
        self.assertNotMeasured(result, "m2_e_um", "no line on Metal2 wider than 0.39 um")

        result = self.measure(line_pair("Metal1", 0.35, 0.23, 1.1))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertFigure(result, "m1_e_um", 0.23)

    def test_metal4_worst_of_two_in_either_order(self):
        for left, right in ((0.22, 0.23), (0.23, 0.22)):
            with self.subTest(left=left, right=right):
                boxes = [("Metal4", -left - 0.2, 0, -left, 1.1)] + line_pair("Metal4", 0.4, right, 1.1)
                result = self.measure(boxes)
                self.assertEqual(result.returncode, 1, result.stdout)
                x = -left / 2 if left < right else 0.4 + right / 2
                self.assertFigure(result, "m4_e_um", min(left, right), (x, 0.55))

    def test_metal2_to_metal5_lines_wider_than_10_um(self):
        for metal in (2, 5):
            for space, status in ((0.59, 1), (0.61, 0)):
                with self.subTest(metal=metal, space=space):
                    result = self.measure(line_pair(f"Metal{metal}", 10.1, space, 10.5))
                    self.assertEqual(result.returncode, status, result.stdout)
                    self.assertFigure(result, f"m{metal}_f_um", space, (10.1 + space / 2, 5.25))

    def test_metal2_to_metal5_10_um_rule_needs_width_and_run(self):
        cases = {"10 um wide": (line_pair("Metal4", 10.0, 0.59, 10.5), "no line on Metal4 wider than 10 um"),
                 "10 um run": (line_pair("Metal4", 10.1, 0.59, 20, other_length=10.0, other_offset=5),
                               "nothing beside a line on Metal4 wider than 10 um over a run above 10 um")}
        for label, (boxes, text) in cases.items():
            with self.subTest(label):
                result = self.measure(boxes)
                self.assertEqual(result.returncode, 0, result.stdout)
                self.assertNotMeasured(result, "m4_f_um", text)
                self.assertFigure(result, "m4_e_um", 0.59)

    def test_metal3_10_um_worst_of_two_in_either_order(self):
        for left, right in ((0.58, 0.59), (0.59, 0.58)):
            with self.subTest(left=left, right=right):
                boxes = [("Metal3", -left - 0.2, 0, -left, 10.5)] + line_pair("Metal3", 10.1, right, 10.5)
                result = self.measure(boxes)
                self.assertEqual(result.returncode, 1, result.stdout)
                x = -left / 2 if left < right else 10.1 + right / 2
                self.assertFigure(result, "m3_f_um", min(left, right), (x, 5.25))

    def test_topmetal2_each_side_of_the_limit(self):
        for space, status in ((4.9, 1), (5.1, 0)):
            with self.subTest(space=space):
                result = self.measure(line_pair("TopMetal2", 5.1, space, 51, other_width=2))
                self.assertEqual(result.returncode, status, result.stdout)
                self.assertFigure(result, "tm2_br_um", space, (5.1 + space / 2, 25.5))

    def test_topmetal2_width_and_run(self):
        cases = {"5 um wide": (line_pair("TopMetal2", 5.0, 4.9, 51, other_width=2), "no line on TopMetal2 wider than 5 um"),
                 "49 um run": (line_pair("TopMetal2", 5.1, 4.9, 49, other_width=2),
                               "nothing beside a line on TopMetal2 wider than 5 um over a run above 50 um"),
                 "50 um run": (line_pair("TopMetal2", 5.1, 4.9, 60, other_width=2, other_length=50, other_offset=5),
                               "nothing beside a line on TopMetal2")}
        for label, (boxes, text) in cases.items():
            with self.subTest(label):
                result = self.measure(boxes)
                self.assertNothingMeasured(result)
                self.assertNotMeasured(result, "tm2_br_um", text)

    def test_topmetal2_worst_of_two_in_either_order(self):
        for left, right in ((4.8, 4.9), (4.9, 4.8)):
            with self.subTest(left=left, right=right):
                boxes = [("TopMetal2", -left - 2, 0, -left, 51)] + line_pair("TopMetal2", 5.1, right, 51, other_width=2)
                result = self.measure(boxes)
                self.assertEqual(result.returncode, 1, result.stdout)
                x = -left / 2 if left < right else 5.1 + right / 2
                self.assertFigure(result, "tm2_br_um", min(left, right), (x, 25.5))

    def test_topmetal2_inside_an_inductor_does_not_count(self):
        boxes = line_pair("TopMetal2", 5.1, 4.9, 51, other_width=2) + [("IND", -1, -1, 13, 52)]
        result = self.measure(boxes)
        self.assertNothingMeasured(result)
        self.assertNotMeasured(result, "tm2_br_um", "no line on TopMetal2 wider than 5 um")

    def test_every_rule_reports(self):
        result = self.measure(TIE + line_pair("Metal1", 0.31, 0.23, 1.1))
        self.assertEqual(result.returncode, 0, result.stdout)
        names = ["lu_b_um", "m1_e_um", "m1_f_um", "tm2_br_um"]
        names += [f"m{metal}_{rule}_um" for metal in range(2, 6) for rule in "ef"]
        for name in names:
            self.assertTrue(any(line.startswith((name + ":", name + " =")) for line in result.stdout.splitlines()),
                            f"{name} missing from {result.stdout!r}")
        self.assertIn("summary: 0 broken (none), 1 met, 11 not measured", result.stdout)


# Layer map and inputs that can't be measured

class InputTests(LayoutCase):
    def assertCannotRun(self, result, text):
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn(text, result.stderr)
        self.assertNotIn("summary", result.stdout)

    def test_kit_layer_map_matches_the_layer_table(self):
        self.assertEqual(rules.read_layer_map(rules.kit_layer_map()), LAYERS)

    def test_missing_file(self):
        self.assertCannotRun(run_rules(Path(self.folder.name) / "absent.gds"), "no layout file")

    def test_garbled_file(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_text("this is not a layout\n" * 40)
        self.assertCannotRun(run_rules(path), "can't read")

    def test_truncated_file(self):
        path = Path(self.folder.name) / "truncated.gds"
        draw(path, line_pair("Metal1", 0.31, 0.21, 1.1))
        data = path.read_bytes()
        path.write_bytes(data[:len(data) // 2])
        self.assertCannotRun(run_rules(path), "can't read")

    def test_no_shapes_on_any_layer_measured(self):
        path = Path(self.folder.name) / "empty.gds"
        draw(path, [])
        self.assertCannotRun(run_rules(path), "no shapes on any layer measured")

    def test_missing_top_cell(self):
        path = Path(self.folder.name) / "slice.gds"
        draw(path, line_pair("Metal1", 0.31, 0.21, 1.1))
        self.assertCannotRun(run_rules(path, "column_slice"), "no cell column_slice")

    def test_two_top_cells_and_no_name(self):
        path = Path(self.folder.name) / "two.gds"
        draw(path, line_pair("Metal1", 0.31, 0.21, 1.1), extra_tops=["second"])
        self.assertCannotRun(run_rules(path), "2 top cells")
        self.assertEqual(run_rules(path, "slice").returncode, 1)

    def test_layer_map_without_a_needed_layer(self):
        text = Path(rules.kit_layer_map()).read_text()
        entries = re.findall(r"<properties>.*?</properties>", text, re.S)
        dropped = [entry for entry in entries if "<name>Metal3.drawing</name>" in entry]
        self.assertEqual(len(dropped), 1)
        layer_map = Path(self.folder.name) / "layers.lyp"
        layer_map.write_text(text.replace(dropped[0], ""))

        path = Path(self.folder.name) / "slice.gds"
        draw(path, line_pair("Metal1", 0.31, 0.23, 1.1))
        self.assertEqual(run_rules(path, "--layers", rules.kit_layer_map()).returncode, 0)
        self.assertCannotRun(run_rules(path, "--layers", layer_map), "no Metal3.drawing")
        self.assertCannotRun(run_rules(path, "--layers", Path(self.folder.name) / "absent.lyp"),
                             "can't read the layer map")


# The script as a command, in interpreters of its own

class CommandTests(LayoutCase):
    def test_exit_status(self):
        path = Path(self.folder.name) / "slice.gds"
        for space, status in ((0.23, 0), (0.21, 1)):
            with self.subTest(space=space):
                draw(path, line_pair("Metal1", 0.31, space, 1.1))
                result = run_script(path)
                self.assertEqual(result.returncode, status, result.stdout + result.stderr)
                self.assertIn(f"m1_e_um = {space:.3f}", result.stdout)

        result = run_script(Path(self.folder.name) / "absent.gds")
        self.assertEqual(result.returncode, 2, result.stderr)
        self.assertIn("no layout file", result.stderr)

    def test_python_without_klayout(self):
        # -I -S leaves out site-packages, and with them klayout and numpy
        path = Path(self.folder.name) / "slice.gds"
        draw(path, line_pair("Metal1", 0.31, 0.21, 1.1))
        result = subprocess.run([sys.executable, "-I", "-S", str(SCRIPT), str(path)],
                                capture_output=True, text=True, cwd=ROOT, timeout=60)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertIn("lacks a module it needs", result.stderr)
        self.assertEqual(result.stdout, "")


    def test_probe(self):
        result = run_script("--probe")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("passes the probe", result.stdout)


# The case files under every Python of the machine that has klayout. Each must give the same
# answer, whichever of them make rules takes.

class InterpreterTests(LayoutCase):
    def write_case(self, name):
        source = CASES / f"{name}.txt"
        layout = read_case(source.read_text(), source)
        path = Path(self.folder.name) / f"{name}.gds"
        write_gds(path, layout)
        return path, layout

    def pythons(self):
        found = interpreters()
        if not any(executable for _, executable in found):
            self.fail(f"none of {', '.join(PYTHONS)} has a klayout module, so tools/rules.py can't run")
        return found

    def run_case(self, name, python, *arguments):
        if python is None:
            self.skipTest(f"{name} has no klayout module")
        return subprocess.run([python, str(SCRIPT), *map(str, arguments)],
                              capture_output=True, text=True, cwd=ROOT, timeout=120)

    def test_no_tie_fails(self):
        # One N+ box with no tie, and a met M1.e of 0.23 um
        path, _ = self.write_case("rules_no_tie")
        for name, python in self.pythons():
            with self.subTest(python=name):
                result = self.run_case(name, python, path)
                self.assertEqual(result.returncode, 2, f"{python}:\n{result.stdout}{result.stderr}")
                self.assertIn("no substrate tie for the N+ Activ outside a well, not measured",
                              message(result.stdout, "lu_b_um"))
                self.assertIn("no substrate tie", result.stderr)
                self.assertEqual(figures(result.stdout).get("m1_e_um"), 0.23, result.stdout)

    def test_known_answer(self):
        # On a 0.5 nm grid. A tie of Activ 0 to 1 um square under pSD, and an N+ square whose
        # far corner (8.5, 11) is 12.5 um from the tie's corner. An Activ.pin box under pSD
        # 2 um from it is no tie. A Metal2 line 0.5 um wide with a neighbour 0.3 um off over
        # 1.5 um, and a Metal2.pin line between them that is no metal.
        expected = {"lu_b_um": 12.5, "lu_b_x_um": 8.5, "lu_b_y_um": 11.0,
                    "m2_e_um": 0.3, "m2_e_x_um": 0.65, "m2_e_y_um": 20.75}
        path, layout = self.write_case("rules_known")
        self.assertEqual(layout.grid_um, 0.0005)
        outputs = {}
        for name, python in self.pythons():
            with self.subTest(python=name):
                result = self.run_case(name, python, path)
                self.assertEqual(result.returncode, 0, f"{python}:\n{result.stdout}{result.stderr}")
                found = figures(result.stdout)
                self.assertEqual(set(found), set(expected), result.stdout)
                for figure, value in expected.items():
                    self.assertAlmostEqual(found[figure], value, delta=TOLERANCE_UM,
                                           msg=f"{python}:\n{result.stdout}")
                self.assertIn("summary: 0 broken (none), 2 met, 10 not measured", result.stdout)
                outputs[python] = result.stdout
        self.assertLessEqual(len(set(outputs.values())), 1, outputs)

    def test_missing_and_garbled_files_fail(self):
        # The truncated file is the first half of the known answer's
        path, _ = self.write_case("rules_known")
        data = path.read_bytes()
        truncated = Path(self.folder.name) / "rules_truncated.gds"
        truncated.write_bytes(data[:len(data) // 2])
        cases = {"rules_absent.gds": "no layout file", "rules_truncated.gds": "can't read"}
        for name, python in self.pythons():
            for case, text in cases.items():
                with self.subTest(python=name, case=case):
                    result = self.run_case(name, python, Path(self.folder.name) / case)
                    self.assertEqual(result.returncode, 2, f"{python} on {case}:\n{result.stdout}{result.stderr}")
                    self.assertIn(text, result.stderr)
                    self.assertNotIn("summary", result.stdout)

    def test_case_reader_fails_on_a_garbled_line(self):
        good = "cell known\ngrid_um 0.0005\n1/0 0 0 1 1\n"
        self.assertEqual(read_case(good, "good").boxes, [(1, 0, 0, 0, 2000, 2000)])
        cases = {"three corners": (good + "1/0 0 0 1\n", "line 4: not a cell, grid_um or box line"),
                 "layer name": (good + "Activ 0 0 1 1\n", "line 4: not a cell, grid_um or box line"),
                 "word for a number": (good + "1/0 0 0 one 1\n", "line 4: not a cell, grid_um or box line"),
                 "off the grid": (good + "1/0 0 0 1.0002 1\n", "line 4: a corner off the 0.0005 um grid"),
                 "empty box": (good + "1/0 1 0 1 1\n", "line 4: x1 y1 is not below and left of x2 y2"),
                 "second cell": (good + "cell other\n", "line 4: a second cell"),
                 "no grid": ("cell known\n1/0 0 0 1 1\n", "no grid_um line"),
                 "no boxes": ("cell known\ngrid_um 0.0005\n", "no boxes")}
        for label, (text, error) in cases.items():
            with self.subTest(label):
                with self.assertRaisesRegex(ValueError, re.escape(error)):
                    read_case(text, "garbled")


# Where this Python can't run the script, the tests above it would all fail for that alone, so
# the module starts again under the first Python that passes the probe.
class ProbedPythonTests(unittest.TestCase):
    def test_rules_under_a_python_that_passes_the_probe(self):
        python = probed_python()
        if python is None:
            self.fail(f"{sys.executable} can't run tools/rules.py ({probe_here()}) and none of "
                      f"{', '.join(PYTHONS)} passes its probe, so its tests can't run")
        result = subprocess.run([python, "-m", "unittest", "discover", "-s", "tests", "-p", "test_rules.py"],
                                capture_output=True, text=True, cwd=ROOT, timeout=600)
        self.assertEqual(result.returncode, 0, f"rule tests under {python}:\n{result.stderr[-8000:]}")
        self.assertRegex(result.stderr, r"Ran [1-9]\d* tests")


def load_tests(loader, tests, pattern):
    suite = unittest.TestSuite(loader.loadTestsFromTestCase(InterpreterTests))
    if probe_here() is not None:
        suite.addTests(loader.loadTestsFromTestCase(ProbedPythonTests))
        return suite
    for case in (LatchUpTests, WideLineTests, InputTests, CommandTests):
        suite.addTests(loader.loadTestsFromTestCase(case))
    return suite
