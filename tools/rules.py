#!/usr/bin/env python3
"""Our own measurement of SG13G2's LU.b and wide-line space rules on a flattened layout."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import numpy as np

GRID_UM = 0.001
DISC_POINTS = 512

# Exit status
MET = 0
BROKEN = 1
CANNOT_RUN = 2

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

# Names in the kit's layer map (SG13G2 Layout Rules, section 2, Layer Table)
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
            regions[layer] = db.Region(top.begin_shapes_rec(index), scale).merged()
        except RuntimeError as error:
            raise RuleError(f"can't read {layer} ({number}/{datatype}) from {path}: {error}")
    return top.name, regions


def to_um(value):
    return value * GRID_UM


def centre(box):
    return (to_um(box.center().x), to_um(box.center().y))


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
    # Inscribed polygon, so a dilation falls short of the true one by under 0.4 nm at 20 um and
    # the distance found errs long by no more than that.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
                       for k in range(DISC_POINTS)])


def farthest_from_ties(n_plus, ties):
    """Largest distance (grid units) from any point of n_plus to the nearest tie, and the box there.

    We bisect on the radius of a disc: n_plus left uncovered by the ties grown by that disc is
    empty exactly when the radius reaches the distance sought.
    """
    extent = n_plus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(extent.width(), extent.height()) + 2
    uncovered = n_plus
    if not (n_plus - ties.minkowski_sum(disc(high))).is_empty():
        raise RuleError("LU.b search did not converge")

    while high - low > 0.5:
        middle = 0.5 * (low + high)
        left = n_plus - ties.minkowski_sum(disc(middle))
        if left.is_empty():
            high = middle
        else:
            low, uncovered = middle, left
    return 0.5 * (low + high), uncovered.bbox()


def measure_lu_b(regions):
    n_plus, ties = substrate_layers(regions)
    if n_plus.is_empty():
        return MET, "lu_b_um: no N+ Activ outside a well"
    if ties.is_empty():
        x, y = centre(n_plus.bbox())
        return BROKEN, (f"lu_b_um: N+ Activ outside a well around ({x:.3f}, {y:.3f}) "
                        f"and no substrate tie at all, LU.b broken")

    distance, place = farthest_from_ties(n_plus, ties)
    distance_um = to_um(distance)
    status = MET if distance_um <= LU_B_LIMIT_UM else BROKEN
    x, y = centre(place)
    verdict = "met" if status == MET else "broken"
    return status, (f"lu_b_um = {distance_um:.3f} at ({x:.3f}, {y:.3f}), "
                    f"LU.b allows {LU_B_LIMIT_UM:g}, {verdict}")


# Space beside a wide line

def edge_array(edges):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in edges.each()],
                    dtype=float).reshape(-1, 4)


def closest_facing(wide_sides, outlines, run):
    """Smallest space (grid units) from a wide side to an outline edge facing it over more than run.

    Polygon edges run with the metal on their right, so a facing edge is antiparallel and lies
    to the left. The parallel run is the overlap of the two edges along the wide side. Returns
    None where no pair qualifies, else the space and the middle of the gap.
    """
    sides = edge_array(wide_sides)
    others = edge_array(outlines)
    best = None
    step = max(1, 1_000_000 // max(1, len(others)))
    for start in range(0, len(sides), step):
        chunk = sides[start:start + step]
        origin = chunk[:, None, 0:2]
        along = chunk[:, 2:4] - chunk[:, 0:2]
        length = np.hypot(along[:, 0], along[:, 1])
        unit = along / length[:, None]
        normal = np.stack([-unit[:, 1], unit[:, 0]], axis=1)

        first = others[None, :, 0:2] - origin
        second = others[None, :, 2:4] - origin
        other_along = others[:, 2:4] - others[:, 0:2]
        cross = along[:, None, 0] * other_along[None, :, 1] - along[:, None, 1] * other_along[None, :, 0]
        dot = along[:, None, 0] * other_along[None, :, 0] + along[:, None, 1] * other_along[None, :, 1]

        space = np.einsum("kmi,ki->km", first, normal)
        t_first = np.einsum("kmi,ki->km", first, unit)
        t_second = np.einsum("kmi,ki->km", second, unit)
        overlap_low = np.maximum(0.0, np.minimum(t_first, t_second))
        overlap_high = np.minimum(length[:, None], np.maximum(t_first, t_second))

        facing = (cross == 0) & (dot < 0) & (space > 0.5)
        facing &= overlap_high - overlap_low > run + 1e-6
        if not facing.any():
            continue
        candidates = np.where(facing, space, np.inf)
        side, other = np.unravel_index(np.argmin(candidates), candidates.shape)
        if best is None or candidates[side, other] < best[0]:
            middle = 0.5 * (overlap_low[side, other] + overlap_high[side, other])
            point = chunk[side, 0:2] + unit[side] * middle + normal[side] * 0.5 * space[side, other]
            best = (space[side, other], point)
    return best


def measure_wide_line(rule, regions):
    metal = regions[rule.layer]
    half_width = round(0.5 * rule.width_um / GRID_UM)

    # An opening by half the width keeps the parts strictly wider than the width. TopMetal2
    # under IND is left out because the rule is not applied inside inductors.
    source = metal - regions["IND"] if rule.layer == "TopMetal2" else metal
    wide = source.sized(-half_width).sized(half_width) & metal
    if wide.is_empty():
        return MET, f"{rule.name}: no wide line on {rule.layer}"

    sides = wide.edges() & metal.edges()
    found = closest_facing(sides, metal.edges(), rule.run_um / GRID_UM)
    if found is None:
        return MET, (f"{rule.name}: nothing beside a wide line on {rule.layer} "
                     f"over a run above {rule.run_um:g} um")

    space, point = found
    space_um = round(to_um(space), 6)
    status = MET if space_um >= rule.space_um else BROKEN
    verdict = "met" if status == MET else "broken"
    return status, (f"{rule.name} = {space_um:.3f} at ({to_um(point[0]):.3f}, {to_um(point[1]):.3f}), "
                    f"{rule.rule} needs {rule.space_um:g}, {verdict}")


def main(argv):
    parser = argparse.ArgumentParser(
        prog="rules.py", description="Measure LU.b and the space beside wide lines on a flattened layout.")
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    parser.add_argument("--layers", help="KLayout layer properties file (default: the kit's)")
    arguments = parser.parse_args(argv[1:])

    try:
        layer_map = read_layer_map(arguments.layers or kit_layer_map())
        top, regions = read_layout(arguments.layout, arguments.top, layer_map)
        results = [("lu_b_um",) + measure_lu_b(regions)]
        for rule in WIDE_LINE_RULES:
            results.append((rule.name,) + measure_wide_line(rule, regions))
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return CANNOT_RUN

    print(f"cell {top} in {arguments.layout}, flattened, places in um")
    for _, _, line in results:
        print(line)
    broken = [name for name, status, _ in results if status == BROKEN]
    if broken:
        print(f"summary: {len(broken)} of {len(results)} rules broken ({', '.join(broken)})")
        return BROKEN
    print(f"summary: all {len(results)} rules met")
    return MET


if __name__ == "__main__":
    sys.exit(main(sys.argv))
