"""Tests of the carry steps bench: brackets, step statistics, the closing figure, and its flip table."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import carry_steps, model  # noqa: E402
from benches import model_slices as slices  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MV = 1e-3


def known():
    return carry_steps.parse_flip_table((CASES / "carry_steps_known.log").read_text())


class FlipTableTest(unittest.TestCase):
    def test_known_table(self):
        flips = known()
        self.assertEqual(list(flips), ["draw0", "draw1", "draw2", "draw3"])
        self.assertAlmostEqual(flips["draw1"][15], -16 * MV)
        self.assertAlmostEqual(flips["draw3"][16], 0.0)
        self.assertAlmostEqual(flips["draw2"][24], 49 * MV)

    def test_printed_table_reads_back(self):
        flips = known()
        again = carry_steps.parse_flip_table(carry_steps.flip_table(flips))
        self.assertEqual(list(again), list(flips))
        for name in flips:
            for code in carry_steps.CODES:
                self.assertAlmostEqual(again[name][code], flips[name][code])

    def test_broken_tables(self):
        cases = {"garbled": "not a number", "short_row": "5 flip points", "twice": "twice",
                 "missing_code": "codes", "not_finite": "not finite", "failed": "no flip table",
                 "no_rows": "no draws"}
        for case, message in cases.items():
            text = (CASES / f"carry_steps_{case}.log").read_text()
            with self.assertRaisesRegex(MeasurementError, message, msg=case):
                carry_steps.parse_flip_table(text)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            carry_steps.from_log(CASES / "carry_steps_absent.log")


class StepsTest(unittest.TestCase):
    def test_sign_follows_the_code(self):
        # the flip rises with the code, so a step up is positive
        steps = carry_steps.steps({"draw0": {15: -8 * MV, 16: 2 * MV}}, 15, 16)
        self.assertAlmostEqual(steps["draw0"], 10 * MV)

    def test_missing_code(self):
        with self.assertRaisesRegex(MeasurementError, "code 16"):
            carry_steps.steps({"draw0": {15: -8 * MV}}, 15, 16)


class SpreadTest(unittest.TestCase):
    def test_known(self):
        item = carry_steps.spread({"draw0": 10 * MV, "draw1": 12 * MV, "draw2": 11 * MV, "draw3": 11 * MV})
        self.assertAlmostEqual(item.mean, 11 * MV)
        self.assertAlmostEqual(item.sigma, (2 / 3) ** 0.5 * MV)

    def test_extremes_in_both_orders(self):
        for values in ({"a": 1 * MV, "b": 3 * MV, "c": 2 * MV}, {"c": 2 * MV, "b": 3 * MV, "a": 1 * MV}):
            item = carry_steps.spread(values)
            self.assertEqual((item.smallest_draw, item.largest_draw), ("a", "b"))
            self.assertAlmostEqual(item.smallest, 1 * MV)
            self.assertAlmostEqual(item.largest, 3 * MV)

    def test_too_few_and_not_finite(self):
        with self.assertRaises(MeasurementError):
            carry_steps.spread({"a": 1.0, "b": 2.0})
        with self.assertRaises(MeasurementError):
            carry_steps.spread({"a": 1.0, "b": 2.0, "c": float("nan")})


class ClosingFigureTest(unittest.TestCase):
    def test_known(self):
        # half of 11 mV, three times 0.8 mV and 0.4 mV
        figure, largest = carry_steps.closing_figure([6 * MV, 11 * MV, 6 * MV], 0.8 * MV)
        self.assertAlmostEqual(largest, 11 * MV)
        self.assertAlmostEqual(figure, 8.3 * MV)

    def test_largest_step_in_both_orders(self):
        for means in ([3 * MV, 7 * MV], [7 * MV, 3 * MV]):
            figure, largest = carry_steps.closing_figure(means, 0.0)
            self.assertAlmostEqual(largest, 7 * MV)
            self.assertAlmostEqual(figure, 3.9 * MV)

    def test_steps_the_wrong_way(self):
        with self.assertRaisesRegex(MeasurementError, "positive"):
            carry_steps.closing_figure([-6 * MV, -11 * MV], 0.8 * MV)
        with self.assertRaises(MeasurementError):
            carry_steps.closing_figure([], 0.8 * MV)


class SummaryTest(unittest.TestCase):
    def test_known_answer(self):
        figures = carry_steps.summary(known())
        carry = figures["steps"][(15, 16)]
        self.assertAlmostEqual(carry.mean, 11 * MV)
        self.assertAlmostEqual(carry.sigma, (2 / 3) ** 0.5 * MV)
        self.assertEqual((carry.smallest_draw, carry.largest_draw), ("draw0", "draw1"))
        self.assertAlmostEqual(figures["steps"][(7, 8)].mean, 6 * MV)
        self.assertAlmostEqual(figures["steps"][(23, 24)].sigma, 2 * MV)
        self.assertAlmostEqual(figures["steps"][(23, 24)].largest, 9 * MV)
        self.assertAlmostEqual(figures["untrimmed"].mean, 2 * MV)
        self.assertAlmostEqual(figures["untrimmed"].sigma, (104 / 3) ** 0.5 * MV)
        self.assertEqual(figures["interval"], model.sigma_interval(figures["untrimmed"].sigma, 4))
        self.assertAlmostEqual(figures["closing"], (5.5 + 3 * (2 / 3) ** 0.5 + 0.4) * MV)

    def test_printed_figures(self):
        text = carry_steps.report(known())
        self.assertIn("15 to 16     11.00    0.82     10.00 (draw0)     12.00 (draw1)", text)
        self.assertIn("untrimmed (code 16) mean +2.00 mV, sigma 5.89 mV", text)
        self.assertIn("= 8.35 mV, over 3.0 mV", text)
        lines = text.splitlines()
        self.assertIn("closing_mv = 8.349", lines)
        self.assertIn("step_15_16_mean_mv = 11", lines)


class BracketTest(unittest.TestCase):
    def test_untrimmed(self):
        (low, high), width = carry_steps.bracket(16, None, 8)
        self.assertAlmostEqual(low, -52 * MV)
        self.assertAlmostEqual(high, 52 * MV)
        self.assertAlmostEqual(width, 52 / 72 * MV)

    def test_about_the_predicted_flip(self):
        # 5.6 mV a code from code 16's flip at +2 mV, 16 mV and a quarter of the guess each way
        (low, high), width = carry_steps.bracket(15, 2 * MV, 7)
        self.assertAlmostEqual(low, (2 - 5.6 - 17.4) * MV)
        self.assertAlmostEqual(high, (2 - 5.6 + 17.4) * MV)
        self.assertAlmostEqual(width, 17.4 / 36 * MV)
        (low, high), width = carry_steps.bracket(24, 2 * MV, 6)
        self.assertAlmostEqual(low, (2 + 44.8 - 27.2) * MV)
        self.assertAlmostEqual(high, (2 + 44.8 + 27.2) * MV)
        self.assertAlmostEqual(width, 27.2 / 18 * MV)

    def test_needs_the_untrimmed_flip(self):
        with self.assertRaises(MeasurementError):
            carry_steps.bracket(15, None, 6)


class DriversTest(unittest.TestCase):
    def deck(self, copies):
        return slices.deck("t", "h.spice", ["a.spice"], "std.spice", copies, "extracted layout", (),
                           model.SEARCH_OPTIONS)

    def test_drivers_after_every_copy(self):
        copies = carry_steps.draw_copies(9)
        lines = self.deck(copies).splitlines()
        last_copy = max(index for index, line in enumerate(lines) if line.startswith("xdraw"))
        drivers = [index for index, line in enumerate(lines) if line.startswith("xdrive_trim")]
        self.assertEqual(len(drivers), 45)
        self.assertGreater(min(drivers), last_copy)
        self.assertIn("vsource_trim4_draw8 source_trim4_draw8 0 dc {vdd}", lines)
        self.assertIn("vsource_trim3_draw8 source_trim3_draw8 0 dc 0", lines)
        self.assertTrue(any("trim4_draw0 trim3_draw0 trim2_draw0 trim1_draw0 trim0_draw0 dout_draw0" in line
                            for line in lines))

    def test_tied_copies_unchanged(self):
        tied = self.deck(model.mismatch_copies(9))
        self.assertNotIn("trim", tied)
        self.assertTrue(any(" high low low low low dout_draw0 " in line for line in tied.splitlines()))

    def test_changes_of_a_code(self):
        self.assertEqual(slices.trim_changes("draw2", 15, 1.2),
                         ["alter vsource_trim0_draw2 dc = 1.2", "alter vsource_trim1_draw2 dc = 1.2",
                          "alter vsource_trim2_draw2 dc = 1.2", "alter vsource_trim3_draw2 dc = 1.2",
                          "alter vsource_trim4_draw2 dc = 0"])
        with self.assertRaises(MeasurementError):
            slices.trim_changes("draw2", 32, 1.2)


if __name__ == "__main__":
    unittest.main()
