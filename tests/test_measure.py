"""Tests of the waveform reader and the bench measurements."""

import unittest
from pathlib import Path

import numpy as np

from tools import measure, waveform
from tools.measure import BracketError, MeasurementError
from tools.waveform import WaveformError

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
PS = 1e-12
VDD = 1.2
PERIOD = 10 * NS


def grid(stop, breaks=()):
    """Uneven time points up to stop, with the given breakpoints among them."""
    steps = np.tile([7 * PS, 13 * PS], int(stop / (20 * PS)) + 1)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.union1d(t[t < stop], np.asarray(breaks, dtype=float))
    return t[(t >= 0) & (t <= stop)]


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


def step(t, start_level, end_level, middle, ramp):
    return pwl(t, [(0.0, start_level), (middle - ramp / 2, start_level),
                   (middle + ramp / 2, end_level), (1.0, end_level)])


# Waveform files

class LoadTest(unittest.TestCase):
    def test_reads_ngspice_columns(self):
        wave = waveform.load(CASES / "measure_wrdata.dat")
        self.assertEqual(wave.names, ("time", "v(clk)", "v(dout0)", "i(vdd_macro)"))
        np.testing.assert_allclose(wave.time, [0.0, 1 * NS, 2 * NS, 3 * NS])
        np.testing.assert_allclose(wave["v(clk)"], [0.0, 0.6, 1.2, 1.2])
        np.testing.assert_allclose(wave["i(vdd_macro)"], [-1e-4, -2e-3, -3e-4, -1e-4])

    def test_bare_name_is_the_voltage(self):
        wave = waveform.load(CASES / "measure_wrdata.dat")
        np.testing.assert_array_equal(wave["dout0"], wave["v(dout0)"])
        np.testing.assert_allclose(wave["dout0"], [1.2, 1.2, 0.6, 0.0])
        self.assertIn("DOUT0", wave)
        self.assertNotIn("vdd_macro", wave)

    def test_columns_feed_crossings(self):
        wave = waveform.load(CASES / "measure_wrdata.dat")
        self.assertAlmostEqual(waveform.first_crossing(
            wave.time, wave["clk"], 0.3, "rise", 0.0) / NS, 0.5, places=9)
        self.assertAlmostEqual(waveform.first_crossing(
            wave.time, wave["dout0"], 0.3, "fall", 0.0) / NS, 2.5, places=9)

    def test_absent_column(self):
        wave = waveform.load(CASES / "measure_wrdata.dat")
        with self.assertRaisesRegex(WaveformError, r"measure_wrdata\.dat: no column 'dout9'"):
            wave["dout9"]
        with self.assertRaisesRegex(WaveformError, r"measure_wrdata\.dat: no column 'v\(dout9\)'"):
            waveform.load(CASES / "measure_wrdata.dat", columns=["v(clk)", "v(dout9)"])

    def assert_fails(self, name, problem):
        with self.assertRaises(WaveformError) as caught:
            waveform.load(CASES / name)
        message = str(caught.exception)
        self.assertIn(name, message)
        self.assertRegex(message, problem)

    def test_missing_file(self):
        self.assert_fails("measure_absent.dat", "file not found")

    def test_empty_file(self):
        self.assert_fails("measure_empty.dat", "empty file")

    def test_missing_header(self):
        self.assert_fails("measure_no_header.dat", "no header line")

    def test_first_column_not_time(self):
        self.assert_fails("measure_no_time.dat", r"first column is 'v\(clk\)', not time")

    def test_non_numeric_value(self):
        self.assert_fails("measure_non_numeric.dat", r"line 3: '1\.2000O000e\+00' is not a number")

    def test_ragged_row(self):
        self.assert_fails("measure_ragged.dat", "line 4 has 3 values for 4 columns")

    def test_time_not_increasing(self):
        self.assert_fails("measure_time_backwards.dat", "time does not increase at line 5")

    def test_header_without_rows(self):
        self.assert_fails("measure_header_only.dat", "fewer than two data rows")

    def test_duplicate_column(self):
        self.assert_fails("measure_duplicate.dat", "'dout0' appears twice")

    def test_value_not_finite(self):
        self.assert_fails("measure_not_finite.dat", "line 3: value is not finite")


# Crossings and interpolation

class CrossingTest(unittest.TestCase):
    t = np.array([0, 1, 3, 6, 7, 10]) * NS
    v = np.array([0, 0, 1.2, 1.2, 0, 0])

    def test_rise_and_fall_at_half(self):
        np.testing.assert_allclose(waveform.crossings(self.t, self.v, 0.6, "rise") / NS, [2.0])
        np.testing.assert_allclose(waveform.crossings(self.t, self.v, 0.6, "fall") / NS, [6.5])
        np.testing.assert_allclose(
            waveform.crossings(self.t, self.v, 0.6, "either") / NS, [2.0, 6.5])

    def test_level_moves_crossings(self):
        np.testing.assert_allclose(waveform.crossings(self.t, self.v, 0.3, "rise") / NS, [1.5])
        np.testing.assert_allclose(waveform.crossings(self.t, self.v, 0.3, "fall") / NS, [6.75])

    def test_sample_on_level_counts_once(self):
        t = np.array([0.0, 1.0, 2.0, 3.0])
        self.assertEqual(list(waveform.crossings(t, [0.0, 0.6, 1.2, 1.2], 0.6, "rise")), [1.0])
        self.assertEqual(list(waveform.crossings(t, [1.2, 0.6, 0.6, 0.0], 0.6, "fall")), [1.0])

    def test_first_crossing_in_window(self):
        t = np.arange(0, 31) * NS
        v = np.where((np.arange(31) // 5) % 2 == 1, 1.2, 0.0)
        self.assertAlmostEqual(waveform.first_crossing(t, v, 0.6, "rise", 0.0) / NS, 4.5)
        self.assertAlmostEqual(waveform.first_crossing(t, v, 0.6, "rise", 5 * NS) / NS, 14.5)
        self.assertAlmostEqual(waveform.first_crossing(t, v, 0.6, "fall", 0.0) / NS, 9.5)
        self.assertIsNone(waveform.first_crossing(t, v, 0.6, "rise", 5 * NS, 14.5 * NS))
        self.assertAlmostEqual(
            waveform.first_crossing(t, v, 0.6, "rise", 14.5 * NS, 14.6 * NS) / NS, 14.5)
        self.assertIsNone(waveform.first_crossing(t, v, 0.6, "rise", 25 * NS))

    def test_value_at(self):
        self.assertAlmostEqual(waveform.value_at(self.t, self.v, 2.5 * NS), 0.9)
        self.assertAlmostEqual(waveform.value_at(self.t, self.v, 6.25 * NS), 0.9)
        self.assertEqual(waveform.value_at(self.t, self.v, 10 * NS), 0.0)
        with self.assertRaisesRegex(WaveformError, "outside the record"):
            waveform.value_at(self.t, self.v, 10.001 * NS)
        with self.assertRaisesRegex(WaveformError, "outside the record"):
            waveform.value_at(self.t, self.v, -1 * PS)

    def test_bad_traces(self):
        with self.assertRaisesRegex(WaveformError, "edge must be one of"):
            waveform.crossings(self.t, self.v, 0.6, "up")
        with self.assertRaisesRegex(WaveformError, "time has 6 points but the trace has 5"):
            waveform.crossings(self.t, self.v[:-1], 0.6, "rise")
        with self.assertRaisesRegex(WaveformError, "time does not increase"):
            waveform.crossings(self.t[::-1], self.v, 0.6, "rise")
        with self.assertRaisesRegex(WaveformError, "not finite"):
            waveform.crossings(self.t, np.where(self.v > 1, np.nan, self.v), 0.6, "rise")


# Read access

def read_bench(delays, first=0x5A, second=0xA5, clock_edges=(2 * NS, 12 * NS)):
    """clk rising at 2 and 12 ns, dout toggling between two words, each bit at its own delay."""
    stop = 25 * NS
    t = grid(stop)
    points = [(0.0, 0.0)]
    for edge in clock_edges:
        points += [(edge, 0.0), (edge + 100 * PS, VDD),
                   (edge + 5 * NS, VDD), (edge + 5 * NS + 100 * PS, 0.0)]
    clk = pwl(t, points + [(stop, 0.0)])

    douts = []
    for bit in range(8):
        words = [first, second, first]
        levels = [VDD * ((word >> bit) & 1) for word in words]
        points = [(0.0, levels[0])]
        for number, edge in enumerate(clock_edges):
            middle = edge + 50 * PS + delays[number][bit]
            points += [(middle - 100 * PS, levels[number]), (middle + 100 * PS, levels[number + 1])]
        douts.append(pwl(t, points + [(stop, levels[len(clock_edges)])]))
    return t, clk, douts


def delays(default, slow_bit=None, slow=None):
    values = [default] * 8
    if slow_bit is not None:
        values[slow_bit] = slow
    return values


READS = [(1 * NS, 0xA5, 0x5A), (11 * NS, 0x5A, 0xA5)]


class ReadAccessTest(unittest.TestCase):
    def test_slow_read_first(self):
        t, clk, douts = read_bench([delays(1.0 * NS, 6, 1.4 * NS), delays(0.8 * NS, 1, 1.1 * NS)])
        worst, times = measure.read_access(t, clk, douts, READS, VDD, PERIOD)
        self.assertAlmostEqual(worst / NS, 1.4, places=6)
        np.testing.assert_allclose(np.array(times) / NS, [1.4, 1.1], atol=1e-6)

    def test_slow_read_second(self):
        t, clk, douts = read_bench([delays(1.1 * NS), delays(0.9 * NS, 4, 1.6 * NS)])
        worst, times = measure.read_access(t, clk, douts, READS, VDD, PERIOD)
        self.assertAlmostEqual(worst / NS, 1.6, places=6)
        np.testing.assert_allclose(np.array(times) / NS, [1.1, 1.6], atol=1e-6)

    def test_at_low_supply(self):
        t, clk, douts = read_bench([delays(1.0 * NS, 0, 1.3 * NS), delays(1.2 * NS)])
        scale = 1.08 / VDD
        worst, times = measure.read_access(
            t, clk * scale, [dout * scale for dout in douts], READS, 1.08, PERIOD)
        self.assertAlmostEqual(worst / NS, 1.3, places=6)
        np.testing.assert_allclose(np.array(times) / NS, [1.3, 1.2], atol=1e-6)

    def test_bit_that_does_not_toggle(self):
        t, clk, douts = read_bench([delays(1.0 * NS), delays(1.0 * NS)])
        with self.assertRaisesRegex(MeasurementError, "read 0 .*bit 0 does not toggle"):
            measure.read_access(t, clk, douts, [(1 * NS, 0xA5, 0x5B)], VDD, PERIOD)

    def test_stuck_bit(self):
        t, clk, douts = read_bench([delays(1.0 * NS), delays(1.0 * NS)])
        douts[3] = np.full_like(t, VDD)
        with self.assertRaisesRegex(MeasurementError, "read 0 .*dout3 does not fall through 50%"):
            measure.read_access(t, clk, douts, READS, VDD, PERIOD)

    def test_bit_after_the_next_edge(self):
        t, clk, douts = read_bench([delays(1.0 * NS, 2, 9.5 * NS), delays(1.0 * NS)],
                                   clock_edges=(2 * NS, 14 * NS))
        with self.assertRaisesRegex(MeasurementError, "dout2 does not rise through 50%"):
            measure.read_access(t, clk, douts, READS[:1], VDD, PERIOD)

    def test_dout_not_at_previous_word(self):
        t, clk, douts = read_bench([delays(1.0 * NS), delays(1.0 * NS)])
        with self.assertRaisesRegex(MeasurementError, "dout0 is not at 1 when clk rises"):
            measure.read_access(t, clk, douts, [(1 * NS, 0x5A, 0xA5)], VDD, PERIOD)

    def test_glitching_bit(self):
        t, clk, douts = read_bench([delays(1.0 * NS), delays(1.0 * NS)])
        douts[5] = pwl(t, [(0.0, 0.0), (2.9 * NS, 0.0), (3.1 * NS, VDD), (3.5 * NS, VDD),
                           (3.7 * NS, 0.0), (4.0 * NS, 0.0), (4.2 * NS, VDD), (25 * NS, VDD)])
        with self.assertRaisesRegex(MeasurementError, "dout5 crosses 50% again"):
            measure.read_access(t, clk, douts, READS[:1], VDD, PERIOD)

    def test_no_clock_edge(self):
        t, clk, douts = read_bench([delays(1.0 * NS), delays(1.0 * NS)])
        with self.assertRaisesRegex(MeasurementError, "clk does not rise"):
            measure.read_access(t, clk, douts, [(20 * NS, 0xA5, 0x5A)], VDD, PERIOD)

    def test_garbled_input(self):
        t, clk, douts = read_bench([delays(1.0 * NS), delays(1.0 * NS)])
        with self.assertRaisesRegex(MeasurementError, "no reads"):
            measure.read_access(t, clk, douts, [], VDD, PERIOD)
        with self.assertRaisesRegex(MeasurementError, "dout7: time has"):
            measure.read_access(t, clk, douts[:7] + [douts[7][:-1]], READS, VDD, PERIOD)
        with self.assertRaisesRegex(MeasurementError, "word 256 does not fit 8 bits"):
            measure.read_access(t, clk, douts, [(1 * NS, 0x100, 0x5A)], VDD, PERIOD)
        with self.assertRaisesRegex(MeasurementError, "period must be a positive number"):
            measure.read_access(t, clk, douts, READS, VDD, 0.0)


# Write time

WORD_LINE = [(0.0, 0.0), (5.0 * NS, 0.0), (5.1 * NS, VDD), (20 * NS, VDD)]


def node(t, start_level, end_level, begin, end):
    return pwl(t, [(0.0, start_level), (begin, start_level),
                   (end, end_level), (20 * NS, end_level)])


class WriteTimeTest(unittest.TestCase):
    t = grid(20 * NS)
    wl = pwl(t, WORD_LINE)

    def write(self, rising, falling, start=1 * NS, stop=10 * NS):
        return measure.write_time(self.t, self.wl, rising, falling, VDD, start, stop)

    def test_rising_node_later(self):
        q = node(self.t, 0.0, VDD, 5.1 * NS, 5.5 * NS)
        qb = node(self.t, VDD, 0.0, 5.05 * NS, 5.25 * NS)
        self.assertAlmostEqual(self.write(q, qb) / NS, 0.41, places=6)

    def test_falling_node_later(self):
        q = node(self.t, 0.0, VDD, 5.1 * NS, 5.3 * NS)
        qb = node(self.t, VDD, 0.0, 5.1 * NS, 5.7 * NS)
        self.assertAlmostEqual(self.write(q, qb) / NS, 0.59, places=6)

    def test_swapped_nodes_do_not_measure(self):
        q = node(self.t, 0.0, VDD, 5.1 * NS, 5.5 * NS)
        qb = node(self.t, VDD, 0.0, 5.05 * NS, 5.25 * NS)
        self.assertIsNone(self.write(qb, q))

    def test_rising_node_at_mid_rail(self):
        q = node(self.t, 0.5 * VDD, VDD, 5.1 * NS, 5.5 * NS)
        qb = node(self.t, VDD, 0.0, 5.05 * NS, 5.25 * NS)
        self.assertIsNone(self.write(q, qb))

    def test_falling_node_at_mid_rail(self):
        q = node(self.t, 0.0, VDD, 5.1 * NS, 5.5 * NS)
        qb = node(self.t, 0.5 * VDD, 0.0, 5.05 * NS, 5.25 * NS)
        self.assertIsNone(self.write(q, qb))

    def test_nodes_just_beyond_the_guard(self):
        q = node(self.t, 0.08 * VDD, VDD, 5.1 * NS, 5.5 * NS)
        qb = node(self.t, 0.92 * VDD, 0.0, 5.05 * NS, 5.25 * NS)
        rise = 5.1 + 0.4 * (0.9 - 0.08) / 0.92
        self.assertAlmostEqual(self.write(q, qb) / NS, rise - 5.05, places=6)

    def test_nodes_just_inside_the_guard(self):
        q = node(self.t, 0.12 * VDD, VDD, 5.1 * NS, 5.5 * NS)
        qb = node(self.t, 0.92 * VDD, 0.0, 5.05 * NS, 5.25 * NS)
        self.assertIsNone(self.write(q, qb))
        q = node(self.t, 0.08 * VDD, VDD, 5.1 * NS, 5.5 * NS)
        qb = node(self.t, 0.88 * VDD, 0.0, 5.05 * NS, 5.25 * NS)
        self.assertIsNone(self.write(q, qb))

    def test_node_that_never_arrives(self):
        q = node(self.t, 0.0, 0.85 * VDD, 5.1 * NS, 5.5 * NS)
        qb = node(self.t, VDD, 0.0, 5.05 * NS, 5.25 * NS)
        with self.assertRaisesRegex(MeasurementError, "rising node does not reach 90%"):
            self.write(q, qb)
        q = node(self.t, 0.0, VDD, 5.1 * NS, 5.5 * NS)
        qb = node(self.t, VDD, 0.0, 9.8 * NS, 10.2 * NS)
        with self.assertRaisesRegex(MeasurementError, "falling node does not reach 10%"):
            self.write(q, qb)

    def test_word_line_outside_window(self):
        q = node(self.t, 0.0, VDD, 5.1 * NS, 5.5 * NS)
        qb = node(self.t, VDD, 0.0, 5.05 * NS, 5.25 * NS)
        with self.assertRaisesRegex(MeasurementError, "word line does not rise"):
            self.write(q, qb, start=6 * NS)
        with self.assertRaisesRegex(MeasurementError, "word line does not rise"):
            self.write(q, qb, stop=5 * NS)
        with self.assertRaisesRegex(MeasurementError, "rising node: time has"):
            self.write(q[:-1], qb)


# Slowest of a cell's writes

TWO_WRITES = [(0.0, 0.0), (5.0 * NS, 0.0), (5.1 * NS, VDD), (10 * NS, VDD), (10.1 * NS, 0.0),
              (15.0 * NS, 0.0), (15.1 * NS, VDD), (30 * NS, VDD)]


class SlowestWriteTest(unittest.TestCase):
    t = grid(30 * NS)
    wl = pwl(t, TWO_WRITES)

    def cell(self, first, second):
        """q written 1 with its nodes done `first` after 5.1 ns, then 0 done `second` after 15.1 ns."""
        q = pwl(self.t, [(0.0, 0.0), (5.1 * NS, 0.0), (5.1 * NS + first, VDD), (15.1 * NS, VDD),
                         (15.1 * NS + second, 0.0), (30 * NS, 0.0)])
        return q, VDD - q

    def writes(self, q, q_b, values=(1, 0)):
        windows = [(1 * NS, 10 * NS), (11 * NS, 20 * NS)]
        return measure.slowest_write(self.t, self.wl, q, q_b, VDD,
                                     [(start, stop, value) for (start, stop), value in zip(windows, values)])

    def test_each_write_and_the_slowest(self):
        # The word line is at 50% at 5.05 and 15.05 ns; each node reaches its 90% or 10% point at
        # 0.9 of its ramp.
        q, q_b = self.cell(0.4 * NS, 0.2 * NS)
        worst, times = self.writes(q, q_b)
        self.assertAlmostEqual(times[0] / NS, 0.05 + 0.36, places=6)
        self.assertAlmostEqual(times[1] / NS, 0.05 + 0.18, places=6)
        self.assertAlmostEqual(worst / NS, 0.41, places=6)

    def test_slower_write_second(self):
        q, q_b = self.cell(0.2 * NS, 0.4 * NS)
        worst, times = self.writes(q, q_b)
        self.assertAlmostEqual(times[0] / NS, 0.23, places=6)
        self.assertAlmostEqual(worst / NS, 0.41, places=6)

    def test_values_swapped(self):
        # Written as 0 then 1, the cell holds the value it is written to, so neither write counts.
        q, q_b = self.cell(0.4 * NS, 0.2 * NS)
        worst, times = self.writes(q, q_b, values=(0, 1))
        self.assertIsNone(worst)
        self.assertEqual(times, [None, None])

    def test_one_write_from_the_wrong_value(self):
        q, q_b = self.cell(0.4 * NS, 0.2 * NS)
        q_b = q_b.copy()
        q_b[self.t < 5.1 * NS] = 0.5 * VDD
        worst, times = self.writes(q, q_b)
        self.assertIsNone(worst)
        self.assertIsNone(times[0])
        self.assertAlmostEqual(times[1] / NS, 0.23, places=6)

    def test_garbled_writes(self):
        q, q_b = self.cell(0.4 * NS, 0.2 * NS)
        with self.assertRaisesRegex(MeasurementError, "no writes"):
            measure.slowest_write(self.t, self.wl, q, q_b, VDD, [])
        with self.assertRaisesRegex(MeasurementError, "is not 0 or 1"):
            self.writes(q, q_b, values=(1, 2))
        with self.assertRaisesRegex(MeasurementError, "is not 0 or 1"):
            self.writes(q, q_b, values=(True, 0))
        with self.assertRaisesRegex(MeasurementError, "not \\(start, stop, value\\)"):
            measure.slowest_write(self.t, self.wl, q, q_b, VDD, [(1 * NS, 10 * NS)])
        with self.assertRaisesRegex(MeasurementError, "falling node: time has"):
            measure.slowest_write(self.t, self.wl, q, q_b[:-1], VDD, [(1 * NS, 10 * NS, 1)])


# Read energy

class ReadEnergyTest(unittest.TestCase):
    t = np.linspace(0, 20 * NS, 29)

    def test_constant_current_between_samples(self):
        current = np.full_like(self.t, -1e-3)
        mean, energies = measure.read_energy(self.t, current, VDD, [(0.25 * NS, 3.75 * NS)])
        self.assertAlmostEqual(mean / 1e-12, 3.5e-12 * VDD / 1e-12, places=9)
        self.assertEqual(len(energies), 1)

    def test_ramp_current_with_window_ends_between_samples(self):
        slope = 1e-3 / NS
        current = -slope * self.t
        mean, _ = measure.read_energy(self.t, current, 1.08, [(1.3 * NS, 4.7 * NS)])
        charge = slope * ((4.7 * NS) ** 2 - (1.3 * NS) ** 2) / 2
        self.assertAlmostEqual(mean / 1e-12, charge * 1.08 / 1e-12, places=9)

    def test_mean_and_order_of_windows(self):
        corners = [(0.0, 0.0), (2 * NS, 0.0), (2.5 * NS, -2e-3), (3 * NS, 0.0),
                   (12 * NS, 0.0), (12.5 * NS, -4e-3), (13 * NS, 0.0), (20 * NS, 0.0)]
        t = grid(20 * NS, [time for time, _ in corners])
        current = pwl(t, corners)
        first, second = (0.5 * NS, 10.5 * NS), (10.5 * NS, 20 * NS)
        mean, energies = measure.read_energy(t, current, VDD, [first, second])
        self.assertAlmostEqual(mean / 1e-12, 1.8, places=9)
        np.testing.assert_allclose(np.array(energies) / 1e-12, [1.2, 2.4])
        mean, energies = measure.read_energy(t, current, VDD, [second, first])
        self.assertAlmostEqual(mean / 1e-12, 1.8, places=9)
        np.testing.assert_allclose(np.array(energies) / 1e-12, [2.4, 1.2])

    def test_current_returned_to_the_supply_counts_against(self):
        corners = [(0.0, 0.0), (1 * NS, -2e-3), (2 * NS, 0.0),
                   (3 * NS, 1e-3), (4 * NS, 0.0), (10 * NS, 0.0)]
        t = grid(10 * NS, [time for time, _ in corners])
        current = pwl(t, corners)
        mean, _ = measure.read_energy(t, current, VDD, [(0.0, 10 * NS)])
        self.assertAlmostEqual(mean / 1e-12, 1.0 * VDD, places=9)

    def test_supply_that_takes_in_charge(self):
        current = np.full_like(self.t, 1e-3)
        with self.assertRaisesRegex(MeasurementError, "window 0 .*takes in .* sign"):
            measure.read_energy(self.t, current, VDD, [(0.0, 10 * NS)])

    def test_bad_windows(self):
        current = np.full_like(self.t, -1e-3)
        with self.assertRaisesRegex(MeasurementError, "outside the record"):
            measure.read_energy(self.t, current, VDD, [(15 * NS, 25 * NS)])
        with self.assertRaisesRegex(MeasurementError, "is empty"):
            measure.read_energy(self.t, current, VDD, [(5 * NS, 5 * NS)])
        with self.assertRaisesRegex(MeasurementError, "no energy windows"):
            measure.read_energy(self.t, current, VDD, [])
        with self.assertRaisesRegex(MeasurementError, "supply current: time has"):
            measure.read_energy(self.t, current[1:], VDD, [(0.0, 10 * NS)])


# Words on dout

def word_traces(t, levels):
    return [np.full_like(t, level) for level in levels]


class SampleWordTest(unittest.TestCase):
    t = np.array([0.0, 10 * NS])

    def test_bit_order(self):
        levels = [VDD * ((0x1D >> bit) & 1) for bit in range(8)]
        self.assertEqual(measure.sample_word(self.t, word_traces(self.t, levels), 5 * NS, VDD),
                         (0x1D, []))

    def test_thresholds(self):
        levels = [0.81 * VDD, 0.19 * VDD, 0.81 * VDD, 0.81 * VDD,
                  0.19 * VDD, 0.19 * VDD, 0.19 * VDD, 0.19 * VDD]
        self.assertEqual(measure.sample_word(self.t, word_traces(self.t, levels), 5 * NS, VDD),
                         (0x0D, []))

    def test_undefined_bits(self):
        levels = [0.0, 0.0, 0.79 * VDD, 0.0, 0.0, 0.21 * VDD, VDD, VDD]
        self.assertEqual(measure.sample_word(self.t, word_traces(self.t, levels), 5 * NS, VDD),
                         (None, [2, 5]))

    def test_interpolates_in_time(self):
        douts = [np.array([0.0, VDD])] + word_traces(self.t, [0.0] * 7)
        self.assertEqual(measure.sample_word(self.t, douts, 9 * NS, VDD), (1, []))
        self.assertEqual(measure.sample_word(self.t, douts, 1 * NS, VDD), (0, []))
        self.assertEqual(measure.sample_word(self.t, douts, 5 * NS, VDD), (None, [0]))

    def test_outside_record(self):
        with self.assertRaisesRegex(MeasurementError, "dout0: .*outside the record"):
            measure.sample_word(self.t, word_traces(self.t, [0.0] * 8), 11 * NS, VDD)


class CountErrorsTest(unittest.TestCase):
    def setUp(self):
        self.t = grid(20 * NS)
        self.douts = [step(self.t, VDD * ((0x3C >> bit) & 1), VDD * ((0xC3 >> bit) & 1),
                           10 * NS, 200 * PS) for bit in range(8)]

    def test_counts_bits(self):
        checks = [(5 * NS, 0x3C), (15 * NS, 0xC3)]
        self.assertEqual(measure.count_errors(self.t, self.douts, checks, VDD), (0, 2))
        checks = [(5 * NS, 0x3C), (15 * NS, 0xC2)]
        self.assertEqual(measure.count_errors(self.t, self.douts, checks, VDD), (1, 2))
        checks = [(5 * NS, 0xC3), (15 * NS, 0xC3)]
        self.assertEqual(measure.count_errors(self.t, self.douts, checks, VDD), (8, 2))

    def test_undefined_bits_are_errors(self):
        checks = [(10 * NS, 0x3C), (10 * NS, 0xC3), (15 * NS, 0xC3)]
        self.assertEqual(measure.count_errors(self.t, self.douts, checks, VDD), (16, 3))

    def test_bad_checks(self):
        with self.assertRaisesRegex(MeasurementError, "no words to compare"):
            measure.count_errors(self.t, self.douts, [], VDD)
        with self.assertRaisesRegex(MeasurementError, "word 300 does not fit 8 bits"):
            measure.count_errors(self.t, self.douts, [(5 * NS, 300)], VDD)


class CountUnknownTest(unittest.TestCase):
    def test_mid_band(self):
        values = [0.0, 0.29, 0.31, 0.6, 0.89, 0.91, 1.2]
        self.assertEqual(measure.count_unknown(values, VDD), 3)
        values = [0.28, 0.29, 0.8, 0.85]
        self.assertEqual(measure.count_unknown(values, 1.08), 3)
        self.assertEqual(measure.count_unknown(values, VDD), 2)

    def test_bad_values(self):
        with self.assertRaisesRegex(MeasurementError, "no values"):
            measure.count_unknown([], VDD)
        with self.assertRaisesRegex(MeasurementError, "not finite"):
            measure.count_unknown([0.0, float("nan")], VDD)


# Bisection

class Comparator:
    """A decision with a known threshold that counts its calls, as a simulation would run."""

    def __init__(self, threshold, one_below=True):
        self.threshold = threshold
        self.one_below = one_below
        self.calls = 0

    def __call__(self, split):
        self.calls += 1
        return (split < self.threshold) == self.one_below


class BisectTest(unittest.TestCase):
    def check(self, threshold, low, high, one_below=True):
        comparator = Comparator(threshold, one_below)
        found, decisions = measure.bisect(comparator, low, high, 0.1e-3)
        self.assertLessEqual(abs(found - threshold), 0.05e-3)
        self.assertEqual(decisions, 12)
        self.assertEqual(comparator.calls, 12)

    def test_known_threshold(self):
        self.check(3.37e-3, -50e-3, 50e-3)
        self.check(-7.81e-3, -50e-3, 50e-3)

    def test_bracket_given_high_first(self):
        self.check(3.37e-3, 50e-3, -50e-3)
        self.check(-7.81e-3, 50e-3, -50e-3)

    def test_decision_polarity(self):
        self.check(3.37e-3, -50e-3, 50e-3, one_below=False)
        self.check(3.37e-3, 50e-3, -50e-3, one_below=False)

    def test_numpy_decision(self):
        found, _ = measure.bisect(lambda x: np.float64(x) > 0.02, 0.0, 1.0, 1e-3)
        self.assertLessEqual(abs(found - 0.02), 0.5e-3)

    def test_ends_that_decide_alike(self):
        for threshold in (80e-3, -80e-3):
            comparator = Comparator(threshold)
            with self.assertRaisesRegex(BracketError, "both bracket ends decide"):
                measure.bisect(comparator, -50e-3, 50e-3, 0.1e-3)
            self.assertEqual(comparator.calls, 2)

    def test_equal_ends(self):
        comparator = Comparator(0.0)
        with self.assertRaisesRegex(MeasurementError, "bracket ends are equal"):
            measure.bisect(comparator, 5e-3, 5e-3, 0.1e-3)
        self.assertEqual(comparator.calls, 0)

    def test_bad_arguments(self):
        with self.assertRaisesRegex(MeasurementError, "resolution 0.0 is not positive"):
            measure.bisect(Comparator(0.0), -1.0, 1.0, 0.0)
        with self.assertRaisesRegex(MeasurementError, "not a finite number"):
            measure.bisect(Comparator(0.0), -1.0, float("inf"), 0.1)
        with self.assertRaisesRegex(MeasurementError, "below float spacing"):
            measure.bisect(Comparator(0.3), 0.0, 1.0, 1e-20)

    def test_decision_that_is_not_a_decision(self):
        with self.assertRaises(MeasurementError) as caught:
            measure.bisect(lambda x: None, -1.0, 1.0, 0.1)
        self.assertNotIsInstance(caught.exception, BracketError)
        self.assertIn("not True or False", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
