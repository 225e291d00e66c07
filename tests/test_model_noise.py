"""Tests of the sense amplifier noise estimate: log parsing, band and kT/C arithmetic, a stand-in through ngspice."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model_noise  # noqa: E402
from benches.model_noise import MeasurementError, SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.0
VDD = 1.2
WINDOW = 0.25e-9

# The stand-in slice: 0.2 mS from each line, 1 kohm of noise on na and on nb, so the split's
# input-referred density is sqrt(2 * 4kT/R) / gm, flat. Its lines take 20 and 30 fF to ground
# and 5 fF between them.
STAND_IN_DENSITY = math.sqrt(2 * 4 * BOLTZMANN * KELVIN / 1e3) / 0.2e-3
STAND_IN_LINES = (25e-15, 35e-15, 5e-15)


def log(name):
    return (CASES / name).read_text()


def split_by_matrix(c_dl, c_dlb, c_mutual, kelvin):
    inverse = np.linalg.inv(np.array([[c_dl, -c_mutual], [-c_mutual, c_dlb]]))
    return math.sqrt(BOLTZMANN * kelvin * (inverse[0, 0] + inverse[1, 1] - 2 * inverse[0, 1]))


def band_noise(density, window):
    """A flat density over the boxcar's band, less the part below the sweep."""
    return density * math.sqrt(1 / (2 * window) - model_noise.START)


class ArithmeticTest(unittest.TestCase):
    def test_kt_over_c(self):
        self.assertAlmostEqual(model_noise.kt_over_c(30e-15, 300) * 1e3, 0.3715, delta=0.0005)
        self.assertAlmostEqual(model_noise.kt_over_c(120e-15, 300) * 1e3, 0.3715 / 2, delta=0.0005)
        with self.assertRaises(MeasurementError):
            model_noise.kt_over_c(0.0, 300)

    def test_split_of_two_lines(self):
        # two uncoupled 30 fF lines add their kT/C, so the split is sqrt(2) times one line's
        noise, effective = model_noise.split_sampled_noise(30e-15, 30e-15, 0.0, 300)
        self.assertAlmostEqual(noise * 1e3, 0.3715 * math.sqrt(2), delta=0.0007)
        self.assertAlmostEqual(effective, 30e-15, delta=1e-19)

        # unequal lines with coupling, against the inverse of the capacitance matrix, both orders
        for lines in ((25e-15, 35e-15, 5e-15), (35e-15, 25e-15, 5e-15)):
            noise, _ = model_noise.split_sampled_noise(*lines, 300)
            self.assertAlmostEqual(noise, split_by_matrix(*lines, 300), delta=1e-9)
            self.assertAlmostEqual(noise * 1e3, 0.4936, delta=0.0005)

    def test_split_refuses_an_active_pair(self):
        with self.assertRaises(MeasurementError):
            model_noise.split_sampled_noise(10e-15, 10e-15, 12e-15, 300)
        with self.assertRaises(MeasurementError):
            model_noise.split_sampled_noise(-10e-15, 10e-15, 0.0, 300)

    def test_window_of_a_flat_density(self):
        # 10 nV/rtHz over 1/(2T): 0.447 mV for 0.25 ns and half that for 1 ns
        spectrum = [(model_noise.START * 10 ** (k / 10), 1e-8) for k in range(51)]
        for window, expected in ((0.25e-9, 0.4471), (1e-9, 0.2234)):
            noise = math.sqrt(model_noise.window_power(spectrum, window))
            self.assertAlmostEqual(noise * 1e3, expected, delta=0.0005)

    def test_window_weights_by_sinc_squared(self):
        # 10 nV/rtHz up to 10 GHz and nothing above: the window's sinc^2 summed on a fine grid
        spectrum = [(model_noise.START * 10 ** (k / 10), 1e-8 if k <= 40 else 1e-14) for k in range(51)]
        grid = np.linspace(model_noise.START, 1e10, 2_000_001)
        weight = np.sinc(grid * WINDOW) ** 2
        expected = math.sqrt(1e-16 * float(np.sum(0.5 * (weight[1:] + weight[:-1]) * np.diff(grid))))
        noise = math.sqrt(model_noise.window_power(spectrum, WINDOW))
        self.assertAlmostEqual(noise / expected, 1, delta=0.001)
        self.assertLess(noise * 1e3, 0.440)


class ParseTest(unittest.TestCase):
    def test_known_log(self):
        parsed = model_noise.parse_log(log("model_noise_known.log"))
        self.assertAlmostEqual(parsed["temp_c"], 26.85)
        self.assertEqual(len(parsed["spectrum"]), 51)
        self.assertEqual(parsed["spectrum"][0][0], 1e6)
        self.assertEqual(parsed["spectrum"][-1][0], 1e11)
        for _, density in parsed["spectrum"]:
            self.assertAlmostEqual(density, STAND_IN_DENSITY, delta=0.001 * STAND_IN_DENSITY)
        self.assertAlmostEqual(parsed["op"]["na"], 1.15)
        self.assertAlmostEqual(parsed["op"]["src"], 0.6)

        result = model_noise.figures(parsed, VDD, 26.85, WINDOW)
        self.assertAlmostEqual(result["pair_mv"], band_noise(STAND_IN_DENSITY, WINDOW) * 1e3, delta=0.005)
        self.assertAlmostEqual(result["density_nv_rthz"], STAND_IN_DENSITY * 1e9, delta=0.05)
        self.assertAlmostEqual(result["band_hz"], 2e9, delta=1)
        for key, value in zip(("c_dl_ff", "c_dlb_ff", "c_mutual_ff"), STAND_IN_LINES):
            self.assertAlmostEqual(result[key], value * 1e15, delta=0.01)
        dataline = split_by_matrix(*STAND_IN_LINES, KELVIN)
        self.assertAlmostEqual(result["dataline_mv"], dataline * 1e3, delta=0.001)
        self.assertAlmostEqual(result["noise_mv"], math.hypot(result["pair_mv"], result["dataline_mv"]), places=9)

    def test_garbled_row_fails(self):
        with self.assertRaisesRegex(MeasurementError, "unparsed line"):
            model_noise.parse_log(log("model_noise_garbled.log"))
        text = log("model_noise_known.log").replace("2.878175e-08", "nan", 1)
        with self.assertRaisesRegex(MeasurementError, "not a number"):
            model_noise.parse_log(text)

    def test_stopped_run_fails(self):
        text = log("model_noise_stopped.log")
        with self.assertRaisesRegex(MeasurementError, "no inoise_total"):
            model_noise.parse_log(text)
        with self.assertRaises(SimulationError):
            model_noise.check_reply(text, "running the noise deck")
        with self.assertRaisesRegex(MeasurementError, "no drive dlb section"):
            model_noise.parse_log(log("model_noise_known.log").split("@@noise drive dlb")[0])

    def test_total_in_volts_squared_fails(self):
        # a total that disagrees with the spectrum, as V^2 or one-sided against two-sided would
        known = log("model_noise_known.log")
        for total in ("8.283821e-05", "6.435812e-03", "1.287162e-02"):
            parsed = model_noise.parse_log(known.replace("inoise_total = 9.101543e-03", f"inoise_total = {total}"))
            with self.assertRaisesRegex(MeasurementError, "inoise_total"):
                model_noise.figures(parsed, VDD, 26.85, WINDOW)

    def test_short_spectrum_fails(self):
        text = log("model_noise_known.log").replace("50\t1.000000e+11\t2.878175e-08\t\n", "")
        parsed = model_noise.parse_log(text)
        with self.assertRaisesRegex(MeasurementError, "50 points, not 51"):
            model_noise.figures(parsed, VDD, 26.85, WINDOW)

    def test_wrong_temperature_fails(self):
        parsed = model_noise.parse_log(log("model_noise_known.log"))
        with self.assertRaisesRegex(MeasurementError, "not 25 C"):
            model_noise.figures(parsed, VDD, 25, WINDOW)

    def test_wrong_bias_fails(self):
        known = log("model_noise_known.log")
        cases = {"op_hold_b = 1.200000e+00": ("op_hold_b = 1.000000e-01", "pull-ups on"),
                 "op_isolate_b = 0.000000e+00": ("op_isolate_b = 1.200000e+00", "cut from d"),
                 "op_na = 1.150000e+00": ("op_na = 6.500000e-01", "na at 0.650"),
                 "op_src = 6.000000e-01": ("op_src = 1.100000e+00", "src at 1.100")}
        for old, (new, message) in cases.items():
            parsed = model_noise.parse_log(known.replace(old, new))
            with self.assertRaisesRegex(MeasurementError, message):
                model_noise.figures(parsed, VDD, 26.85, WINDOW)


class DeckTest(unittest.TestCase):
    def test_names_and_bias(self):
        text = model_noise.deck(Path("header.spice"), Path("netlist.spice"), VDD,
                                (CASES / "model_noise_slice.spice").read_text())
        self.assertIn("noise v(xslice.xsense_na,xslice.xsense_nb) vdl dec 10 1e+06 1e+11", text)
        self.assertIn("vfire fire 0 1.2\n", text)
        self.assertIn("vtrim4 trim4 0 1.2\n", text)
        self.assertIn("vtrim0 trim0 0 0\n", text)
        self.assertIn("noisy=0", text)
        self.assertNotIn("klu", text.lower())
        self.assertNotIn("vstate_r0", text)

    def test_schematic_names(self):
        self.assertEqual(model_noise.inner_nodes(".subckt sense_amp dl dlb\nXMpair_a na dl src vss\n")["na"],
                         "xslice.xsense.na")

    def test_klu_refused(self):
        with self.assertRaisesRegex(SimulationError, "klu"):
            model_noise.check_no_klu("* tt\n.options klu reltol=3e-4\n")


class StandInTest(unittest.TestCase):
    """The whole estimate through ngspice on a stand-in slice with a known answer."""

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            result = model_noise.estimate(CASES / "model_noise_header.spice", CASES / "model_noise_slice.spice",
                                          folder, VDD, 26.85)
            self.assertTrue((Path(folder) / "model_noise.log").is_file())
            self.assertIn("set num_threads=1", (Path(folder) / ".spiceinit").read_text())
        self.assertAlmostEqual(result["pair_mv"], band_noise(STAND_IN_DENSITY, WINDOW) * 1e3, delta=0.005)
        self.assertAlmostEqual(result["dataline_mv"], split_by_matrix(*STAND_IN_LINES, KELVIN) * 1e3, delta=0.001)
        self.assertAlmostEqual(result["noise_mv"], 1.378, delta=0.005)

    def test_wrong_bias_fails(self):
        # hold_b tied low: the node pull-ups would be on
        text = (CASES / "model_noise_slice.spice").read_text().replace("rhold xsense_hold_b fire", "rhold xsense_hold_b vss")
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "slice.spice"
            netlist.write_text(text)
            with self.assertRaisesRegex(MeasurementError, "pull-ups on"):
                model_noise.estimate(CASES / "model_noise_header.spice", netlist, Path(folder) / "run", VDD, 26.85)

    def test_failed_run_raises(self):
        # a netlist without the slice leaves ngspice nothing to simulate
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "slice.spice"
            netlist.write_text("* no slice\n.subckt column_slice a b\n.ends column_slice\n")
            with self.assertRaises((SimulationError, MeasurementError)):
                model_noise.estimate(CASES / "model_noise_header.spice", netlist, Path(folder) / "run", VDD, 26.85)


if __name__ == "__main__":
    unittest.main()
