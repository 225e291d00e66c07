"""Tests of the logic bench, the reset test and the macro's model, in Icarus Verilog."""

import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import logic, reset  # noqa: E402
from benches.logic import BenchError, read_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def case(name):
    return (CASES / name).read_text()


def run_script(script, environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


class FigureParsing(unittest.TestCase):

    def test_passed_bench(self):
        figures = read_figures(case("logic_output_passed.txt"), logic.FIGURES)
        self.assertEqual(figures, {"failures": 0, "calibration_cycles": 11})

    def test_failed_bench(self):
        figures = read_figures(case("logic_output_failed.txt"), logic.FIGURES)
        self.assertEqual(figures, {"failures": 35, "calibration_cycles": 6})

    def test_missing_figure(self):
        with self.assertRaisesRegex(BenchError, "printed no calibration_cycles"):
            read_figures(case("logic_output_missing.txt"), logic.FIGURES)
        with self.assertRaisesRegex(BenchError, "printed no failures, calibration_cycles"):
            read_figures("", logic.FIGURES)

    def test_garbled_figure(self):
        with self.assertRaisesRegex(BenchError, "garbled figure: failures = 0x"):
            read_figures(case("logic_output_garbled.txt"), logic.FIGURES)

    def test_duplicate_figure(self):
        with self.assertRaisesRegex(BenchError, "failures printed twice"):
            read_figures(case("logic_output_duplicate.txt"), logic.FIGURES)

    def test_reset_figures(self):
        figures = read_figures(case("reset_output_unknowns.txt"), reset.FIGURES)
        self.assertEqual(figures, {"unknown_outputs": 4})
        with self.assertRaisesRegex(BenchError, "garbled figure: unknown_outputs = -4"):
            read_figures(case("reset_output_garbled.txt"), reset.FIGURES)


class RunErrors(unittest.TestCase):
    """The model's parameter file, and a compile or a tool that fails."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="logic_errors_")
        cls.program = logic.compile_bench(
            "logic_bench", [logic.ENGINE, logic.MODEL, logic.BENCH], cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def refused(self, message, plusargs):
        with self.assertRaisesRegex(BenchError, message):
            logic.run_simulation(self.program, plusargs, self.folder.name)

    def parameters(self, name):
        return [f"+bukcal_params={CASES / name}"]

    def test_no_parameter_file(self):
        self.refused("no parameter file", [])
        self.refused("can't read the parameter file", self.parameters("model_params_absent.txt"))

    def test_bad_parameter_files(self):
        self.refused("lacks noise_mv", self.parameters("model_params_missing_name.txt"))
        self.refused("unknown parameter noise_rms_mv", self.parameters("model_params_unknown_name.txt"))
        self.refused("split_per_ua_mv value 4mV is not a number", self.parameters("model_params_not_number.txt"))
        self.refused("offset_code_mv takes 32 values, not 31", self.parameters("model_params_short_table.txt"))
        self.refused("vdd_v given twice", self.parameters("model_params_twice.txt"))

    def test_compile_error(self):
        with tempfile.TemporaryDirectory() as folder:
            broken = Path(folder) / "broken.sv"
            broken.write_text("module logic_bench;\n  initial begin\nendmodule\n")
            with self.assertRaisesRegex(BenchError, "iverilog exited"):
                logic.compile_bench("logic_bench", [str(broken)], folder)

    def test_missing_tool(self):
        with mock.patch("shutil.which", return_value=None):
            with self.assertRaisesRegex(BenchError, "iverilog is not on the PATH"):
                logic.compile_bench("logic_bench", [logic.ENGINE], self.folder.name)

    def test_script_exit_status(self):
        environment = dict(os.environ, PATH="/nonexistent", SIGNOFF_DIR=self.folder.name)
        for script in ("logic.py", "reset.py"):
            result = run_script(script, environment)
            self.assertNotEqual(result.returncode, 0, script)
            self.assertNotIn(" = ", result.stdout, script)


class ModelKnownAnswers(unittest.TestCase):
    """The model alone on tests/cases/model_params_check.txt: 5 mV a code with 4 mV at code 16,
    a half-step leg of -2.5 mV, 0.5 ns to fire and 0.7 ns rise against 0.9 ns fall to dout."""

    @classmethod
    def setUpClass(cls):
        with tempfile.TemporaryDirectory(prefix="model_check_") as folder:
            program = logic.compile_bench(
                "model_check_bench", [logic.MODEL, "tests/cases/model_check_bench.sv"], folder)
            log = logic.run_simulation(
                program, [f"+bukcal_params={CASES / 'model_params_check.txt'}"], folder)
        cls.log = log
        cls.figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if match:
                cls.figures[match.group(1)] = float(match.group(2))

    def figure(self, name):
        self.assertIn(name, self.figures, f"the model check printed no {name}")
        return self.figures[name]

    def test_corner_printed(self):
        self.assertIn("bukcal_model: corner ss_cold, vdd 1.080 V, parameters from", self.log)

    def test_unknown_until_first_access(self):
        self.assertEqual(self.figure("unknown_before_access"), 1)

    def test_delays(self):
        self.assertAlmostEqual(self.figure("first_rise_ns"), 1.2, places=3)
        self.assertAlmostEqual(self.figure("first_fall_ns"), 1.4, places=3)
        self.assertAlmostEqual(self.figure("rise_ns"), 1.2, places=3)
        self.assertAlmostEqual(self.figure("fall_ns"), 1.4, places=3)
        self.assertEqual(self.figure("events_on_same_read"), 0)

    def test_array(self):
        self.assertEqual(self.figure("placement_errors"), 0)
        self.assertEqual(self.figure("dout_held_after_write"), 1)
        self.assertEqual(self.figure("read_value"), 0xa5)
        self.assertEqual(self.figure("read_after_blocked_write"), 0xa5)

    def test_calibration_sign_and_strict_comparison(self):
        self.assertEqual(self.figure("calibration_positive_flip"), 0)
        self.assertEqual(self.figure("calibration_negative_flip"), 1)
        self.assertEqual(self.figure("calibration_at_flip"), 0)
        self.assertEqual(self.figure("calibration_below_flip"), 1)
        self.assertEqual(self.figure("calibration_code_17"), 1)
        self.assertEqual(self.figure("calibration_code_18"), 0)

    def test_read_split(self):
        # Flip points 0.1 mV inside and outside splits of +80, +40 (half the current), -80 and -80 mV
        self.assertEqual(self.figure("read_inside_splits"), 0b0111)
        self.assertEqual(self.figure("read_outside_splits"), 0b1000)

    def test_unknown_inputs(self):
        self.assertEqual(self.figure("unknown_trim_gives_unknown"), 1)
        # 0xa5 overwritten by 0x0f under an unknown cen differs in four bits
        self.assertEqual(self.figure("cells_unknown_after_unknown_write"), 4)

    def test_draws(self):
        self.assertEqual(self.figure("draw_repeats"), 1)
        self.assertEqual(self.figure("draw_seed_matters"), 1)
        # 800 offsets about offset_mean_mv - offset_code_mv[16] = 3 - 4 mV, sigma 9 mV
        self.assertAlmostEqual(self.figure("drawn_offset_mean_mv"), -1.0, delta=1.0)
        self.assertAlmostEqual(self.figure("drawn_offset_sigma_mv"), 9.0, delta=0.8)
        # 25600 cell currents about 20 uA, sigma 3 uA
        self.assertAlmostEqual(self.figure("drawn_current_mean_ua"), 20.0, delta=0.1)
        self.assertAlmostEqual(self.figure("drawn_current_sigma_ua"), 3.0, delta=0.15)

    def test_noise(self):
        # Flip point one sigma above zero, so 15.9% of 4000 fires read 1
        self.assertAlmostEqual(self.figure("noise_ones_fraction"), 0.159, delta=0.025)
        self.assertEqual(self.figure("noise_repeats"), 1)


class WholeBenches(unittest.TestCase):

    def test_logic_bench(self):
        with tempfile.TemporaryDirectory(prefix="logic_") as folder:
            result = run_script("logic.py", dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertTrue(lines[0].startswith("logic bench: rtl/bukcal_calibration.sv around the model"))
        self.assertEqual(lines[1:], ["failures = 0", "calibration_cycles = 11"])

    def test_reset_test(self):
        with tempfile.TemporaryDirectory(prefix="reset_") as folder:
            result = run_script("reset.py", dict(os.environ, SIGNOFF_DIR=folder))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertTrue(lines[0].startswith("reset test: rtl/bukcal_calibration.sv alone"))
        self.assertEqual(lines[1:], ["unknown_outputs = 0"])

    def test_reset_test_counts_an_unreset_cal(self):
        # Engines 0 and 2 see rst_n unknown before reset, so without its reset cal stays unknown
        # at both reset edges. Engines 1 and 3 took a reset from their random rst_n earlier.
        engine = (ROOT / logic.ENGINE).read_text()
        reset_branch = "            cal <= 1'b0;\n            done <= 1'b0;"
        self.assertEqual(engine.count(reset_branch), 1)
        with tempfile.TemporaryDirectory(prefix="reset_unreset_cal_") as folder:
            unreset = Path(folder) / "bukcal_calibration.sv"
            unreset.write_text(engine.replace(reset_branch, "            done <= 1'b0;"))
            figures = reset.run_reset_test(folder, engine=str(unreset))
        self.assertEqual(figures, {"unknown_outputs": 4})


if __name__ == "__main__":
    unittest.main()
