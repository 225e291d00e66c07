#!/usr/bin/env python3
"""Read static noise margin from the butterfly that benches/snm.sp writes."""

import os
import sys

import numpy as np

BUTTERFLY_FILE = "butterfly.txt"
SWEEPS = ("q forced", "q_b forced")
MINIMUM_POINTS = 5
RANGE_TOLERANCE = 0.005


class ButterflyError(Exception):
    pass


def read_butterfly(path):
    """Return the two curves as (q, q_b) array pairs, q forced first, then q_b forced.

    wrdata writes one block for each sweep, each headed by its vector names and holding
    three columns: the sweep, v(q) and v(q_b).
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ButterflyError(f"can't read the butterfly file {path}: {error.strerror}")

    blocks = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if any(_is_number(field) for field in fields):
                raise ButterflyError(f"{path} line {number}: not a number in {line.strip()!r}")
            blocks.append([])
            continue
        if not blocks:
            raise ButterflyError(f"{path} line {number}: data before the first header line")
        if len(values) != 3:
            raise ButterflyError(
                f"{path} line {number}: {len(values)} columns, expected 3 (sweep, q, q_b)")
        blocks[-1].append(values)

    if len(blocks) != len(SWEEPS):
        raise ButterflyError(f"{path}: {len(blocks)} sweeps, expected {len(SWEEPS)} "
                             f"({' then '.join(SWEEPS)})")

    curves = []
    for sweep, rows in zip(SWEEPS, blocks):
        if len(rows) < MINIMUM_POINTS:
            raise ButterflyError(f"{path}: the sweep with {sweep} has {len(rows)} points, "
                                 f"too few for a butterfly")
        data = np.array(rows)
        if not np.all(np.isfinite(data)):
            raise ButterflyError(f"{path}: the sweep with {sweep} holds a value that is not finite")
        curves.append((data[:, 1], data[:, 2]))

    (q_with_q_forced, q_b_with_q_forced), (q_with_q_b_forced, q_b_with_q_b_forced) = curves
    forced_and_driven = ((q_with_q_forced, q_b_with_q_forced),
                         (q_b_with_q_b_forced, q_with_q_b_forced))
    for sweep, (forced, driven) in zip(SWEEPS, forced_and_driven):
        if np.any(np.diff(forced) <= 0):
            raise ButterflyError(f"{path}: the forced node does not rise in the sweep with {sweep}")
        if (forced[0] > driven.min() + RANGE_TOLERANCE
                or forced[-1] < driven.max() - RANGE_TOLERANCE):
            raise ButterflyError(f"{path}: the sweep with {sweep} covers {forced[0]:.3f} to "
                                 f"{forced[-1]:.3f} V, short of the other node's "
                                 f"{driven.min():.3f} to {driven.max():.3f} V")
    return curves


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def lobe_squares(curve_q_forced, curve_q_b_forced):
    """Largest square in each lobe, as (q low lobe, q high lobe) in volts.

    Both curves are drawn in the (q, q_b) plane, curve a with q forced and curve b with q_b
    forced. Along each line q_b = q + c the two curves cut the line once each, and the gap
    in q between the cuts is the side of the largest square whose diagonal lies on that
    line. The q low lobe lies above the diagonal (c > 0), the q high lobe below it. A lobe
    that has closed gives a negative side there, the gap by which the cell misses being
    bistable, so a monostable cell never reads as 0.
    """
    q_on_a, q_b_on_a = curve_q_forced
    q_on_b, q_b_on_b = curve_q_b_forced

    offset_a = q_b_on_a - q_on_a
    offset_b = q_b_on_b - q_on_b
    if np.any(np.diff(offset_a) >= 0):
        raise ButterflyError("q_b against the forced q is not a falling transfer curve")
    if np.any(np.diff(offset_b) <= 0):
        raise ButterflyError("q against the forced q_b is not a falling transfer curve")

    low = max(offset_a.min(), offset_b.min())
    high = min(offset_a.max(), offset_b.max())
    if not low < 0 < high:
        raise ButterflyError("the two curves don't both cross the diagonal q = q_b, "
                             "so they form no butterfly")

    # The gap is piecewise linear in c, so its extremes sit on breakpoints of either curve
    offsets = np.concatenate(([low, 0.0, high], offset_a, offset_b))
    offsets = np.unique(offsets[(offsets >= low) & (offsets <= high)])

    cut_a = np.interp(offsets, offset_a[::-1], q_on_a[::-1])
    cut_b = np.interp(offsets, offset_b, q_on_b)
    gap = cut_b - cut_a
    return float(np.max(-gap[offsets >= 0])), float(np.max(gap[offsets <= 0]))


def main(argv):
    if len(argv) > 2:
        print("usage: snm.py [BUTTERFLY_FILE]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        path = argv[1]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("snm.py: SIGNOFF_DIR is not set and no butterfly file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, BUTTERFLY_FILE)

    try:
        q_low, q_high = lobe_squares(*read_butterfly(path))
    except ButterflyError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1

    print(f"lobe squares: q low {1e3 * q_low:.1f} mV, q high {1e3 * q_high:.1f} mV")
    print(f"read_snm_mv = {1e3 * min(q_low, q_high):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
