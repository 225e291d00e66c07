"""Tests of the access bench's figures, on waveforms built from its cycle plan."""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import access_post, plan  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
VDD = 1.2
STOP = 110 * NS
ACCESS = 1.3 * NS
WORD_LINE_DELAY = 0.3 * NS
FAR = plan.ACCESS_FAR_CELL
SLICE = plan.ACCESS_WEAK_SLICE
WRITES = {2: (0.25 * NS, 0.20 * NS), 8: (0.30 * NS, 0.35 * NS)}


def levels(start, changes, ramp):
    """Corner points of a trace that ramps to each new level centred on the time given."""
    points = [(0.0, start)]
    for when, level, *own_ramp in sorted(changes):
        width = own_ramp[0] if own_ramp else ramp
        points += [(when - width / 2, points[-1][1]), (when + width / 2, level)]
    return points + [(STOP, points[-1][1])]


def clock(edges):
    changes = []
    for k in edges:
        changes += [(plan.edge_time(k) + 25e-12, 1.0), (plan.edge_time(k) + 5 * NS + 25e-12, 0.0)]
    return levels(0.0, changes, 50e-12)


def write_wrdata(path, columns, vdd):
    """A wrdata file with wr_singlescale and wr_vecnames, columns given as corner points in vdd."""
    corners = [[point[0] for point in points] for points in columns.values()]
    t = np.unique(np.round(np.concatenate([[0.0, STOP]] + corners), 16))
    table = [t]
    for name, points in columns.items():
        times, values = zip(*points)
        scale = 1.0 if name.startswith("i(") else vdd
        table.append(scale * np.interp(t, times, values))
    header = " ".join(["time"] + list(columns))
    np.savetxt(path, np.column_stack(table), fmt="% .12e", header=header, comments="")


def access_file(folder, vdd=VDD, delays=None, words=None, undefined=(), splits=(0.06, 0.06),
                writes=None, unset=(), current=-100e-6, pulses=None, drop=None, flat=None):
    """Write access.dat for the access plan.

    delays maps a read edge, or an (edge, bit) pair, to its clk-to-dout time. words overrides the
    word read at an edge, and undefined lists (edge, bit) pairs left at mid-rail. splits are the
    weak cell's data-line splits at its two reads, in volts. writes maps each write edge to the
    times from word line to the rising node at 90% and to the falling node at 10%. unset lists the
    write edges at which the far cell sits at mid-rail. pulses adds a supply current in amperes
    from 1.0 to 2.0 ns after a read edge, ramped over 0.1 ns at each end.
    """
    delays = delays or {}
    words = {**plan.ACCESS_CHECKED_READS, **(words or {})}
    writes = {**WRITES, **(writes or {})}
    pulses = pulses or {}
    accesses = [k for k, cycle in enumerate(plan.ACCESS) if cycle.cen]
    reads = [k for k in accesses if not plan.ACCESS[k].we]
    columns = {"v(clk)": clock(accesses)}

    # data outputs from the output latch
    for bit in range(plan.BITS):
        changes = []
        for edge in sorted(words):
            delay = delays.get((edge, bit), delays.get(edge, ACCESS))
            level = 0.5 if (edge, bit) in undefined else (words[edge] >> bit) & 1
            changes.append((plan.edge_time(edge) + 25e-12 + delay, level))
        columns[f"v(dout{bit})"] = levels(0.5, changes, 100e-12)

    # word line of row 15, held until clk falls in a write
    changes = []
    for k in accesses:
        if plan.row(plan.ACCESS[k].addr) == 15:
            fall = 5.2 * NS if plan.ACCESS[k].we else 1.0 * NS
            changes += [(plan.edge_time(k) + WORD_LINE_DELAY, 1.0), (plan.edge_time(k) + fall, 0.0)]
    columns[f"v({plan.ACCESS_FAR_WORDLINE})"] = levels(0.0, changes, 60e-12)

    # far cell, set to 0 by the write at edge 1
    ramp = 100e-12
    nodes = {"q": [], "q_b": []}
    if 2 not in unset:
        nodes["q"].append((plan.edge_time(1) + 0.6 * NS, 0.0))
        nodes["q_b"].append((plan.edge_time(1) + 0.6 * NS, 1.0))
    if 8 in unset:
        nodes["q"].append((plan.edge_time(7) + 2 * NS, 0.5))
        nodes["q_b"].append((plan.edge_time(7) + 2 * NS, 0.5))
    for edge, rising, falling in plan.ACCESS_WRITES:
        word_line = plan.edge_time(edge) + WORD_LINE_DELAY
        to_rise, to_fall = writes[edge]
        nodes[rising].append((word_line + to_rise - 0.4 * ramp, 1.0))
        nodes[falling].append((word_line + to_fall - 0.4 * ramp, 0.0))
    for node, changes in nodes.items():
        columns[f"v({FAR}.{node})"] = levels(0.5, changes, ramp)

    # supply current of the macro alone
    points = [(0.0, current)]
    for edge, amplitude in sorted(pulses.items()):
        start = plan.edge_time(edge) + 1.0 * NS
        points += [(start, current), (start + 0.1 * NS, current + amplitude),
                   (start + 0.9 * NS, current + amplitude), (start + 1.0 * NS, current)]
    columns["i(vmacro)"] = points + [(STOP, current)]

    # fire and bit 7's data lines, whose split doubles while fire is high
    fire = []
    lines = {"dl": [], "dlb": []}
    for k in accesses:
        fire += [(plan.edge_time(k) + 0.8 * NS, 1.0), (plan.edge_time(k) + 1.2 * NS, 0.0)]
        if k in reads:
            split = dict(zip(plan.ACCESS_WEAK_READS, splits)).get(k, 0.2) / vdd
            line = "dlb" if words.get(k, 0) >> 7 & 1 else "dl"
            lines[line] += [(plan.edge_time(k) + 0.55 * NS, 1.0 - split, 0.5 * NS),
                            (plan.edge_time(k) + 1.1 * NS, 1.0 - 2 * split, 0.5 * NS),
                            (plan.edge_time(k) + 2.5 * NS, 1.0)]
        else:
            line = "dl" if plan.ACCESS[k].din >> 7 & 1 else "dlb"
            lines[line] += [(plan.edge_time(k) + 0.3 * NS, 0.0),
                            (plan.edge_time(k) + 5.5 * NS, 1.0)]
    columns["v(xmacro.fire)"] = levels(0.0, fire, 50e-12)
    columns[f"v({SLICE}.dl)"] = levels(1.0, lines["dl"], 0.4 * NS)
    columns[f"v({SLICE}.dlb)"] = levels(1.0, lines["dlb"], 0.4 * NS)

    columns.pop(drop, None)
    if flat:
        columns[flat] = [(0.0, 0.0), (STOP, 0.0)]
    path = Path(folder) / "access.dat"
    write_wrdata(path, columns, vdd)
    return path


class AccessCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="access_post_")
        self.addCleanup(shutil.rmtree, self.folder)

    def figures(self, vdd=VDD, **options):
        path = access_file(self.folder, vdd=vdd, **options)
        with contextlib.redirect_stdout(io.StringIO()):
            return access_post.figures(path, vdd)

    def main(self, vdd="1.2"):
        printed = io.StringIO()
        variables = {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": vdd}
        with mock.patch.dict(os.environ, variables), contextlib.redirect_stdout(printed):
            status = access_post.main()
        return status, printed.getvalue()


# Figures of a clean run

class CleanRunTest(AccessCase):
    def test_every_figure(self):
        result = self.figures()
        self.assertEqual(set(result), {"read_errors", "weak_split_mv", "read_access_ns", "write_ns",
                                       "read_energy_pj"})
        self.assertAlmostEqual(result["read_access_ns"], 1.3, places=6)
        self.assertAlmostEqual(result["write_ns"], 0.35, places=6)
        self.assertAlmostEqual(result["read_energy_pj"], 1.2, places=6)
        self.assertAlmostEqual(result["weak_split_mv"], 60.0, places=6)
        self.assertEqual(result["read_errors"], 0)

    def test_main_prints_figures(self):
        access_file(self.folder)
        status, printed = self.main()
        self.assertEqual(status, 0)
        self.assertIn("read_access_ns = 1.3\n", printed)
        self.assertIn("write_ns = 0.35\n", printed)
        self.assertIn("read_energy_pj = 1.2\n", printed)
        self.assertIn("read_errors = 0\n", printed)


# Read access

class AccessTimeTest(AccessCase):
    def test_slowest_read_in_either_order(self):
        for delays in ({4: 1.7 * NS, 7: 1.5 * NS}, {4: 1.5 * NS, 7: 1.7 * NS}):
            with self.subTest(delays=delays):
                self.assertAlmostEqual(self.figures(delays=delays)["read_access_ns"], 1.7, places=6)

    def test_slowest_bit_in_either_order(self):
        for delays in ({(5, 0): 2.1 * NS, (5, 7): 1.9 * NS}, {(6, 0): 1.9 * NS, (6, 7): 2.1 * NS}):
            with self.subTest(delays=delays):
                self.assertAlmostEqual(self.figures(delays=delays)["read_access_ns"], 2.1, places=6)

    def test_untimed_reads_do_not_count(self):
        result = self.figures(delays={3: 4.0 * NS, 9: 4.0 * NS})
        self.assertAlmostEqual(result["read_access_ns"], 1.3, places=6)


# Writes of the far cell

class WriteTimeTest(AccessCase):
    def test_later_node_of_the_slower_write(self):
        cases = [({2: (0.25 * NS, 0.20 * NS), 8: (0.30 * NS, 0.35 * NS)}, 0.35),
                 ({2: (0.30 * NS, 0.45 * NS), 8: (0.40 * NS, 0.10 * NS)}, 0.45),
                 ({2: (0.60 * NS, 0.10 * NS), 8: (0.20 * NS, 0.30 * NS)}, 0.60),
                 ({2: (0.10 * NS, 0.20 * NS), 8: (0.55 * NS, 0.30 * NS)}, 0.55)]
        for writes, expected in cases:
            with self.subTest(writes=writes):
                self.assertAlmostEqual(self.figures(writes=writes)["write_ns"], expected, places=6)

    def test_cell_at_mid_rail_gives_no_write_time(self):
        for edge in (2, 8):
            with self.subTest(edge=edge):
                result = self.figures(unset=(edge,))
                self.assertNotIn("write_ns", result)
                self.assertAlmostEqual(result["read_access_ns"], 1.3, places=6)


# Read energy

class ReadEnergyTest(AccessCase):
    def test_constant_current(self):
        for vdd in (1.2, 1.08):
            with self.subTest(vdd=vdd):
                result = self.figures(vdd=vdd, current=-100e-6)
                self.assertAlmostEqual(result["read_energy_pj"], vdd, places=6)

    def test_mean_of_the_timed_reads(self):
        # 1 mA for 0.9 ns in one of four reads adds 1.08 pJ to it and 0.27 pJ to the mean.
        result = self.figures(current=-100e-6, pulses={5: -1e-3})
        self.assertAlmostEqual(result["read_energy_pj"], 1.47, places=6)
        result = self.figures(current=-100e-6, pulses={9: -1e-3})
        self.assertAlmostEqual(result["read_energy_pj"], 1.2, places=6)

    def test_current_into_the_supply_stops(self):
        with self.assertRaisesRegex(MeasurementError, "instead of delivering"):
            self.figures(current=100e-6)


# Weak cell's split

class WeakSplitTest(AccessCase):
    def test_small_split_withholds_access(self):
        for splits in ((0.03, 0.06), (0.06, 0.03)):
            with self.subTest(splits=splits):
                result = self.figures(splits=splits)
                self.assertAlmostEqual(result["weak_split_mv"], 30.0, places=6)
                self.assertNotIn("read_access_ns", result)
                self.assertAlmostEqual(result["write_ns"], 0.35, places=6)

    def test_large_split_prints_access(self):
        for splits in ((0.05, 0.07), (0.07, 0.05)):
            with self.subTest(splits=splits):
                result = self.figures(splits=splits)
                self.assertAlmostEqual(result["weak_split_mv"], 50.0, places=6)
                self.assertAlmostEqual(result["read_access_ns"], 1.3, places=6)

    def test_fire_that_never_rises(self):
        with self.assertRaisesRegex(MeasurementError, "fire does not rise"):
            self.figures(flat="v(xmacro.fire)")


# Read values

class ReadErrorsTest(AccessCase):
    def test_wrong_word_counts_its_bits(self):
        result = self.figures(words={9: 0x24})
        self.assertEqual(result["read_errors"], 2)
        self.assertAlmostEqual(result["read_access_ns"], 1.3, places=6)

    def test_undefined_bit_counts(self):
        self.assertEqual(self.figures(undefined=[(9, 6)])["read_errors"], 1)

    def test_undefined_and_wrong_bits_both_count(self):
        self.assertEqual(self.figures(words={9: 0x20}, undefined=[(9, 2)])["read_errors"], 2)


# Missing and garbled input

class InputTest(AccessCase):
    def test_missing_file(self):
        status, printed = self.main()
        self.assertEqual(status, 1)
        self.assertRegex(printed, r"access: .*access\.dat: file not found")
        self.assertNotIn(" = ", printed)

    def test_value_not_finite(self):
        shutil.copy(CASES / "access_post_not_finite.dat", Path(self.folder) / "access.dat")
        status, printed = self.main()
        self.assertEqual(status, 1)
        self.assertRegex(printed, r"access: .*access\.dat: line 3: value is not finite")
        self.assertNotIn(" = ", printed)

    def test_missing_column(self):
        access_file(self.folder, drop="v(xmacro.fire)")
        status, printed = self.main()
        self.assertEqual(status, 1)
        self.assertIn("no column 'v(xmacro.fire)'", printed)
        self.assertNotIn(" = ", printed)

    def test_supply_not_a_number(self):
        access_file(self.folder)
        status, printed = self.main(vdd="1.2V")
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_VDD", printed)


if __name__ == "__main__":
    unittest.main()
