"""Tests of the datasheet's plot generator: its readers on known inputs, and refusals."""

import importlib.util
import io
import shutil
import struct
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUN = CASES / "plots_run"
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)
PlotError = plots.PlotError


class RunCopy:
    """A scratch copy of the test run folder, to break one file in."""

    def __enter__(self):
        self.folder = tempfile.TemporaryDirectory(prefix="plots_run_")
        self.run = Path(self.folder.name) / "run"
        shutil.copytree(RUN, self.run)
        return self.run

    def __exit__(self, *exception):
        self.folder.cleanup()


class ModelParams(unittest.TestCase):

    def test_known_table(self):
        corner, offsets = plots.read_model_params(RUN / "spec/model/tt/model_params.txt")
        self.assertEqual(corner, "tt")
        self.assertEqual(len(offsets), 32)
        self.assertEqual(offsets[0], -96)
        self.assertEqual(offsets[16], 0)
        self.assertEqual(offsets[31], 90)
        np.testing.assert_array_equal(np.diff(offsets), 6)

    def test_corners_of_a_run(self):
        curves = plots.model_offsets(RUN, CORNERS)
        self.assertEqual(list(curves), ["tt", "ss_cold"])
        self.assertEqual(curves["tt"][16], 0)
        self.assertEqual(curves["ss_cold"][16], -3)

    def test_refusals(self):
        cases = {
            "plots_model_params_garbled.txt": r"line 5 \(offset_code_mv\): '6O' is not a number",
            "plots_model_params_short.txt": "holds 31 values, not 32",
            "plots_model_params_no_table.txt": "no offset_code_mv line",
            "plots_model_params_no_corner.txt": "no corner line",
            "plots_model_params_twice.txt": "line 6: corner given twice",
            "plots_model_params_bare_name.txt": "line 4: garbled line 'vdd_v'",
            "plots_model_params_absent.txt": "file not found",
        }
        for name, message in cases.items():
            with self.subTest(name), self.assertRaisesRegex(PlotError, message):
                plots.read_model_params(CASES / name)

    def test_folder_of_another_corner(self):
        with RunCopy() as run:
            (run / "spec/model/tt").rename(run / "spec/model/ff_hot")
            with self.assertRaisesRegex(PlotError, "file is of corner tt, its folder of ff_hot"):
                plots.model_offsets(run, CORNERS)

    def test_run_without_model_bench(self):
        with RunCopy() as run:
            shutil.rmtree(run / "spec/model")
            with self.assertRaisesRegex(PlotError, "no spec/model/"):
                plots.model_offsets(run, CORNERS)


class OffsetSamples(unittest.TestCase):

    def test_known_samples(self):
        untrimmed, trimmed = plots.offset_samples(RUN, CORNERS)
        self.assertEqual(list(untrimmed), ["tt", "ss_cold"])
        self.assertEqual(untrimmed["tt"], {1: -12.0, 2: 3.0, 3: 18.0})
        self.assertEqual(untrimmed["ss_cold"], {1: 15.0, 2: -25.0, 3: -5.0})
        self.assertEqual(trimmed["tt"], {1: 1.5, 2: 0.5, 3: 2.5})
        self.assertEqual(trimmed["ss_cold"], {1: 3.0, 2: 0.25, 3: 1.0})

    def test_corner_order_follows_the_specification(self):
        untrimmed, _ = plots.offset_samples(RUN, ["ss_cold", "tt"])
        self.assertEqual(list(untrimmed), ["ss_cold", "tt"])

    def test_values_refusals(self):
        cases = {
            "plots_values_garbled.csv": r"line 3: '0\.5x' is not a number",
            "plots_values_ragged.csv": "line 4: 4 fields for 5 columns",
            "plots_values_no_unit.csv": "no column unit",
            "plots_values_absent.csv": "file not found",
        }
        for name, message in cases.items():
            with self.subTest(name), self.assertRaisesRegex(PlotError, message):
                plots.read_values(CASES / name)

    def replaced(self, run, path, old, new):
        target = run / path
        text = target.read_text()
        self.assertIn(old, text)
        target.write_text(text.replace(old, new))

    def test_log_that_disagrees_with_the_sigma(self):
        with RunCopy() as run:
            self.replaced(run, "spec/offset/tt_sample_3/command.log", "untrimmed_mv = 18.000",
                          "untrimmed_mv = -18.000")
            with self.assertRaisesRegex(PlotError, "sigma of 10.817 mV, and values.csv says 15.000"):
                plots.offset_samples(run, CORNERS)

    def test_log_refusals(self):
        cases = [
            ("untrimmed_mv = 3.000", "untrimmed_mv = 3.0 mV", "garbled figure 'untrimmed_mv = 3.0 mV'"),
            ("untrimmed_mv = 3.000", "untrimmed_mv = 3.000\nuntrimmed_mv = 3.000", "printed 2 times"),
            ("untrimmed_mv = 3.000", "trimmed only", "no untrimmed_mv"),
        ]
        for old, new, message in cases:
            with self.subTest(message), RunCopy() as run:
                self.replaced(run, "spec/offset/tt_sample_2/command.log", old, new)
                with self.assertRaisesRegex(PlotError, message):
                    plots.offset_samples(run, CORNERS)

    def test_missing_sample_log(self):
        with RunCopy() as run:
            (run / "spec/offset/ss_cold_sample_3/command.log").unlink()
            with self.assertRaisesRegex(PlotError, "ss_cold_sample_3/command.log: file not found"):
                plots.offset_samples(run, CORNERS)

    def test_values_refusals_in_a_run(self):
        cases = [
            ("offset_trimmed,tt sample 2,0.5,mV", "offset_trimmed,tt sample 2,0.5,V", "is in 'V', not mV"),
            ("offset_trimmed,tt sample 2,0.5,mV", "offset_trimmed,tt sample 1,0.5,mV", "tt sample 1 appears twice"),
            ("offset_trimmed,tt sample 2,0.5,mV", "offset_trimmed,tt,0.5,mV", "at 'tt' is not a sample"),
            ("offset_trimmed,tt sample 3,2.5,mV", "read_snm,tt,2.5,mV",
             r"at tt the trimmed samples are \[1, 2\] and the untrimmed ones \[1, 2, 3\]"),
            ('"ss_cold, sigma of 3 samples",20.0,mV', "ss_cold,20.0,mV", "at 'ss_cold' is not a sigma"),
        ]
        for old, new, message in cases:
            with self.subTest(message), RunCopy() as run:
                self.replaced(run, "spec/values.csv", old + ",extracted\n", new + ",extracted\n")
                with self.assertRaisesRegex(PlotError, message):
                    plots.offset_samples(run, CORNERS)

    def test_run_without_samples(self):
        with RunCopy() as run:
            path = run / "spec/values.csv"
            kept = [line for line in path.read_text().splitlines() if not line.startswith("offset_")]
            path.write_text("\n".join(kept) + "\n")
            with self.assertRaisesRegex(PlotError, "no row offset_trimmed"):
                plots.offset_samples(run, CORNERS)


class AccessRead(unittest.TestCase):
    """plots_run's access.dat holds each column as a ramp of its own slope, so a swapped column shows.

    Its points lie every 0.5 ns from 40.25 ns, so the window of edge 4 (49 to 56 ns) takes one point
    beyond each end."""

    def test_window_and_columns(self):
        traces = plots.access_read(RUN / "spec/access/tt/access.dat")
        self.assertEqual(plots.read_edge(), 4)
        t = traces["time"]
        self.assertEqual(traces["window"], (-1.0, 6.0))
        self.assertEqual(traces["title"], "Read of word 30 at tt (0x00 to 0xff), data lines of bit 7")
        self.assertAlmostEqual(t[0], -1.25, places=9)
        self.assertAlmostEqual(t[-1], 6.25, places=9)
        self.assertEqual(len(t), 16)
        edge_s = 50e-9
        seconds = t * 1e-9 + edge_s
        for label, slope in (("clk", 1), ("word line", 2), ("fire", 3), ("dl", 4), ("dlb", 5)):
            with self.subTest(label):
                np.testing.assert_allclose(traces[label], slope * seconds * 1e7, rtol=1e-9)
        self.assertEqual(len(traces["dout"]), 8)
        np.testing.assert_allclose(traces["dout"][7], 13 * seconds * 1e7, rtol=1e-9)

    def test_short_record(self):
        message = "runs from 0.000 to 53.750 ns, short of the read from 49.000 to 56.000 ns"
        with self.assertRaisesRegex(PlotError, message):
            plots.access_read(CASES / "plots_access_short.dat")

    def test_missing_column(self):
        with self.assertRaisesRegex(PlotError, r"no column 'v\(xmacro.fire\)'"):
            plots.access_read(CASES / "plots_access_no_fire.dat")

    def test_missing_file(self):
        with self.assertRaisesRegex(PlotError, "file not found"):
            plots.access_read(CASES / "plots_access_absent.dat")


class Butterfly(unittest.TestCase):

    def test_known_squares(self):
        curves, (q_low, q_high) = plots.butterfly(RUN / "spec/snm/tt/butterfly.txt")
        self.assertAlmostEqual(q_low, 0.50, delta=0.0015)
        self.assertAlmostEqual(q_high, 0.35, delta=0.0015)
        (q_a, q_b_a), (q_b, q_b_b) = curves
        self.assertEqual((q_a[0], q_b_a[0]), (0.0, 1.2))
        self.assertEqual((q_b[0], q_b_b[0]), (1.2, 0.0))

    def test_refusals(self):
        cases = {
            "plots_butterfly_garbled.txt": "line 4: not a number",
            "plots_butterfly_absent.txt": "can't read the butterfly file",
        }
        for name, message in cases.items():
            with self.subTest(name), self.assertRaisesRegex(PlotError, message):
                plots.butterfly(CASES / name)


class Limits(unittest.TestCase):

    def test_specification_limits(self):
        corners, bounds = plots.limits()
        self.assertEqual(corners, CORNERS)
        self.assertEqual(bounds, (4.0, 2.0))


class Drawing(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="plots_out_")
        self.out = Path(self.folder.name) / "png"

    def tearDown(self):
        self.folder.cleanup()

    def run_main(self, *arguments):
        errors = io.StringIO()
        with redirect_stderr(errors), redirect_stdout(io.StringIO()):
            code = plots.main([str(argument) for argument in arguments])
        return code, errors.getvalue()

    def test_caption(self):
        self.assertEqual(plots.caption(RUN, "spec/values.csv"), "plots_run: spec/values.csv")
        self.assertEqual(plots.caption(RUN, "spec/values.csv", "extracted slice, signoff run of commit abc1234"),
                         "plots_run: spec/values.csv, extracted slice, signoff run of commit abc1234")

    def test_every_figure_written(self):
        code, errors = self.run_main(RUN, self.out, "--label", "test run")
        self.assertEqual(code, 0, errors)
        for name in plots.FIGURES:
            with self.subTest(name):
                data = (self.out / f"{name}.png").read_bytes()
                self.assertEqual(data[:8], b"\x89PNG\r\n\x1a\n")
                width, _ = struct.unpack(">II", data[16:24])
                self.assertEqual(width, 640)
                self.assertLess(len(data), 60 * 1024)

    def test_missing_input_leaves_no_figure(self):
        with RunCopy() as run:
            (run / "spec/snm/tt/butterfly.txt").unlink()
            code, errors = self.run_main(run, self.out)
        self.assertEqual(code, 1)
        self.assertIn("butterfly.txt", errors)
        self.assertFalse(self.out.exists() and any(self.out.iterdir()))

    def test_missing_run_folder(self):
        code, errors = self.run_main(CASES / "plots_absent_run", self.out)
        self.assertEqual(code, 1)
        self.assertIn("no such run folder", errors)


if __name__ == "__main__":
    unittest.main()
