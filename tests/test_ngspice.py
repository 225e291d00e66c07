"""Tests of the ngspice pipe driver's reply parsing, logic levels and run folder."""

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools import ngspice  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402
from tools.ngspice import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MV = 1e-3
VDD = 1.2


def reply(name):
    return (CASES / name).read_text()


class ParseMeasuresTest(unittest.TestCase):
    def test_trial_reply(self):
        values = ngspice.parse_measures(reply("offset_reply_trial.txt"), ["dl_9", "dlb_9", "dout_9"])
        self.assertAlmostEqual(values["dl_9"], 1.267312, places=9)
        self.assertAlmostEqual(values["dlb_9"], 1.264112, places=9)
        self.assertAlmostEqual(values["dout_9"], 1.199874, places=9)
        self.assertAlmostEqual((values["dl_9"] - values["dlb_9"]) / MV, 3.2, places=6)

    def test_names_in_other_case(self):
        values = ngspice.parse_measures("DONE_2             =  1.19e+00\n", ["done_2"])
        self.assertAlmostEqual(values["done_2"], 1.19)

    def test_failed_measure(self):
        with self.assertRaisesRegex(MeasurementError, "no value for dl_9.*fail"):
            ngspice.parse_measures(reply("offset_reply_failed.txt"), ["dl_9", "dlb_9", "dout_9"])

    def test_garbled_number(self):
        with self.assertRaisesRegex(MeasurementError, "dl_9 as '1.26x7e-01', not a number"):
            ngspice.parse_measures(reply("offset_reply_garbled.txt"), ["dl_9", "dlb_9", "dout_9"])

    def test_empty_reply(self):
        with self.assertRaisesRegex(MeasurementError, "no value for dout_9"):
            ngspice.parse_measures("", ["dout_9"])

    def test_value_given_twice(self):
        with self.assertRaisesRegex(MeasurementError, "twice"):
            ngspice.parse_measures("dout_9 = 1.2\ndout_9 = 0.0\n", ["dout_9"])

    def test_a_stop_reply(self):
        ngspice.check_stopped(reply("offset_reply_stop.txt"), 133e-9)

    def test_timestep_too_small(self):
        with self.assertRaisesRegex(SimulationError, "Timestep too small; time = 1.25032e-07"):
            ngspice.check_stopped(reply("offset_reply_timestep.txt"), 133e-9)

    def test_run_that_never_stopped(self):
        with self.assertRaisesRegex(SimulationError, "did not stop at 133.00 ns"):
            ngspice.check_stopped("doAnalyses: ...\nngspice 5 -> echo\n", 133e-9)

    def test_deck_error(self):
        with self.assertRaisesRegex(SimulationError, "loading the deck: Error on line 12"):
            ngspice.check_reply("Circuit: offset\nError on line 12 or its substitute:\n", "loading the deck")


class LevelTest(unittest.TestCase):
    def test_levels(self):
        self.assertEqual(ngspice.logic_level(1.15, VDD, "dout"), 1)
        self.assertEqual(ngspice.logic_level(0.96, VDD, "dout"), 1)
        self.assertEqual(ngspice.logic_level(0.02, VDD, "dout"), 0)
        self.assertEqual(ngspice.logic_level(0.24, VDD, "dout"), 0)

    def test_between_levels(self):
        with self.assertRaisesRegex(MeasurementError, "dout sits at 0.6 V"):
            ngspice.logic_level(0.6, VDD, "dout")


class SpiceinitTest(unittest.TestCase):
    def test_kit_paths_and_one_thread(self):
        with tempfile.TemporaryDirectory() as folder:
            kit = Path(folder) / "pdk/ihp-sg13g2/libs.tech/ngspice"
            kit.mkdir(parents=True)
            (kit / ".spiceinit").write_text("osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n")
            run = Path(folder) / "run"
            run.mkdir()
            ngspice.write_spiceinit(run, Path(folder) / "pdk")
            text = (run / ".spiceinit").read_text()
        self.assertIn("'$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'", text)
        self.assertNotIn("$PDK/", text)
        self.assertEqual(text.splitlines()[-1], "set num_threads=1")

    def test_missing_kit(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                ngspice.write_spiceinit(folder, Path(folder) / "nokit")
            self.assertFalse((Path(folder) / ".spiceinit").exists())


if __name__ == "__main__":
    unittest.main()
