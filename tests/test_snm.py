"""Tests of the read static noise margin from a butterfly."""

import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tools import snm
from tools.snm import ButterflyError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "snm.py"

# The step cases fall over 1 mV, so their squares sit up to 1 mV off the ideal
STEP_TOLERANCE = 0.0015


def run_script(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figure(output):
    for line in output.splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "read_snm_mv":
            return float(value)
    raise AssertionError(f"no read_snm_mv in {output!r}")


def logistic(x, threshold, width, low, high):
    return low + (high - low) / (1 + np.exp((x - threshold) / width))


def bisect_side(excess, top):
    """Largest s in [0, top] with excess(s) >= 0, for an excess that falls with s."""
    if excess(0.0) < 0:
        return -np.inf
    low, high = 0.0, top
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) >= 0:
            low = middle
        else:
            high = middle
    return low


# Butterflies with known squares

class StepButterflyTest(unittest.TestCase):
    def lobes(self, name):
        return snm.lobe_squares(*snm.read_butterfly(CASES / name))

    def test_even_steps_give_half_the_supply(self):
        q_low, q_high = self.lobes("snm_steps_even.txt")
        self.assertAlmostEqual(q_low, 0.6, delta=STEP_TOLERANCE)
        self.assertAlmostEqual(q_high, 0.6, delta=STEP_TOLERANCE)

    def test_uneven_steps_with_raised_low_level(self):
        # q_b falls at 0.5 V, q falls at 0.55 V, both to 0.15 V, so the q low lobe is
        # 0.35 by 0.65 V and the q high lobe 0.7 by 0.4 V
        q_low, q_high = self.lobes("snm_steps_q_low_smaller.txt")
        self.assertAlmostEqual(q_low, 0.35, delta=STEP_TOLERANCE)
        self.assertAlmostEqual(q_high, 0.40, delta=STEP_TOLERANCE)

    def test_mirrored_butterfly_swaps_the_lobes(self):
        q_low, q_high = self.lobes("snm_steps_q_high_smaller.txt")
        self.assertAlmostEqual(q_low, 0.40, delta=STEP_TOLERANCE)
        self.assertAlmostEqual(q_high, 0.35, delta=STEP_TOLERANCE)

    def test_smaller_lobe_is_printed_in_both_orders(self):
        for name in ("snm_steps_q_low_smaller.txt", "snm_steps_q_high_smaller.txt"):
            with self.subTest(name=name):
                result = run_script(CASES / name)
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertAlmostEqual(figure(result.stdout), 350, delta=1e3 * STEP_TOLERANCE)

    def test_closed_lobe_gives_its_negative_gap(self):
        # q_b falls at 0.2 V but q never drops below 0.3 V, so the q low lobe misses by 0.1 V
        q_low, q_high = self.lobes("snm_steps_closed_lobe.txt")
        self.assertAlmostEqual(q_low, -0.1, delta=STEP_TOLERANCE)
        self.assertAlmostEqual(q_high, 0.5, delta=STEP_TOLERANCE)
        result = run_script(CASES / "snm_steps_closed_lobe.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout), -100, delta=1e3 * STEP_TOLERANCE)

    def test_reads_the_file_in_the_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "snm_steps_even.txt", Path(folder) / snm.BUTTERFLY_FILE)
            result = run_script(folder=folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout), 600, delta=1e3 * STEP_TOLERANCE)


class SmoothButterflyTest(unittest.TestCase):
    """Smooth, unequal inverters against a direct search for the largest square."""

    supply = 1.2
    # q_b against q, then q against q_b: threshold, width, low, high
    inverter_a = (0.52, 0.04, 0.12, 1.2)
    inverter_b = (0.61, 0.06, 0.18, 1.19)

    def setUp(self):
        forced = np.linspace(0, self.supply, 1201)
        self.curve_q_forced = (forced, logistic(forced, *self.inverter_a))
        self.curve_q_b_forced = (logistic(forced, *self.inverter_b), forced)

    def searched(self):
        def f(x):
            return logistic(x, *self.inverter_a)

        def g(y):
            return logistic(y, *self.inverter_b)

        # q low lobe: bottom-left corner on curve b, top-right corner under curve a
        q_low = max(bisect_side(lambda s: f(g(y) + s) - y - s, self.supply)
                    for y in np.linspace(0, self.supply, 2401))
        # q high lobe: bottom-left corner on curve a, top-right corner left of curve b
        q_high = max(bisect_side(lambda s: g(f(x) + s) - x - s, self.supply)
                     for x in np.linspace(0, self.supply, 2401))
        return q_low, q_high

    def test_matches_a_direct_search(self):
        q_low, q_high = snm.lobe_squares(self.curve_q_forced, self.curve_q_b_forced)
        expected_low, expected_high = self.searched()
        self.assertGreater(abs(expected_low - expected_high), 0.02)
        self.assertAlmostEqual(q_low, expected_low, delta=0.0005)
        self.assertAlmostEqual(q_high, expected_high, delta=0.0005)

    def test_swapped_inverters_swap_the_lobes(self):
        q_low, q_high = snm.lobe_squares(self.curve_q_forced, self.curve_q_b_forced)
        mirrored_q_forced = (self.curve_q_b_forced[1], self.curve_q_b_forced[0])
        mirrored_q_b_forced = (self.curve_q_forced[1], self.curve_q_forced[0])
        mirrored_low, mirrored_high = snm.lobe_squares(mirrored_q_forced, mirrored_q_b_forced)
        self.assertAlmostEqual(mirrored_low, q_high, delta=1e-6)
        self.assertAlmostEqual(mirrored_high, q_low, delta=1e-6)

    def test_rising_curve_is_refused(self):
        forced, _ = self.curve_q_forced
        rising = (forced, np.clip(2 * forced, 0, self.supply))
        with self.assertRaisesRegex(ButterflyError, "not a falling transfer curve"):
            snm.lobe_squares(rising, self.curve_q_b_forced)


# Missing and garbled butterflies

class BadButterflyTest(unittest.TestCase):
    def assert_refused(self, name, message):
        with self.assertRaisesRegex(ButterflyError, message):
            snm.read_butterfly(CASES / name)
        result = run_script(CASES / name)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertRegex(result.stderr, message)

    def test_missing_file(self):
        self.assert_refused("snm_not_written.txt", "can't read the butterfly file")

    def test_one_sweep(self):
        self.assert_refused("snm_one_sweep.txt", "1 sweeps, expected 2")

    def test_empty_second_sweep(self):
        self.assert_refused("snm_empty_sweep.txt", "q_b forced has 0 points")

    def test_garbled_number(self):
        self.assert_refused("snm_garbled.txt", "line 21: not a number")

    def test_wrong_column_count(self):
        self.assert_refused("snm_four_columns.txt", "4 columns, expected 3")

    def test_sweep_stopped_short(self):
        self.assert_refused("snm_short_sweep.txt", "q_b forced covers 0.000 to 0.500 V, short")

    def test_no_run_folder(self):
        result = run_script()
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")
        self.assertIn("SIGNOFF_DIR is not set", result.stderr)


if __name__ == "__main__":
    unittest.main()
