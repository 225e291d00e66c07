"""Figures of the transistor benches, from their waveforms."""

import math
import numbers

import numpy as np

from tools import waveform
from tools.waveform import WaveformError


class MeasurementError(ValueError):
    """A figure that can't be measured from the waveforms given."""


class BracketError(MeasurementError):
    """Both ends of a bisection bracket decide the same way."""


def read_access(t, clk, douts, reads, vdd, period):
    """Worst clk-to-dout time at 50% over reads that toggle every bit, and the time of each read."""
    _check_positive(vdd, "vdd")
    _check_positive(period, "period")
    t, clk = _trace(t, clk, "clk")
    douts = _bit_traces(t, douts)
    if not reads:
        raise MeasurementError("no reads to measure")

    half = 0.5 * vdd
    times = []
    for number, (edge_time, expected, previous) in enumerate(reads):
        label = f"read {number} from {edge_time:.6g} s"
        _check_word(expected, len(douts), label)
        _check_word(previous, len(douts), label)
        stop = edge_time + period
        clock = waveform.first_crossing(t, clk, half, "rise", edge_time, stop)
        if clock is None:
            raise MeasurementError(f"{label}: clk does not rise through 50% before {stop:.6g} s")

        arrivals = []
        for bit, dout in enumerate(douts):
            new = (expected >> bit) & 1
            old = (previous >> bit) & 1
            if new == old:
                raise MeasurementError(f"{label}: bit {bit} does not toggle ({old} to {new})")
            at_clock = _value(t, dout, clock, f"{label}, dout{bit}")
            if (at_clock > half) != bool(old) or at_clock == half:
                raise MeasurementError(
                    f"{label}: dout{bit} is not at {old} when clk rises ({at_clock:.4g} V)")
            edge, back = ("rise", "fall") if new else ("fall", "rise")
            arrival = waveform.first_crossing(t, dout, half, edge, clock, stop)
            if arrival is None:
                raise MeasurementError(
                    f"{label}: dout{bit} does not {edge} through 50% before {stop:.6g} s")
            # A bit that crosses back has glitched, and its first crossing is not its access.
            glitch = waveform.first_crossing(t, dout, half, back, arrival, stop)
            if glitch is not None:
                raise MeasurementError(
                    f"{label}: dout{bit} crosses 50% again at {glitch:.6g} s")
            arrivals.append(arrival)
        times.append(max(arrivals) - clock)
    return max(times), times


def write_time(t, wl, rising_node, falling_node, vdd, start, stop):
    """Word line at 50% to the later flipped node at 90% or 10%, or None if the cell was not set."""
    _check_positive(vdd, "vdd")
    t, wl = _trace(t, wl, "word line")
    rising_node = _trace(t, rising_node, "rising node")[1]
    falling_node = _trace(t, falling_node, "falling node")[1]
    if not stop > start:
        raise MeasurementError(f"write window {start:.6g} to {stop:.6g} s is empty")

    word_line = waveform.first_crossing(t, wl, 0.5 * vdd, "rise", start, stop)
    if word_line is None:
        raise MeasurementError(
            f"word line does not rise through 50% between {start:.6g} and {stop:.6g} s")

    if _value(t, rising_node, word_line, "rising node") >= 0.1 * vdd:
        return None
    if _value(t, falling_node, word_line, "falling node") <= 0.9 * vdd:
        return None

    rise = waveform.first_crossing(t, rising_node, 0.9 * vdd, "rise", word_line, stop)
    if rise is None:
        raise MeasurementError(f"rising node does not reach 90% of vdd before {stop:.6g} s")
    fall = waveform.first_crossing(t, falling_node, 0.1 * vdd, "fall", word_line, stop)
    if fall is None:
        raise MeasurementError(f"falling node does not reach 10% of vdd before {stop:.6g} s")
    return max(rise, fall) - word_line


def slowest_write(t, wl, q, q_b, vdd, writes):
    """Slowest of a cell's writes (start, stop, value written to q) and the time of each write.
    A write that finds the cell not set to the opposite value has no time, and then there is no
    slowest either."""
    if not writes:
        raise MeasurementError("no writes to measure")
    times = []
    for number, write in enumerate(writes):
        try:
            start, stop, value = write
        except (TypeError, ValueError):
            raise MeasurementError(f"write {number} is {write!r}, not (start, stop, value)") from None
        if isinstance(value, bool) or value not in (0, 1):
            raise MeasurementError(f"write {number}: value {value!r} is not 0 or 1")
        rising, falling = (q, q_b) if value else (q_b, q)
        times.append(write_time(t, wl, rising, falling, vdd, start, stop))
    if any(time is None for time in times):
        return None, times
    return max(times), times


def read_energy(t, supply_current, vdd, windows):
    """Mean energy drawn from the supply over the windows, and the energy of each window."""
    _check_positive(vdd, "vdd")
    charges = drawn_charges(t, supply_current, windows)
    for number, ((start, stop), charge) in enumerate(zip(windows, charges)):
        # A negative read energy would pass any upper limit, so it stops the measurement.
        if charge <= 0:
            raise MeasurementError(
                f"window {number} ({start:.6g} to {stop:.6g} s): the supply takes in {-charge:.4g} C "
                "instead of delivering it, so the source or the sign of its current is wrong")
    energies = [charge * vdd for charge in charges]
    return sum(energies) / len(energies), energies


def drawn_charges(t, supply_current, windows):
    """Charge that a source delivers in each window, from its ngspice current (negative while it
    delivers), with its sign kept."""
    t, current = _trace(t, supply_current, "supply current")
    if not windows:
        raise MeasurementError("no energy windows")

    charges = []
    for number, (start, stop) in enumerate(windows):
        label = f"window {number} ({start:.6g} to {stop:.6g} s)"
        if not t[0] <= start < stop <= t[-1]:
            raise MeasurementError(
                f"{label} is empty or outside the record ({t[0]:.6g} to {t[-1]:.6g} s)")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        ends = np.interp([start, stop], t, current)
        drawn = -np.concatenate(([ends[0]], current[inside], [ends[1]]))
        charges.append(float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(times))))
    return charges


def sample_word(t, douts, when, vdd):
    """The word on dout at an instant, or None with the bits that sit between 20% and 80% of vdd."""
    bits = _sample_bits(t, douts, when, vdd)
    undefined = [bit for bit, value in enumerate(bits) if value is None]
    if undefined:
        return None, undefined
    return sum(value << bit for bit, value in enumerate(bits)), []


def count_errors(t, douts, checks, vdd):
    """Bit errors, an undefined bit counting as one, and the number of words compared."""
    if not checks:
        raise MeasurementError("no words to compare")
    errors = 0
    for when, expected in checks:
        bits = _sample_bits(t, douts, when, vdd)
        _check_word(expected, len(bits), f"word at {when:.6g} s")
        errors += sum(value != (expected >> bit) & 1 for bit, value in enumerate(bits))
    return errors, len(checks)


def count_unknown(values, vdd):
    """Number of values between 25% and 75% of vdd."""
    _check_positive(vdd, "vdd")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasurementError("no values to classify")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value to classify is not finite")
    return int(np.count_nonzero((values > 0.25 * vdd) & (values < 0.75 * vdd)))


def bisect(decide, low, high, resolution):
    """Midpoint of the final bracket whose ends decide differently, and the number of decisions."""
    for name, value in (("low", low), ("high", high), ("resolution", resolution)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value)):
            raise MeasurementError(f"bisection {name} {value!r} is not a finite number")
    if resolution <= 0:
        raise MeasurementError(f"bisection resolution {resolution!r} is not positive")
    if low == high:
        raise MeasurementError(f"bisection bracket ends are equal ({low!r})")

    low_decision = _decision(decide, low)
    high_decision = _decision(decide, high)
    decisions = 2
    if low_decision == high_decision:
        raise BracketError(
            f"both bracket ends decide {low_decision} ({low:.6g} and {high:.6g})")

    while abs(high - low) > resolution:
        middle = 0.5 * (low + high)
        if middle in (low, high):
            raise MeasurementError(f"bisection resolution {resolution!r} is below float spacing")
        if _decision(decide, middle) == low_decision:
            low = middle
        else:
            high = middle
        decisions += 1
    return 0.5 * (low + high), decisions


def _decision(decide, x):
    result = decide(x)
    if not isinstance(result, (bool, np.bool_)):
        raise MeasurementError(f"decision at {x:.6g} gave {result!r}, not True or False")
    return bool(result)


def _sample_bits(t, douts, when, vdd):
    _check_positive(vdd, "vdd")
    t = np.asarray(t, dtype=float)
    bits = []
    for bit, dout in enumerate(_bit_traces(t, douts)):
        level = _value(t, dout, when, f"dout{bit}")
        if level >= 0.8 * vdd:
            bits.append(1)
        elif level <= 0.2 * vdd:
            bits.append(0)
        else:
            bits.append(None)
    return bits


def _bit_traces(t, douts):
    traces = [_trace(t, dout, f"dout{bit}")[1] for bit, dout in enumerate(douts)]
    if not traces:
        raise MeasurementError("no dout traces")
    return traces


def _trace(t, v, name):
    try:
        return waveform.trace(t, v)
    except WaveformError as error:
        raise MeasurementError(f"{name}: {error}") from None


def _value(t, v, when, name):
    try:
        return waveform.value_at(t, v, when)
    except WaveformError as error:
        raise MeasurementError(f"{name}: {error}") from None


def _check_positive(value, name):
    if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be a positive number, not {value!r}")


def _check_word(word, width, label):
    fits = isinstance(word, numbers.Integral) and not isinstance(word, bool)
    if not (fits and 0 <= word < 1 << width):
        raise MeasurementError(f"{label}: word {word!r} does not fit {width} bits")
