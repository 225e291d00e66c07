"""Tests of the march bench's figures, on waveforms built from its cycle plan."""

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

from benches import march_post, plan  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
VDD = 1.2
EDGES = len(plan.march())
STOP = plan.edge_time(EDGES - 1) + plan.PERIOD
ACCESS = 1.3 * NS
DONE = plan.edge_time(plan.MARCH_START - 1) + 0.5 * NS
FIRST_WRITE = plan.edge_time(plan.MARCH_START) - plan.SETUP


def levels(start, changes, ramp):
    """Corner points of a trace that ramps to each new level centred on the time given."""
    points = [(0.0, start)]
    for when, level in sorted(changes):
        points += [(when - ramp / 2, points[-1][1]), (when + ramp / 2, level)]
    return points + [(STOP, points[-1][1])]


def write_wrdata(path, columns, vdd):
    """A wrdata file with wr_singlescale and wr_vecnames, columns given as corner points in vdd."""
    corners = [[point[0] for point in points] for points in columns.values()]
    t = np.unique(np.round(np.concatenate([[0.0, STOP]] + corners), 16))
    table = [t] + [vdd * np.interp(t, *zip(*points)) for points in columns.values()]
    header = " ".join(["time"] + list(columns))
    np.savetxt(path, np.column_stack(table), fmt="% .12e", header=header, comments="")


def march_file(folder, vdd=VDD, done=DONE, codes=(16,) * 8, words=None, undefined=(), unknown=(),
               unknown_while=(DONE + NS, STOP), drop=None):
    """Write march.dat for the march plan.

    done is the time at which done rises, None, or a list of (time, level) changes. The final
    codes replace the trial code 16 just before done. words overrides the word read at an edge,
    and undefined lists (edge, bit) pairs left at mid-rail. The engine outputs named in unknown
    sit at mid-rail over the unknown_while interval and low elsewhere.
    """
    words = {**dict(plan.march_reads()), **(words or {})}
    columns = {}

    changes = []
    for k in range(EDGES):
        changes += [(plan.edge_time(k) + 25e-12, 1.0), (plan.edge_time(k) + 5 * NS + 25e-12, 0.0)]
    columns["v(clk)"] = levels(0.0, changes, 50e-12)
    if done is None:
        done = []
    elif not isinstance(done, list):
        done = [(done, 1.0)]
    columns["v(done)"] = levels(0.0, done, 50e-12)

    for bit in range(plan.BITS):
        changes = []
        for edge, word in sorted(words.items()):
            level = 0.5 if (edge, bit) in undefined else (word >> bit) & 1
            changes.append((plan.edge_time(edge) + 25e-12 + ACCESS, level))
        columns[f"v(dout{bit})"] = levels(0.5, changes, 100e-12)

    # trim bus and the engine's own outputs ahead of its buffers
    settle = plan.edge_time(plan.MARCH_START - 1) + 0.2 * NS
    logic = {"cal_logic": [(0.0, 0.0), (STOP, 0.0)], "done_logic": columns["v(done)"]}
    for channel, code in enumerate(codes):
        for k in range(5):
            index = 5 * channel + k
            trial = 1.0 if k == 4 else 0.0
            points = levels(trial, [(settle, (code >> k) & 1)], 50e-12)
            columns[f"v(trim{index})"] = points
            logic[f"trim_logic{index}"] = points
    start, stop = unknown_while
    for name in unknown:
        logic[name] = levels(0.0, [(start, 0.5)] + ([(stop, 0.0)] if stop < STOP else []), 50e-12)
    for name, points in logic.items():
        columns[f"v(xengine.{name})"] = points

    columns.pop(drop, None)
    path = Path(folder) / "march.dat"
    write_wrdata(path, columns, vdd)
    return path


class MarchCase(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="march_post_")
        self.addCleanup(shutil.rmtree, self.folder)

    def figures(self, **options):
        path = march_file(self.folder, **options)
        with contextlib.redirect_stdout(io.StringIO()):
            return march_post.figures(path, VDD)

    def main(self, vdd="1.2"):
        printed = io.StringIO()
        variables = {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": vdd, "SIGNOFF_CORNER": "tt"}
        with mock.patch.dict(os.environ, variables), contextlib.redirect_stdout(printed):
            status = march_post.main()
        return status, printed.getvalue()


# Figures of a clean run

class CleanRunTest(MarchCase):
    def test_every_figure(self):
        result = self.figures()
        expected = {f"code{channel}": 16 for channel in range(8)}
        expected.update(code_spread=0, unknown_outputs=0, errors=0, words_read=36)
        self.assertEqual(result, expected)

    def test_main_prints_figures(self):
        march_file(self.folder)
        status, printed = self.main()
        self.assertEqual(status, 0)
        for line in ("errors = 0", "words_read = 36", "code7 = 16", "unknown_outputs = 0"):
            self.assertIn(line + "\n", printed)


# Calibration done

class DoneTest(MarchCase):
    def test_done_just_before_the_march(self):
        self.assertEqual(self.figures(done=FIRST_WRITE - 0.5 * NS)["errors"], 0)

    def test_done_missing_or_late(self):
        for done in (None, FIRST_WRITE + 0.5 * NS, plan.edge_time(plan.MARCH_START) + 0.5 * NS):
            with self.subTest(done=done):
                with self.assertRaisesRegex(MeasurementError, "done did not rise before the march"):
                    self.figures(done=done)

    def test_done_low_again_when_the_march_starts(self):
        done = [(plan.edge_time(0) + 0.5 * NS, 1.0), (plan.edge_time(1) + 0.5 * NS, 0.0)]
        with self.assertRaisesRegex(MeasurementError, "done"):
            self.figures(done=done)

    def test_main_prints_no_figure_without_done(self):
        march_file(self.folder, done=None)
        status, printed = self.main()
        self.assertEqual(status, 1)
        self.assertIn("march: done did not rise before the march started at 137.0 ns", printed)
        self.assertNotIn(" = ", printed)


# Final codes

class CodesTest(MarchCase):
    def test_mixed_codes(self):
        # The farthest code lies below 16 in the first set and above it in the second.
        for codes in ((16, 1, 30, 6, 24, 17, 9, 19), (13, 23, 8, 26, 15, 2, 31, 16)):
            with self.subTest(codes=codes):
                result = self.figures(codes=codes)
                self.assertEqual([result[f"code{channel}"] for channel in range(8)], list(codes))
                self.assertEqual(result["code_spread"], 15)

    def test_small_spread(self):
        self.assertEqual(self.figures(codes=(16, 17, 15, 16, 18, 16, 16, 15))["code_spread"], 2)


# Engine outputs after done

class UnknownOutputsTest(MarchCase):
    def test_mid_level_output_counts(self):
        cases = [(("trim_logic23",), 1), (("cal_logic", "done_logic"), 2),
                 (("trim_logic0", "trim_logic39"), 2)]
        for unknown, count in cases:
            with self.subTest(unknown=unknown):
                result = self.figures(unknown=unknown)
                self.assertEqual(result["unknown_outputs"], count)
                self.assertEqual(result["errors"], 0)

    def test_unknown_in_reset_only(self):
        result = self.figures(unknown=("trim_logic1", "cal_logic"),
                              unknown_while=(0.0, plan.edge_time(1)))
        self.assertEqual(result["unknown_outputs"], 0)


# Words read back

class ErrorsTest(MarchCase):
    def test_wrong_bit_in_one_read(self):
        reads = plan.march_reads()
        for edge, word in (reads[5], reads[-1]):
            with self.subTest(edge=edge):
                result = self.figures(words={edge: word ^ 0x08})
                self.assertEqual(result["errors"], 1)
                self.assertEqual(result["words_read"], 36)

    def test_wrong_bits_add_up(self):
        reads = plan.march_reads()
        words = {reads[0][0]: reads[0][1] ^ 0x81, reads[33][0]: reads[33][1] ^ 0x10}
        self.assertEqual(self.figures(words=words)["errors"], 3)

    def test_undefined_bit_counts(self):
        edge = plan.march_reads()[20][0]
        self.assertEqual(self.figures(undefined=[(edge, 4)])["errors"], 1)

    def test_reads_before_the_march_do_not_count(self):
        self.assertEqual(self.figures(words={plan.MARCH_START: 0x5A})["errors"], 0)


# Missing and garbled input

class InputTest(MarchCase):
    def test_missing_file(self):
        status, printed = self.main()
        self.assertEqual(status, 1)
        self.assertRegex(printed, r"march: .*march\.dat: file not found")
        self.assertNotIn(" = ", printed)

    def test_truncated_file(self):
        shutil.copy(CASES / "march_post_truncated.dat", Path(self.folder) / "march.dat")
        status, printed = self.main()
        self.assertEqual(status, 1)
        self.assertRegex(printed, r"march: .*march\.dat: line 4 has 37 values for 93 columns")
        self.assertNotIn(" = ", printed)

    def test_missing_column(self):
        march_file(self.folder, drop="v(xengine.trim_logic7)")
        status, printed = self.main()
        self.assertEqual(status, 1)
        self.assertIn("no column 'v(xengine.trim_logic7)'", printed)
        self.assertNotIn(" = ", printed)

    def test_supply_not_a_number(self):
        march_file(self.folder)
        status, printed = self.main(vdd="1.2V")
        self.assertEqual(status, 1)
        self.assertIn("SIGNOFF_VDD", printed)


if __name__ == "__main__":
    unittest.main()
