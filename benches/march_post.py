#!/usr/bin/env python3
"""Bit errors, words read, final codes and unknown engine outputs from the march bench."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import plan  # noqa: E402
from tools import measure, waveform  # noqa: E402

CHANNELS = plan.BITS
TRIM_BITS = 5 * CHANNELS


def codes_at(wave, when, vdd, prefix):
    """The eight 5-bit codes on the trim nodes at an instant, or None where a bit is undefined."""
    t = wave.time
    codes = []
    for channel in range(CHANNELS):
        bits = [wave[f"v({prefix}{5 * channel + k})"] for k in range(5)]
        code, undefined = measure.sample_word(t, bits, when, vdd)
        codes.append(code)
    return codes


def figures(path, vdd):
    dout = [f"v(dout{bit})" for bit in range(plan.BITS)]
    trim = [f"v(trim{i})" for i in range(TRIM_BITS)]
    logic = ["v(xengine.cal_logic)", "v(xengine.done_logic)"] + [
        f"v(xengine.trim_logic{i})" for i in range(TRIM_BITS)]
    wave = waveform.load(path, ["v(clk)", "v(done)"] + dout + trim + logic)
    t = wave.time

    # nothing is judged unless calibration finished before the march
    first_write = plan.edge_time(plan.MARCH_START) - plan.SETUP
    done = waveform.first_crossing(t, wave["v(done)"], 0.5 * vdd, "rise", t[0], first_write)
    if done is None:
        raise measure.MeasurementError(
            f"done did not rise before the march started at {first_write * 1e9:.1f} ns")
    if waveform.value_at(t, wave["v(done)"], first_write) <= 0.5 * vdd:
        raise measure.MeasurementError(
            f"done rose at {done * 1e9:.3f} ns but is low again when the march starts")
    print(f"done rose at {done * 1e9:.3f} ns")
    result = {}

    codes = codes_at(wave, first_write, vdd, "trim")
    for channel, code in enumerate(codes):
        if code is None:
            raise measure.MeasurementError(f"code of bit {channel} is undefined after done")
        result[f"code{channel}"] = code
    result["code_spread"] = max(abs(code - 16) for code in codes)

    end = t[-1] - 0.1 * plan.PERIOD
    values = [waveform.value_at(t, wave[name], end) for name in logic]
    result["unknown_outputs"] = measure.count_unknown(values, vdd)

    checks = [(plan.edge_time(edge) + 0.9 * plan.PERIOD, expected)
              for edge, expected in plan.march_reads()]
    errors, words = measure.count_errors(t, [wave[name] for name in dout], checks, vdd)
    result["errors"] = errors
    result["words_read"] = words
    return result


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"march: SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and the supply ({error})")
        return 1
    print(f"march at {os.environ.get('SIGNOFF_CORNER', '?')}: whole macro on transistors, "
          "engine RTL through d_cosim")
    try:
        result = figures(folder / "march.dat", vdd)
    except (measure.MeasurementError, waveform.WaveformError) as error:
        print(f"march: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
