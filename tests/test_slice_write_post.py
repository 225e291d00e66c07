"""Tests of the slice_write bench's figure, on waveforms built from its plan."""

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

from benches import plan, slice_write_post  # noqa: E402

NS = 1e-9
VDD = 1.2
STOP = plan.slice_edge(len(plan.SLICE_WRITES))
WORD_LINE_DELAY = 0.4 * NS
FAR = plan.SLICE_FAR_CELL


def word_line_at(k):
    return plan.slice_edge(k) + WORD_LINE_DELAY


def slice_file(folder, times, start=None, columns=None, garble=False):
    """A wrdata file of the bench. times maps each edge to the time from the word line's 50% point
    to the far cell's nodes at 90% and 10%; the cell starts at start (in vdd) or at the opposite
    of its first write."""
    t = np.linspace(0.0, STOP, 33001)
    wl_points = [(0.0, 0.0)]
    for k in range(len(plan.SLICE_WRITES)):
        middle = word_line_at(k)
        wl_points += [(middle - 25e-12, 0.0), (middle + 25e-12, 1.0),
                      (middle + 5 * NS, 1.0), (middle + 5 * NS + 50e-12, 0.0)]
    wl_points.append((STOP, 0.0))

    level = 1.0 - plan.SLICE_WRITES[0] if start is None else start
    q_points = [(0.0, level)]
    for k, value in enumerate(plan.SLICE_WRITES):
        ramp = times.get(k, 0.3 * NS) / 0.9
        q_points += [(word_line_at(k), q_points[-1][1]), (word_line_at(k) + ramp, float(value))]
    q_points.append((STOP, q_points[-1][1]))

    def trace(points):
        when, values = zip(*points)
        return VDD * np.interp(t, when, values)

    q = trace(q_points)
    table = {"v(wl15)": trace(wl_points), f"v({FAR}.q)": q, f"v({FAR}.q_b)": VDD - q}
    if columns is not None:
        table = {name: table[name] for name in columns}
    path = Path(folder) / "slice_write.dat"
    np.savetxt(path, np.column_stack([t] + list(table.values())), fmt="% .12e",
               header=" ".join(["time"] + list(table)), comments="")
    if garble:
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    return path


class SliceWriteTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="slice_write_post_")
        self.addCleanup(shutil.rmtree, self.folder)

    def figures(self, times, **options):
        path = slice_file(self.folder, times, **options)
        with contextlib.redirect_stdout(io.StringIO()):
            return slice_write_post.figures(path, VDD)

    def main(self, variables=None):
        printed = io.StringIO()
        variables = {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": "1.2"} if variables is None else variables
        with mock.patch.dict(os.environ, variables, clear=True), contextlib.redirect_stdout(printed):
            status = slice_write_post.main()
        return status, printed.getvalue()

    def test_slower_write_in_either_order(self):
        for times in ({1: 0.45 * NS, 2: 0.25 * NS}, {1: 0.25 * NS, 2: 0.45 * NS}):
            with self.subTest(times=times):
                self.assertAlmostEqual(self.figures(times)["write_ns"], 0.45, places=4)

    def test_untimed_first_write_is_left_out(self):
        result = self.figures({0: 0.9 * NS, 1: 0.2 * NS, 2: 0.3 * NS})
        self.assertAlmostEqual(result["write_ns"], 0.3, places=4)

    def test_cell_not_set_before_the_first_write(self):
        # The cell sits at mid-rail until the untimed write, which then sets it: both timed writes count.
        self.assertAlmostEqual(self.figures({1: 0.3 * NS, 2: 0.2 * NS}, start=0.5)["write_ns"], 0.3, places=4)

    def test_cell_at_mid_rail_before_a_timed_write(self):
        # The write at edge 0 leaves the cell halfway, so the write of 1 at edge 1 does not start
        # from beyond 10% and the figure is not printed.
        path = slice_file(self.folder, {0: 0.3 * NS, 1: 0.3 * NS, 2: 0.3 * NS})
        text = path.read_text().splitlines()
        header, rows = text[0], np.loadtxt(text[1:])
        inside = (rows[:, 0] > word_line_at(0) + 1 * NS) & (rows[:, 0] < word_line_at(1))
        rows[inside, 2] = 0.5 * VDD
        rows[inside, 3] = 0.5 * VDD
        np.savetxt(path, rows, fmt="% .12e", header=header, comments="")
        status, printed = self.main()
        self.assertEqual(status, 0)
        self.assertNotIn("write_ns =", printed)
        self.assertIn("did not hold 0", printed)

    def test_main_prints_the_figure(self):
        slice_file(self.folder, {1: 0.35 * NS, 2: 0.2 * NS})
        status, printed = self.main()
        self.assertEqual(status, 0)
        self.assertIn("write_ns = 0.35\n", printed)

    def test_missing_or_garbled_input_fails(self):
        status, printed = self.main()
        self.assertEqual(status, 1)
        self.assertIn("file not found", printed)

        slice_file(self.folder, {}, columns=["v(wl15)", f"v({FAR}.q)"])
        status, printed = self.main()
        self.assertEqual(status, 1)
        self.assertIn("q_b", printed)

        slice_file(self.folder, {}, garble=True)
        status, printed = self.main()
        self.assertEqual(status, 1)
        self.assertIn("is not a number", printed)

        status, printed = self.main({"SIGNOFF_DIR": self.folder})
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
