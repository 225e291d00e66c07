"""Tests of the model bench's figures: searches on slice copies, statistics, offset table and parsing."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model, model_slices  # noqa: E402
from benches.model_slices import Search  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MV = 1e-3
UA = 1e-6


def run_search(flip, low, high, width, whole=None, gain=1.0, sense=1, limit=40):
    """A search against an amplifier whose dout is 1 above flip; the split lands at gain times the request."""
    search = Search(low, high, width, whole)
    for _ in range(limit):
        request = search.request()
        if request is None:
            return search
        split = gain * request
        search.record(split, (split > flip) == (sense > 0))
    raise AssertionError("the search did not end")


class SearchTest(unittest.TestCase):
    def test_positive_flip(self):
        offset, width = run_search(7.3 * MV, -48 * MV, 48 * MV, 2 * MV).result()
        self.assertLessEqual(width, 2 * MV)
        self.assertAlmostEqual(offset, 7.3 * MV, delta=1 * MV)

    def test_negative_flip(self):
        offset, width = run_search(-21.4 * MV, -48 * MV, 48 * MV, 2 * MV).result()
        self.assertAlmostEqual(offset, -21.4 * MV, delta=1 * MV)

    def test_trials_of_a_plain_bisection(self):
        search = run_search(3.1 * MV, -48 * MV, 48 * MV, 2 * MV)
        self.assertEqual(search.steps, 6)

    def test_splits_not_requests(self):
        # the split lands 2% short of the request, and the figure is the split at the flip
        offset, _ = run_search(10.0 * MV, -48 * MV, 48 * MV, 0.5 * MV, gain=0.98).result()
        self.assertAlmostEqual(offset, 10.0 * MV, delta=0.25 * MV)

    def test_flip_beyond_the_bracket_both_ways(self):
        above, _ = run_search(70 * MV, -48 * MV, 48 * MV, 2 * MV, whole=(-150 * MV, 150 * MV)).result()
        below, _ = run_search(-100 * MV, -48 * MV, 48 * MV, 2 * MV, whole=(-150 * MV, 150 * MV)).result()
        self.assertAlmostEqual(above, 70 * MV, delta=1 * MV)
        self.assertAlmostEqual(below, -100 * MV, delta=1 * MV)

    def test_flip_beyond_the_whole_range(self):
        with self.assertRaisesRegex(MeasurementError, "end of the range"):
            run_search(200 * MV, -48 * MV, 48 * MV, 2 * MV, whole=(-150 * MV, 150 * MV))

    def test_inverted_sense(self):
        with self.assertRaisesRegex(MeasurementError, "not monotonic|end of the range"):
            run_search(5 * MV, -48 * MV, 48 * MV, 2 * MV, sense=-1)

    def test_bad_brackets(self):
        with self.assertRaises(MeasurementError):
            Search(1 * MV, -1 * MV, 1 * MV)
        with self.assertRaises(MeasurementError):
            Search(-1 * MV, 1 * MV, 0.0)
        with self.assertRaises(MeasurementError):
            Search(float("nan"), 1 * MV, 1 * MV)

    def test_result_needs_both_decisions(self):
        search = Search(-48 * MV, 48 * MV, 2 * MV)
        search.record(0.0, True)
        with self.assertRaisesRegex(MeasurementError, "both ways"):
            search.result()


class MismatchHeaderTest(unittest.TestCase):
    HEADER = ("* tt\n.lib /kit/models/cornerMOSlv.lib mos_ss\n.lib /kit/models/cornerMOShv.lib mos_ss\n"
              ".lib /kit/models/cornerRES.lib res_wcs\n.option seed=1 method=gear reltol=1e-4\n.temp -20\n")

    def test_low_voltage_mos_only(self):
        text = model_slices.mismatch_header(self.HEADER, 7)
        self.assertIn(".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch\n", text)
        self.assertIn(".lib /kit/models/cornerMOShv.lib mos_ss\n", text)
        self.assertIn(".lib /kit/models/cornerRES.lib res_wcs\n", text)
        self.assertIn(".option seed=7 method=gear reltol=1e-4\n", text)

    def test_already_mismatch(self):
        text = model_slices.mismatch_header(self.HEADER.replace("mos_ss\n", "mos_ss_mismatch\n", 1), 7)
        self.assertIn("mos_ss_mismatch\n", text)
        self.assertNotIn("mismatch_mismatch", text)

    def test_no_mos_section(self):
        with self.assertRaisesRegex(MeasurementError, "0 times"):
            model_slices.mismatch_header(".option seed=1\n", 7)

    def test_no_option_line(self):
        with self.assertRaisesRegex(MeasurementError, "seed"):
            model_slices.mismatch_header(".lib /kit/cornerMOSlv.lib mos_tt\n", 7)


class CodeBitsTest(unittest.TestCase):
    def test_bits_lowest_first(self):
        self.assertEqual(model_slices.code_bits(16), [0, 0, 0, 0, 1])
        self.assertEqual(model_slices.code_bits(3), [1, 1, 0, 0, 0])

    def test_out_of_range(self):
        with self.assertRaises(MeasurementError):
            model_slices.code_bits(32)


class SigmaIntervalTest(unittest.TestCase):
    def test_twelve_draws(self):
        # chi-square quantiles of 11 degrees of freedom: 21.92 and 3.816
        low, high = model.sigma_interval(10.0, 12)
        self.assertAlmostEqual(low, 10.0 * math.sqrt(11 / 21.92), delta=0.02)
        self.assertAlmostEqual(high, 10.0 * math.sqrt(11 / 3.816), delta=0.1)

    def test_too_few(self):
        with self.assertRaises(MeasurementError):
            model.sigma_interval(1.0, 2)


def uniform_table(step=6.0 * MV, at16=0.0):
    return [at16 + step * (code - 16) for code in range(32)]


class TrimCoverTest(unittest.TestCase):
    def test_reach_over_sigma(self):
        # 96 mV down and 90 mV up, sigma 15 mV, mean 0
        cover, high, low = model.trim_cover(uniform_table(), 0.0, 15 * MV)
        self.assertAlmostEqual(high, 96 / 15)
        self.assertAlmostEqual(low, 90 / 15)
        self.assertAlmostEqual(cover, 6.0)

    def test_mean_costs_reach_on_its_side(self):
        _, high, low = model.trim_cover(uniform_table(), 6 * MV, 15 * MV)
        self.assertAlmostEqual(high, 90 / 15)
        self.assertAlmostEqual(low, 96 / 15)
        cover, high, low = model.trim_cover(uniform_table(), -6 * MV, 15 * MV)
        self.assertAlmostEqual(high, 102 / 15)
        self.assertAlmostEqual(low, 84 / 15)
        self.assertAlmostEqual(cover, 84 / 15)

    def test_trim_that_moves_the_wrong_way(self):
        with self.assertRaises(MeasurementError):
            model.trim_cover(uniform_table(step=-6 * MV), 0.0, 15 * MV)

    def test_short_table_and_zero_sigma(self):
        with self.assertRaises(MeasurementError):
            model.trim_cover(uniform_table()[:31], 0.0, 15 * MV)
        with self.assertRaises(MeasurementError):
            model.trim_cover(uniform_table(), 0.0, 0.0)


class OffsetTableTest(unittest.TestCase):
    MEASURED = {16: 0.5 * MV, 0: -95.5 * MV, 17: 6.5 * MV, 18: 12.5 * MV, 20: 24.5 * MV, 24: 48.5 * MV}

    def test_weights(self):
        weights = model.bit_weights(self.MEASURED)
        for measured, expected in zip(weights, [6, 12, 24, 48, 96]):
            self.assertAlmostEqual(measured, expected * MV)

    def test_table_from_the_weights(self):
        table = model.offset_table(self.MEASURED)
        self.assertAlmostEqual(table[31], (0.5 + 6 + 12 + 24 + 48) * MV)
        self.assertAlmostEqual(table[15], (0.5 - 96 + 6 + 12 + 24 + 48) * MV)
        self.assertAlmostEqual(table[1], (0.5 - 96 + 6) * MV)
        self.assertAlmostEqual(table[16], 0.5 * MV)

    def test_measured_codes_win(self):
        measured = dict(self.MEASURED)
        measured[15] = -4.0 * MV
        self.assertAlmostEqual(model.offset_table(measured)[15], -4.0 * MV)
        self.assertAlmostEqual(model.weights_table(measured)[15], -5.5 * MV)

    def test_missing_code(self):
        measured = dict(self.MEASURED)
        del measured[18]
        with self.assertRaisesRegex(MeasurementError, "18"):
            model.offset_table(measured)


class AccessErrorTest(unittest.TestCase):
    def test_both_orders(self):
        self.assertAlmostEqual(model.access_error_pct(1.76, 1.6), 10.0)
        self.assertAlmostEqual(model.access_error_pct(1.44, 1.6), 10.0)

    def test_not_positive(self):
        with self.assertRaises(MeasurementError):
            model.access_error_pct(0.0, 1.6)


class CellCurrentTest(unittest.TestCase):
    LOG = ("-i(vbl0) = 6.264900e-05\nv(xcell0.q) = 8.21e-02\nv(xcell0.q_b) = 1.199e+00\n"
           "-i(vbl1) = 5.9e-05\nv(xcell1.q) = 7.9e-02\nv(xcell1.q_b) = 1.2e+00\n")

    def test_known_currents(self):
        currents = model.parse_cell_currents(self.LOG, 2, 1.2)
        self.assertAlmostEqual(currents[0] / UA, 62.649)
        self.assertAlmostEqual(currents[1] / UA, 59.0)

    def test_flipped_cell(self):
        log = self.LOG.replace("v(xcell1.q) = 7.9e-02", "v(xcell1.q) = 1.19e+00")
        with self.assertRaisesRegex(MeasurementError, "cell 1 did not hold"):
            model.parse_cell_currents(log, 2, 1.2)

    def test_current_the_wrong_way(self):
        with self.assertRaisesRegex(MeasurementError, "not a read current"):
            model.parse_cell_currents(self.LOG.replace("6.264900e-05", "-6.264900e-05"), 2, 1.2)

    def test_missing_and_garbled(self):
        with self.assertRaisesRegex(MeasurementError, "0 times"):
            model.parse_cell_currents(self.LOG, 3, 1.2)
        with self.assertRaisesRegex(MeasurementError, "as"):
            model.parse_cell_currents(self.LOG.replace("5.9e-05", "5.9x-05"), 2, 1.2)


class FiguresTest(unittest.TestCase):
    def test_known(self):
        self.assertEqual(model.parse_figures("bukcal_model: corner tt\naccess_ns = 1.6180\n", ["access_ns"]),
                         {"access_ns": 1.618})

    def test_missing_twice_garbled(self):
        with self.assertRaisesRegex(MeasurementError, "no read_yield"):
            model.parse_figures("access_ns = 1.6\n", ["read_yield"])
        with self.assertRaisesRegex(MeasurementError, "twice"):
            model.parse_figures("access_ns = 1.6\naccess_ns = 1.7\n", ["access_ns"])
        with self.assertRaisesRegex(MeasurementError, "printed as"):
            model.parse_figures("access_ns = nan\n", ["access_ns"])


class ParametersTest(unittest.TestCase):
    def test_written_lines(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "model_params.txt"
            model.write_parameters(path, {"corner": "tt", "noise_mv": 0.57489,
                                          "offset_code_mv": [-1.0, 2.5]}, "tt")
            lines = path.read_text().splitlines()
        self.assertTrue(lines[0].startswith("# "))
        self.assertEqual(lines[1:], ["corner tt", "noise_mv 0.57489", "offset_code_mv -1.0000 2.5000"])

    def test_not_finite(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasurementError):
                model.write_parameters(Path(folder) / "p.txt", {"noise_mv": float("nan")}, "tt")


class OutputLatchTest(unittest.TestCase):
    def test_extracted_names(self):
        text = "* column_slice, extracted\n.subckt column_slice a b\nM1 xoutput_state xoutput_state_b vss vss n\n.ends\n"
        self.assertEqual(model.output_latch_nodes(text), ("xoutput_state", "xoutput_state_b"))

    def test_schematic_names(self):
        text = ".subckt column_slice a b\nxoutput q q_b dout vdd vss output_latch\n.ends\n"
        self.assertEqual(model.output_latch_nodes(text), ("xoutput.state", "xoutput.state_b"))

    def test_no_latch(self):
        text = ".subckt column_slice a b\nxother q q_b dout vdd vss inverter\n.ends\n"
        with self.assertRaises(model.SimulationError):
            model.output_latch_nodes(text)

    def test_start_word(self):
        # 0x81: bits 0 and 7 high, the rest low; dout follows state
        lines = model.latch_start("s", "sb", 0x81)
        self.assertEqual(len(lines), 8)
        self.assertEqual(lines[0], ".ic v(xmacro.xslice0.s)={vdd} v(xmacro.xslice0.sb)=0")
        self.assertEqual(lines[1], ".ic v(xmacro.xslice1.sb)={vdd} v(xmacro.xslice1.s)=0")
        self.assertEqual(lines[7], ".ic v(xmacro.xslice7.s)={vdd} v(xmacro.xslice7.sb)=0")


class NominalCopiesTest(unittest.TestCase):
    def test_brackets_and_widths(self):
        copies = {copy.name: copy for copy in model.nominal_copies()}
        low, high = copies["code16"].bracket
        self.assertAlmostEqual(low, -10 * MV)
        self.assertAlmostEqual(high, 10 * MV)
        self.assertAlmostEqual(copies["code16"].width, 10 / 18 * MV)
        # code 0: 5.6 mV a code predicts -89.6 mV, and a quarter of it widens the bracket
        low, high = copies["code0"].bracket
        self.assertAlmostEqual(low, -122.0 * MV)
        self.assertAlmostEqual(high, -57.2 * MV)
        self.assertAlmostEqual(copies["code0"].width, 1.8 * MV)
        self.assertTrue(copies["calibrating16"].calibrating)
        self.assertEqual(len(copies), 8)


class DrawCountTest(unittest.TestCase):
    def test_default_and_larger(self):
        self.assertEqual(model.draw_count({}), 12)
        self.assertEqual(model.draw_count({model.DRAWS_VARIABLE: "40"}), 40)

    def test_garbled_and_out_of_range(self):
        for text in ("", "forty", "4.5", "-40", "2", "201"):
            with self.assertRaises(model.SimulationError, msg=text):
                model.draw_count({model.DRAWS_VARIABLE: text})

    def test_copies(self):
        copies = model.mismatch_copies(40)
        self.assertEqual(len(copies), 40)
        self.assertEqual(copies[-1].name, "draw39")
        self.assertEqual(copies[0].code, 16)


if __name__ == "__main__":
    unittest.main()
