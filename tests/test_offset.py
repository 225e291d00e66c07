"""Tests of the offset bench's reply parsing, trim code, bisection figures and run files."""

import contextlib
import io
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import offset  # noqa: E402
from benches.offset import MeasurementError, SimulationError, Trial  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MV = 1e-3
NS = 1e-9
VDD = 1.2


def reply(name):
    return (CASES / name).read_text()


class FakeBench:
    """Stands in for the transistors: dout is 1 above a flip split, seen through a source gain."""

    def __init__(self, flip, gain=0.072, split_at_zero=0.2 * MV, inverted=False):
        self.flip = flip
        self.gain = gain
        self.split_at_zero = split_at_zero
        self.inverted = inverted
        self.trials = []
        self.next_edge = 13

    def trial(self, request, gain, offset_guess):
        source = (request - offset_guess) / gain
        split = self.gain * source + self.split_at_zero
        decision = (split > self.flip) != self.inverted
        trial = Trial(self.next_edge, request, source, split, decision)
        self.next_edge += 1
        self.trials.append(trial)
        return trial


def quiet_search(bench, bracket, guess=offset.SPLIT_GAIN, resolution=offset.TRIMMED_RESOLUTION, whole=None):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        result = offset.search(bench, "trimmed", bracket, guess, resolution, whole)
    return result, printed.getvalue()


# Levels and codes

class CodeTest(unittest.TestCase):
    def test_code_bit_order(self):
        self.assertEqual(offset.code_of([VDD, VDD, 0.0, 0.0, 0.0], VDD), 3)
        self.assertEqual(offset.code_of([0.0, 0.0, 0.0, 0.0, VDD], VDD), 16)
        self.assertEqual(offset.code_of([0.0, VDD, 0.0, VDD, VDD], VDD), 26)

    def test_code_with_an_undefined_bit(self):
        with self.assertRaisesRegex(MeasurementError, r"trim\[2\] sits at 0.55"):
            offset.code_of([0.0, 0.0, 0.55, 0.0, VDD], VDD)

    def test_code_needs_five_bits(self):
        with self.assertRaisesRegex(MeasurementError, "five bits, got 4"):
            offset.code_of([0.0] * 4, VDD)


# Figures from trials

def trials(pairs):
    return [Trial(13 + k, split, split, split, decision) for k, (split, decision) in enumerate(pairs)]


class OffsetOfTest(unittest.TestCase):
    def test_positive_offset(self):
        value, width = offset.offset_of(
            trials([(-10 * MV, False), (10 * MV, True), (2.95 * MV, False), (3.05 * MV, True)]), 0.1 * MV)
        self.assertAlmostEqual(value / MV, 3.0, places=9)
        self.assertAlmostEqual(width / MV, 0.1, places=9)

    def test_negative_offset(self):
        value, _ = offset.offset_of(
            trials([(-10 * MV, False), (10 * MV, True), (-2.95 * MV, True), (-3.05 * MV, False)]), 0.1 * MV)
        self.assertAlmostEqual(value / MV, -3.0, places=9)

    def test_last_trial_on_each_side_wins(self):
        ones_last = trials([(-5 * MV, False), (5 * MV, True), (1.0 * MV, False), (1.2 * MV, True)])
        zeros_last = trials([(-5 * MV, False), (5 * MV, True), (1.2 * MV, True), (1.0 * MV, False)])
        self.assertAlmostEqual(offset.offset_of(ones_last, 0.1 * MV)[0] / MV, 1.1, places=9)
        self.assertAlmostEqual(offset.offset_of(zeros_last, 0.1 * MV)[0] / MV, 1.1, places=9)

    def test_one_sided_trials(self):
        with self.assertRaisesRegex(MeasurementError, "never decided both ways"):
            offset.offset_of(trials([(-5 * MV, True), (5 * MV, True)]), 0.1 * MV)

    def test_not_monotonic(self):
        with self.assertRaisesRegex(MeasurementError, r"not monotonic.*0 at \+2.000 mV, 1 at \+1.000 mV"):
            offset.offset_of(trials([(-5 * MV, False), (5 * MV, True), (1 * MV, True), (2 * MV, False)]),
                             0.1 * MV)


class FitGainTest(unittest.TestCase):
    def test_guess_before_any_trial(self):
        self.assertEqual(offset.fit_gain([], 0.07), (0.07, 0.0))

    def test_one_trial(self):
        gain, split_at_zero = offset.fit_gain([Trial(13, 0, 0.2, 0.015, False)], 0.07)
        self.assertAlmostEqual(gain, 0.075)
        self.assertEqual(split_at_zero, 0.0)

    def test_line_through_trials(self):
        points = [Trial(13 + k, 0, u, 0.072 * u - 0.3 * MV, False) for k, u in enumerate([-0.2, 0.2, 0.05])]
        gain, split_at_zero = offset.fit_gain(points, 0.07)
        self.assertAlmostEqual(gain, 0.072, places=12)
        self.assertAlmostEqual(split_at_zero / MV, -0.3, places=9)

    def test_split_against_the_source(self):
        points = [Trial(13, 0, -0.2, 0.01, False), Trial(14, 0, 0.2, -0.01, True)]
        with self.assertRaisesRegex(MeasurementError, "does not follow the source"):
            offset.fit_gain(points, 0.07)


class SearchTest(unittest.TestCase):
    def test_positive_offset(self):
        bench = FakeBench(flip=3.0 * MV)
        value, printed = quiet_search(bench, (-12.7 * MV, 12.7 * MV))
        self.assertAlmostEqual(value / MV, 3.0, delta=0.05)
        self.assertEqual(len(bench.trials), 9)
        self.assertIn("edge 13: source", printed)

    def test_negative_offset(self):
        value, _ = quiet_search(FakeBench(flip=-3.0 * MV), (-12.7 * MV, 12.7 * MV))
        self.assertAlmostEqual(value / MV, -3.0, delta=0.1)

    def test_splits_not_requests(self):
        # The first trials use a guessed gain half the true one, so requests and splits differ.
        value, _ = quiet_search(FakeBench(flip=-21.4 * MV, gain=0.035, split_at_zero=-1 * MV),
                                (-51.1 * MV, 51.1 * MV), guess=0.07)
        self.assertAlmostEqual(value / MV, -21.4, delta=0.1)

    def test_bracket_without_flip(self):
        bench = FakeBench(flip=20 * MV)
        value, printed = quiet_search(bench, (-12.7 * MV, 12.7 * MV))
        self.assertIsNone(value)
        self.assertIn("trimmed: no figure, both bracket ends decide False", printed)
        self.assertEqual(len(bench.trials), 11)
        self.assertEqual([trial.request for trial in bench.trials[-2:]], [12.7 * MV, -12.7 * MV])

    def test_flip_next_to_an_end(self):
        for flip in (-12.68, 12.68):
            bench = FakeBench(flip=flip * MV)
            value, _ = quiet_search(bench, (-12.7 * MV, 12.7 * MV))
            self.assertAlmostEqual(value / MV, flip, delta=0.05)
            self.assertEqual(len(bench.trials), 10)
            self.assertEqual(abs(bench.trials[-1].request), 12.7 * MV)

    def test_inverted_sense(self):
        with self.assertRaisesRegex(MeasurementError, "sense is inverted"):
            quiet_search(FakeBench(flip=1 * MV, inverted=True), (-12.7 * MV, 12.7 * MV))

    def test_untrimmed_beyond_the_trim_range(self):
        # a draw past the trim range still gives its untrimmed figure, either sign
        for flip in (-80.3, 80.3):
            value, _ = quiet_search(FakeBench(flip=flip * MV), offset.UNTRIMMED_BRACKET,
                                    resolution=offset.UNTRIMMED_RESOLUTION)
            self.assertAlmostEqual(value / MV, flip, delta=0.2)

    def test_untrimmed_resolution(self):
        bench = FakeBench(flip=-21.4 * MV)
        value, printed = quiet_search(bench, offset.UNTRIMMED_BRACKET, resolution=offset.UNTRIMMED_RESOLUTION)
        self.assertAlmostEqual(value / MV, -21.4, delta=0.2)
        self.assertEqual(len(bench.trials), 10)
        low, high = [float(x) for x in re.findall(r"between ([-+\d.]+) and ([-+\d.]+) mV", printed)[0]]
        self.assertLessEqual(high - low, 0.4)
        self.assertGreater(high - low, 0.1)

    def test_bracket_on_measured_splits(self):
        # The split lands 30 uV below each request, so the bracket ends on splits, not requests.
        decisions = []

        def decide(request):
            split = request - 0.03 * MV
            decisions.append(split)
            return split > 1.0 * MV, split

        offset.bisect_within(decide, -12.7 * MV, 12.7 * MV, 0.075 * MV)
        ones = [split for split in decisions if split > 1.0 * MV]
        zeros = [split for split in decisions if split <= 1.0 * MV]
        self.assertLessEqual(min(ones) - max(zeros), 0.075 * MV)
        self.assertGreater(min(ones) - max(zeros), 0.0)

    def test_no_bracket_within_the_trials(self):
        # splits that stay 5 mV from the flip whatever the request
        def decide(request):
            return request > 0, 5 * MV if request > 0 else -5 * MV

        with self.assertRaisesRegex(MeasurementError, "no bracket within 0.075 mV after 13 trials"):
            offset.bisect_within(decide, -12.7 * MV, 12.7 * MV, 0.075 * MV)

    def test_trial_counts(self):
        self.assertEqual(offset.trials_needed(*offset.TRIMMED_BRACKET, offset.TRIMMED_RESOLUTION / 2), 11)
        self.assertEqual(offset.trials_needed(*offset.UNTRIMMED_BRACKET, offset.UNTRIMMED_RESOLUTION / 2), 12)
        self.assertEqual(offset.trials_needed(*offset.UNTRIMMED_BRACKET, 0.05 * MV), 14)
        self.assertEqual(offset.trials_needed(0, 2 * offset.UNTRIMMED_WINDOW, offset.UNTRIMMED_RESOLUTION / 2), 9)
        self.assertEqual(offset.last_edge(), 45)

    def test_untrimmed_window(self):
        for code, trimmed, expected in ((11, 1.563 * MV, (16.763, 42.363)), (30, -4.49 * MV, (-95.69, -70.09)),
                                        (0, None, (76.8, 102.2)), (31, None, (-96.8, -71.2))):
            window = offset.untrimmed_window(code, trimmed)
            self.assertEqual([round(end / MV, 3) for end in window], list(expected))

    def test_untrimmed_from_its_window(self):
        bench = FakeBench(flip=29.4 * MV)
        value, printed = quiet_search(bench, offset.untrimmed_window(11, 1.563 * MV), guess=0.072,
                                      resolution=offset.UNTRIMMED_RESOLUTION, whole=offset.UNTRIMMED_BRACKET)
        self.assertAlmostEqual(value / MV, 29.4, delta=0.2)
        self.assertEqual(len(bench.trials), 7)
        self.assertNotIn("no flip", printed)

    def test_untrimmed_beyond_its_window(self):
        for flip, beyond in ((60.0, "+42.4 to +102.2"), (5.0, "-102.2 to +16.8")):
            bench = FakeBench(flip=flip * MV)
            value, printed = quiet_search(bench, offset.untrimmed_window(11, 1.563 * MV), guess=0.072,
                                          resolution=offset.UNTRIMMED_RESOLUTION, whole=offset.UNTRIMMED_BRACKET)
            self.assertAlmostEqual(value / MV, flip, delta=0.2)
            self.assertIn("trimmed: no flip in this bracket", printed)
            self.assertIn(f"search from {beyond} mV", printed)
            self.assertLessEqual(len(bench.trials), 7 + 2 + 12)

    def test_untrimmed_beyond_the_whole_bracket(self):
        bench = FakeBench(flip=120 * MV)
        value, printed = quiet_search(bench, offset.untrimmed_window(11, 1.563 * MV), guess=0.072,
                                      resolution=offset.UNTRIMMED_RESOLUTION, whole=offset.UNTRIMMED_BRACKET)
        self.assertIsNone(value)
        self.assertIn("no figure, both bracket ends decide False", printed)
        self.assertEqual(bench.trials[-1].request, 42.363 * MV)


class ChargePlanTest(unittest.TestCase):
    def test_cycles_that_fire(self):
        self.assertEqual([edge for edge in range(16) if offset.fires(edge)], [3, 5, 7, 9, 11, 12, 13, 14, 15])

    def test_ramp_tight_and_reset_cycles_loose(self):
        plan = [(round(end / NS, 6), tight) for end, tight in offset.charge_plan(0.0, 23 * NS)]
        self.assertEqual(plan, [(4.5, True), (23.0, False)])
        self.assertEqual(offset.charge_plan(2 * NS, 3 * NS), [(3 * NS, True)])

    def test_calibration(self):
        plan = [(round(end / NS, 6), tight) for end, tight in offset.charge_plan(23 * NS, 133 * NS)]
        expected = []
        for edge in (3, 5, 7, 9, 11, 12):
            expected += [(5 + 10 * edge - 0.5, False), (5 + 10 * edge + 4.5, True)]
        self.assertEqual(plan, expected + [(133.0, False)])

    def test_trial(self):
        plan = [(round(end / NS, 6), tight) for end, tight in offset.charge_plan(133 * NS, 143 * NS)]
        self.assertEqual(plan, [(134.5, False), (139.5, True), (143.0, False)])

    def test_run_inside_a_window(self):
        self.assertEqual(offset.charge_plan(136 * NS, 138 * NS), [(138 * NS, True)])

    def test_run_that_goes_nowhere(self):
        with self.assertRaisesRegex(SimulationError, "from 143.00 to 143.00 ns goes nowhere"):
            offset.charge_plan(143 * NS, 143 * NS)


class FakeSpice:
    def __init__(self):
        self.sent = []

    def send(self, commands):
        self.sent.append(commands.splitlines())
        return "condition met: stop when time > ...\n"


class RunToTest(unittest.TestCase):
    def test_tolerance_set_for_each_piece(self):
        spice = FakeSpice()
        bench = offset.Bench(spice, VDD)
        bench.run_to(23 * NS)
        bench.run_to(43 * NS, ["alter vsource_rst_n dc = 1.2"])
        self.assertEqual(spice.sent[:2], [
            ["delete all", "option chgtol=1e-16", "stop when time > 4.5000n", "set xtrtol=7", "run"],
            ["delete all", "option chgtol=1e-14", "stop when time > 23.0000n", "resume"]])
        self.assertEqual(spice.sent[2:], [
            ["delete all", "alter vsource_rst_n dc = 1.2", "option chgtol=1e-14", "stop when time > 34.5000n",
             "resume"],
            ["delete all", "option chgtol=1e-16", "stop when time > 39.5000n", "resume"],
            ["delete all", "option chgtol=1e-14", "stop when time > 43.0000n", "resume"]])
        self.assertEqual(bench.time, 43 * NS)

    def test_mode_bench_fires_in_any_cycle(self):
        from benches.offset_modes import ModeBench

        spice = FakeSpice()
        ModeBench(spice, VDD).run_to(23 * NS)
        self.assertEqual([sent[1:3] for sent in spice.sent], [
            ["option chgtol=1e-16", "stop when time > 4.5000n"], ["option chgtol=1e-16", "stop when time > 9.5000n"],
            ["option chgtol=1e-14", "stop when time > 14.5000n"], ["option chgtol=1e-16", "stop when time > 19.5000n"],
            ["option chgtol=1e-14", "stop when time > 23.0000n"]])


class EngineTextTest(unittest.TestCase):
    def test_keeps_the_loaded_buffers(self):
        text = offset.engine_text(reply("offset_engine.inc"), Path("/project"))
        self.assertIn('sim_args=["/project/build/rtl/bukcal_calibration.vvp"]', text)
        for name in offset.ENGINE_BUFFERS:
            self.assertIn(f"xbuffer_{name} ", text)
        self.assertNotIn("xbuffer_trim5 ", text)
        self.assertNotIn("xbuffer_trim39 ", text)
        self.assertIn("aoutputs", text)

    def test_missing_buffer(self):
        text = reply("offset_engine.inc").replace("xbuffer_trim3 ", "xbuffer_spare ")
        with self.assertRaisesRegex(SimulationError, "no buffer for trim3"):
            offset.engine_text(text, Path("/project"))


class EnvironmentTest(unittest.TestCase):
    def test_missing_variables(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_CORNER": "tt"}, clear=True):
            with self.assertRaisesRegex(SimulationError, "SIGNOFF_VDD, .*SIGNOFF_HEADER.* not set"):
                offset.environment()

    def test_supply_not_a_number(self):
        variables = {name: "x" for name in ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                                             "SIGNOFF_NETLIST", "PDK_ROOT"]}
        variables["SIGNOFF_VDD"] = "1.2V"
        with mock.patch.dict(os.environ, variables, clear=True):
            with self.assertRaisesRegex(SimulationError, "SIGNOFF_VDD is '1.2V', not a number"):
                offset.environment()

    def test_slice_view(self):
        extracted = "* column_slice, extracted by Magic\n.subckt column_slice bl0 blb0\nX0 a b c d m\n.ends\n"
        schematic = ".subckt column_slice bl0 blb0\nxsense dl dlb sense_amp\n.ends\n"
        self.assertEqual(offset.slice_view(extracted), "extracted layout")
        self.assertEqual(offset.slice_view(schematic), "schematic")
        self.assertEqual(offset.slice_view(".subckt sense_amp dl dlb\n.ends\n"),
                         "schematic of spice/column_slice.sp")

    def test_other_slices_follow_the_view(self):
        self.assertEqual(offset.other_slices("extracted layout")["fire"], "141f")
        self.assertEqual(offset.other_slices("schematic")["fire"], "69f")
        self.assertEqual(offset.other_slices("schematic of spice/column_slice.sp")["fire"], "69f")
        self.assertEqual(set(offset.other_slices("schematic")), set(offset.other_slices("extracted layout")))

    def test_netlist_cells_are_not_included_twice(self):
        sources = offset.cell_sources(reply("offset_netlist.spice"))
        self.assertNotIn("build/cells/sense_amp.spice", sources)
        self.assertNotIn("spice/column_slice.sp", sources)
        self.assertIn("build/cells/bitcell.spice", sources)
        self.assertIn("spice/control.sp", sources)
        self.assertEqual(len(sources), len(offset.LEAF_CELLS))


class BuiltTest(unittest.TestCase):
    def test_product_older_than_source(self):
        with tempfile.TemporaryDirectory() as folder:
            product, source = Path(folder) / "cell.spice", Path(folder) / "cell.sch"
            product.write_text("")
            source.write_text("")
            os.utime(product, (1000, 1000))
            os.utime(source, (2000, 2000))
            with self.assertRaisesRegex(SimulationError, "cell.spice is older than .*cell.sch; run make"):
                offset.check_built(product, [source])
            os.utime(product, (3000, 3000))
            offset.check_built(product, [source])

    def test_missing_product(self):
        with self.assertRaisesRegex(SimulationError, "does not exist; run make"):
            offset.check_built(CASES / "offset_absent.vvp", [])


class MainTest(unittest.TestCase):
    """One run a sample: its figures when it ends, and a failure when ngspice stops."""

    def run_main(self, outcome):
        calls = []

        def fake_measure(env, log):
            calls.append(env["dir"])
            if isinstance(outcome, Exception):
                raise outcome
            return outcome

        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            netlist.write_text("* column_slice, extracted by Magic\n.subckt column_slice a\n.ends\n")
            env = {"corner": "ff_hot", "vdd": 1.32, "temp": "85", "sample": "seed 1", "dir": folder,
                   "netlist": str(netlist)}
            out, err = io.StringIO(), io.StringIO()
            with mock.patch.object(offset, "environment", return_value=env), \
                    mock.patch.object(offset, "write_run_files") as write, \
                    mock.patch.object(offset, "measure_sample", side_effect=fake_measure), \
                    contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                try:
                    code = offset.main()
                except SimulationError as error:
                    code = error
        self.assertEqual(write.call_count, 1)
        return code, calls, out.getvalue(), err.getvalue()

    def test_figures_of_a_run_that_ended(self):
        code, calls, out, _ = self.run_main((["code = 18", "trimmed_mv = 0.621", "untrimmed_mv = -12.763"], [], 38))
        self.assertEqual(code, 0)
        self.assertEqual(len(calls), 1)
        self.assertIn("trimmed_mv = 0.621\nuntrimmed_mv = -12.763\n", out)
        self.assertIn("simulated 38 clock cycles", out)

    def test_numerical_stop_fails_the_sample(self):
        stop = SimulationError("ngspice failed while running to 213.00 ns: doAnalyses: TRAN:  Timestep too small")
        code, calls, out, _ = self.run_main(stop)
        self.assertIs(code, stop)
        self.assertEqual(len(calls), 1)
        self.assertNotIn("code =", out)

    def test_missing_figure_fails(self):
        code, _, out, err = self.run_main((["code = 18", "trimmed_mv = 0.621"], ["untrimmed_mv"], 38))
        self.assertEqual(code, 1)
        self.assertIn("no untrimmed_mv", err)



class DeckTest(unittest.TestCase):
    def test_one_set_of_options_before_the_transient(self):
        env = {"pdk_root": "/pdk", "header": "/run/header.spice", "netlist": str(CASES / "offset_netlist.spice")}
        lines = offset.deck(env, Path("/run/engine.inc"), []).splitlines()
        options = [k for k, line in enumerate(lines) if line.lower().startswith(".option")]
        self.assertEqual(len(options), 1)
        self.assertEqual(lines[options[0]], offset.OPTIONS)
        self.assertTrue(lines[options[0] + 1].startswith(".tran 0.5n "))
        self.assertNotIn("chgtol", offset.OPTIONS)

    def test_tight_setting_undoes_the_loose_one(self):
        names = lambda setting: [item.split("=")[0] for item in setting.split()]
        self.assertEqual(names(offset.TIGHT), names(offset.LOOSE))
        self.assertEqual(offset.TIGHT, "chgtol=1e-16")


if __name__ == "__main__":
    unittest.main()
