#!/usr/bin/env python3
"""Our own measurement of SG13G2's LU.b and wide-line space rules on a flattened layout."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

# The script must say why it can't run, with its own status, when an interpreter without
# KLayout's module or NumPy starts it.
try:
    import klayout.db as db
    import numpy as np
except ImportError as error:
    db = np = None
    IMPORT_ERROR = error

GRID_UM = 0.001
DISC_POINTS = 512

# Exit status
MET = 0
BROKEN = 1
CANNOT_RUN = 2

NOT_MEASURED = "not measured"

LU_B_LIMIT_UM = 20.0


class WideLineRule:
    def __init__(self, name, rule, layer, width_um, run_um, space_um):
        self.name = name
        self.rule = rule
        self.layer = layer
        self.width_um = width_um
        self.run_um = run_um
        self.space_um = space_um


# Limits from the SG13G2 Layout Rules: LU.b from section 7.2 (Latch-up Guidelines), M1.e and
# M1.f from section 5.16 (Metal1), Mn.e and Mn.f from section 5.17 (Metal(n=2-5)) and TM2.bR
# from section 5.25 (TopMetal2). A line must be wider than the width and the run longer than
# the run given.
WIDE_LINE_RULES = [WideLineRule("m1_e_um", "M1.e", "Metal1", 0.3, 1.0, 0.22),
                   WideLineRule("m1_f_um", "M1.f", "Metal1", 10.0, 10.0, 0.6)]
for metal in range(2, 6):
    WIDE_LINE_RULES += [
        WideLineRule(f"m{metal}_e_um", f"M{metal}.e", f"Metal{metal}", 0.39, 1.0, 0.24),
        WideLineRule(f"m{metal}_f_um", f"M{metal}.f", f"Metal{metal}", 10.0, 10.0, 0.6)]
WIDE_LINE_RULES.append(WideLineRule("tm2_br_um", "TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Names in the kit's layer map. Their GDS numbers agree with the SG13G2 Layout Rules, section 2
# (Layer Table): Activ 1/0, pSD 14/0, nSD:block 7/21, NWell 31/0, PWell:block 46/21, Metal1 8/0,
# Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0 and IND 27/0.
LAYER_NAMES = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD:block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell:block": "PWell.block",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
    "IND": "IND.drawing",
}


class RuleError(Exception):
    """The rules can't be measured on this input."""


class Result:
    def __init__(self, name, rule, status, lines, failure=None):
        self.name = name
        self.rule = rule
        self.status = status
        self.lines = lines
        # Why the layout holds what the rule applies to and yet it was not measured
        self.failure = failure


def kit_layer_map():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def read_layer_map(path):
    """GDS layer and datatype of each layer we need, from a KLayout layer properties file."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"can't read the layer map {path}: {error}")

    sources = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        numbers = source.split("@")[0].split("/")
        if name and len(numbers) == 2 and all(part.isdigit() for part in numbers):
            sources.setdefault(name, (int(numbers[0]), int(numbers[1])))

    layers = {}
    for layer, name in LAYER_NAMES.items():
        if name not in sources:
            raise RuleError(f"the layer map {path} has no {name}")
        layers[layer] = sources[name]
    return layers


def flat_region(cell, index, transformation):
    """Shapes of one layer under the cell, flattened and transformed, in a region of their own.

    A region made straight from a shape iterator is a view of the layout, and the layout is gone
    once read_layout returns. KLayout 0.30.8's merged() hands that view on for a layer that is a
    single polygon, so the layer came out empty. Inserting the shapes copies them.
    """
    region = db.Region()
    region.insert(cell.begin_shapes_rec(index), transformation)
    return region


def read_layout(path, top_name, layer_map):
    """Flattened, merged regions of every layer we need, on a 1 nm grid, and the top cell's name."""
    if not os.path.isfile(path):
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}")

    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), so name the one to measure")
        top = tops[0]
    else:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} has no cell {top_name}")

    scale = db.ICplxTrans(layout.dbu / GRID_UM)
    regions = {}
    for layer, (number, datatype) in layer_map.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            regions[layer] = db.Region()
            continue
        try:
            regions[layer] = flat_region(top, index, scale).merged()
        except RuntimeError as error:
            raise RuleError(f"can't read {layer} ({number}/{datatype}) from {path}: {error}")

    # A layout with none of our layers is more likely read with the wrong map than clean
    if all(region.is_empty() for region in regions.values()):
        raise RuleError(f"cell {top.name} in {path} has no shapes on any layer measured")
    return top.name, regions


def to_um(value):
    return round(value * GRID_UM, 3)


def place_lines(name, x, y):
    stem = name[:-3]
    return [f"{stem}_x_um = {to_um(x):.3f}", f"{stem}_y_um = {to_um(y):.3f}"]


# LU.b

def substrate_layers(regions):
    """N+ Activ outside any well and the substrate ties, derived as the kit's DRC deck does.

    PWell is everywhere that is neither NWell nor PWell:block. N+ Activ is Activ without pSD or
    nSD:block, and a tie is P+ Activ (Activ under pSD) in PWell.
    """
    activ = regions["Activ"]
    pwell = activ.bbox().enlarged(1, 1)
    pwell = db.Region(pwell) - regions["NWell"] - regions["PWell:block"]
    n_plus = (activ - regions["pSD"] - regions["nSD:block"]) & pwell
    ties = activ & regions["pSD"] & pwell
    return n_plus.merged(), ties.merged()


def disc(radius):
    # The polygon is inscribed and its corners are rounded to the grid, which keeps the distance
    # found within about 1 nm of the true one at 20 um.
    step = 2 * math.pi / DISC_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(step * (k + 0.5))),
                                round(radius * math.sin(step * (k + 0.5))))
                       for k in range(DISC_POINTS)])


def dilated(ties, radius):
    """The ties grown by a disc of the radius (grid units).

    KLayout's own Minkowski sum of a region is slow with a 512-point disc, so we sum the disc
    with each box or trapezoid of the ties and merge.
    """
    shape = disc(radius)
    grown = db.Region()
    for polygon in ties.each():
        for piece in polygon.decompose_trapezoids():
            if piece.is_box():
                grown.insert(shape.minkowski_sum(piece.bbox(), False))
            else:
                grown.insert(shape.minkowski_sum(db.Polygon(piece), False))
    return grown


def farthest_from_ties(n_plus, ties):
    """Largest distance (grid units) from any point of n_plus to the nearest tie, and the box there.

    We bisect on the radius of a disc: n_plus left uncovered by the ties grown by that disc is
    empty exactly when the radius reaches the distance sought. A square grown by a lies between
    the discs of radius a and a times root 2, so a cheap bisection on squares brackets the answer
    first, and only the ties near the part still uncovered are grown.
    """
    extent = n_plus.bbox() + ties.bbox()
    low, high = 0, max(extent.width(), extent.height()) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    low, high = float(low), high * math.sqrt(2) + 2

    uncovered = n_plus - ties.sized(math.floor(low / math.sqrt(2)))

    # The inscribed disc falls short of the square's corners on a large layout, so widen until covered
    for _ in range(20):
        near = ties.interacting(uncovered.sized(math.ceil(high) + 1))
        if (uncovered - dilated(near, high)).is_empty():
            break
        high = 1.01 * high + 2
    else:
        raise RuleError("LU.b search found no radius that covers every N+ area")

    while high - low > 0.5:
        middle = 0.5 * (low + high)
        near = ties.interacting(uncovered.sized(math.ceil(middle) + 1))
        left = uncovered - dilated(near, middle)
        if left.is_empty():
            high = middle
        else:
            low, uncovered = middle, left
    return 0.5 * (low + high), uncovered.bbox()


def measure_lu_b(regions):
    n_plus, ties = substrate_layers(regions)
    if n_plus.is_empty():
        return Result("lu_b_um", "LU.b", NOT_MEASURED,
                      [f"lu_b_um: no N+ Activ outside a well, {NOT_MEASURED}"])
    if ties.is_empty():
        centre = n_plus.bbox().center()
        return Result("lu_b_um", "LU.b", NOT_MEASURED,
                      [f"lu_b_um: no substrate tie for the N+ Activ outside a well, {NOT_MEASURED}",
                       *place_lines("lu_b_um", centre.x, centre.y)],
                      failure="LU.b not measured, as the layout has N+ Activ outside a well and no substrate tie")

    distance, place = farthest_from_ties(n_plus, ties)
    distance_um = to_um(distance)
    status = MET if distance_um <= LU_B_LIMIT_UM else BROKEN
    verdict = "met" if status == MET else "broken"
    return Result("lu_b_um", "LU.b", status,
                  [f"lu_b_um = {distance_um:.3f}",
                   *place_lines("lu_b_um", place.center().x, place.center().y),
                   f"LU.b {verdict} (at most {LU_B_LIMIT_UM:g} um)"])


# Space beside a wide line

def edge_array(edges):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in edges.each()],
                    dtype=np.int64).reshape(-1, 4)


def direction_key(vector):
    divisor = math.gcd(int(vector[0]), int(vector[1]))
    return (int(vector[0]) // divisor, int(vector[1]) // divisor)


def closest_facing(wide_sides, outlines, run):
    """Smallest space (grid units) from a wide side to an outline edge facing it over more than run.

    Polygon edges run with the metal on their right, so a facing edge is antiparallel and lies
    to the left. The parallel run is the overlap of the two edges along the wide side. Returns
    None where no pair qualifies, else the space and the middle of the gap.
    """
    sides = edge_array(wide_sides)
    others = edge_array(outlines)
    groups = {}
    for index, key in enumerate(direction_key(edge[2:4] - edge[0:2]) for edge in others):
        groups.setdefault(key, []).append(index)

    # Facing edges sorted by their offset along the side's left normal, per direction
    prepared = {}
    best = None
    for side in sides:
        key = direction_key(side[2:4] - side[0:2])
        facing_key = (-key[0], -key[1])
        if facing_key not in groups:
            continue
        if key not in prepared:
            unit = np.array(key, dtype=float) / math.hypot(*key)
            normal = np.array([-unit[1], unit[0]])
            chosen = others[groups[facing_key]].astype(float)
            offset = chosen[:, 0:2] @ normal
            order = np.argsort(offset, kind="stable")
            along = np.sort(np.stack([chosen[:, 0:2] @ unit, chosen[:, 2:4] @ unit], axis=1), axis=1)
            prepared[key] = (unit, normal, offset[order], along[order])
        unit, normal, offset, along = prepared[key]

        start = side[0:2].astype(float)
        side_offset = start @ normal
        side_low = start @ unit
        side_high = side[2:4].astype(float) @ unit

        # Scan outwards in growing blocks, so the first qualifying edge is the nearest
        first = int(np.searchsorted(offset, side_offset + 0.5))
        block = 64
        while first < len(offset):
            last = min(len(offset), first + block)
            low = np.maximum(side_low, along[first:last, 0])
            high = np.minimum(side_high, along[first:last, 1])
            qualifying = np.flatnonzero(high - low > run + 1e-6)
            if qualifying.size:
                hit = first + qualifying[0]
                space = offset[hit] - side_offset
                if best is None or space < best[0]:
                    middle = 0.5 * (low[qualifying[0]] + high[qualifying[0]])
                    point = unit * middle + normal * (side_offset + 0.5 * space)
                    best = (space, point)
                break
            if best is not None and offset[last - 1] - side_offset >= best[0]:
                break
            first, block = last, 4 * block
    return best


def measure_wide_line(rule, regions):
    metal = regions[rule.layer]
    half_width = round(0.5 * rule.width_um / GRID_UM)

    # An opening by half the width keeps the parts strictly wider than the width. TopMetal2
    # under IND is left out because the rule is not applied inside inductors.
    source = metal - regions["IND"] if rule.layer == "TopMetal2" else metal
    wide = source.sized(-half_width).sized(half_width) & metal
    if wide.is_empty():
        return Result(rule.name, rule.rule, NOT_MEASURED,
                      [f"{rule.name}: no line on {rule.layer} wider than {rule.width_um:g} um, "
                       f"{NOT_MEASURED}"])

    sides = wide.edges() & metal.edges()
    found = closest_facing(sides, metal.edges(), rule.run_um / GRID_UM)
    if found is None:
        return Result(rule.name, rule.rule, NOT_MEASURED,
                      [f"{rule.name}: nothing beside a line on {rule.layer} wider than "
                       f"{rule.width_um:g} um over a run above {rule.run_um:g} um, {NOT_MEASURED}"])

    space, point = found
    space_um = to_um(space)
    status = MET if space_um >= rule.space_um else BROKEN
    verdict = "met" if status == MET else "broken"
    return Result(rule.name, rule.rule, status,
                  [f"{rule.name} = {space_um:.3f}", *place_lines(rule.name, point[0], point[1]),
                   f"{rule.rule} {verdict} (at least {rule.space_um:g} um)"])


def measure(path, top_name, layer_map_path):
    layer_map = read_layer_map(layer_map_path)
    top, regions = read_layout(path, top_name, layer_map)
    results = [measure_lu_b(regions)]
    results += [measure_wide_line(rule, regions) for rule in WIDE_LINE_RULES]
    return top, results


# Capability probe

def probe_ties():
    """A tie of 1 um square in a child cell, read as read_layout reads a layer.

    The layout is drawn on a 0.5 nm grid and is freed on return, as in read_layout.
    """
    layout = db.Layout()
    layout.dbu = 0.0005
    top = layout.create_cell("probe")
    tie = layout.create_cell("tie")
    index = layout.layer(1, 0)
    tie.shapes(index).insert(db.Box(0, 0, 2000, 2000))
    top.insert(db.CellInstArray(tie.cell_index(), db.Trans(db.Vector(4000, 0))))
    return flat_region(top, index, db.ICplxTrans(layout.dbu / GRID_UM)).merged()


def klayout_problem():
    """Why this Python's klayout can't measure the rules, or None where it can."""
    ties = probe_ties()
    if ties.count() != 1 or ties.bbox() != db.Box(2000, 0, 3000, 1000):
        return f"a layer of one box read from a layout came out as {ties.count()} polygons in {ties.bbox()}"

    # The far corner of the square is 5 um from the tie's corner at (3, 1) um
    n_plus = db.Region(db.Box(5800, 4800, 6000, 5000))
    distance, _ = farthest_from_ties(n_plus, ties)
    if abs(distance - 5000) > 2:
        return f"LU.b on a known layout came out as {to_um(distance):.3f} um, not 5.000 um"
    return None


def main(argv):
    parser = argparse.ArgumentParser(
        prog="rules.py", description="Measure LU.b and the space beside wide lines on a flattened layout.")
    parser.add_argument("layout", nargs="?", help="GDS or OASIS file")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    parser.add_argument("--probe", action="store_true",
                        help="only check that this Python's klayout and numpy measure a known layout")
    arguments = parser.parse_args(argv[1:])
    if arguments.layout is None and not arguments.probe:
        parser.error("the layout file is required")

    if db is None:
        print(f"rules.py: {sys.executable} lacks a module it needs ({IMPORT_ERROR}), "
              f"so run it with a Python that has klayout and numpy, such as $PYTHON_EXE", file=sys.stderr)
        return CANNOT_RUN

    problem = klayout_problem()
    if problem is not None:
        print(f"rules.py: the klayout module of {sys.executable} fails the probe, {problem}", file=sys.stderr)
        return CANNOT_RUN
    if arguments.probe:
        print(f"rules.py: {sys.executable} passes the probe")
        return MET

    try:
        top, results = measure(arguments.layout, arguments.top, arguments.layers or kit_layer_map())
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return CANNOT_RUN

    print(f"cell {top} in {arguments.layout}, flattened, places in um")
    for result in results:
        print("\n".join(result.lines))

    broken = [result.rule for result in results if result.status == BROKEN]
    met = [result.rule for result in results if result.status == MET]
    unmeasured = [result.rule for result in results if result.status == NOT_MEASURED]
    failures = [result.failure for result in results if result.failure]
    print(f"summary: {len(broken)} broken ({', '.join(broken) or 'none'}), {len(met)} met, "
          f"{len(unmeasured)} not measured ({', '.join(unmeasured) or 'none'})")

    # A rule left unmeasured on a layout that holds what it applies to outranks a broken one,
    # because the layout may break it further
    if failures:
        print("\n".join(f"rules.py: {failure}" for failure in failures), file=sys.stderr)
        return CANNOT_RUN
    if not met and not broken:
        print(f"rules.py: cell {top} gave no rule anything to measure", file=sys.stderr)
        return CANNOT_RUN
    return BROKEN if broken else MET


if __name__ == "__main__":
    # A crash must not exit 1, which means a broken rule
    try:
        sys.exit(main(sys.argv))
    except Exception as error:
        print(f"rules.py: failed with {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(CANNOT_RUN)
