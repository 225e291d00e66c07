#!/usr/bin/env python3
"""Read access, write time and read energy from the access bench's waveforms."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import plan  # noqa: E402
from tools import measure, waveform  # noqa: E402


def split_at_fire(t, fire, dl, dlb, vdd, start, stop):
    """Size of the data-line split when fire first rises through 50% in [start, stop)."""
    when = waveform.first_crossing(t, fire, 0.5 * vdd, "rise", start, stop)
    if when is None:
        raise measure.MeasurementError(
            f"fire does not rise through 50% between {start:.6g} and {stop:.6g} s")
    return abs(waveform.value_at(t, dl, when) - waveform.value_at(t, dlb, when))


def energy_windows():
    """One clock period from the edge of each timed read."""
    return [(plan.edge_time(edge), plan.edge_time(edge) + plan.PERIOD) for edge in plan.ACCESS_TIMED_READS]


def figures(path, vdd):
    far = plan.ACCESS_FAR_CELL
    sense = plan.ACCESS_WEAK_SLICE
    columns = (["v(clk)", f"v({plan.ACCESS_FAR_WORDLINE})", f"v({far}.q)", f"v({far}.q_b)", "i(vmacro)",
                "v(xmacro.fire)", f"v({sense}.dl)", f"v({sense}.dlb)"]
               + [f"v(dout{bit})" for bit in range(plan.BITS)])
    wave = waveform.load(path, columns)
    t = wave.time
    douts = [wave[f"v(dout{bit})"] for bit in range(plan.BITS)]
    result = {}

    # read values, every read including the first
    errors = 0
    for edge, expected in sorted(plan.ACCESS_CHECKED_READS.items()):
        when = plan.edge_time(edge) + 0.9 * plan.PERIOD
        wrong, _ = measure.count_errors(t, douts, [(when, expected)], vdd)
        word, undefined = measure.sample_word(t, douts, when, vdd)
        shown = f"{word:#04x}" if word is not None else f"bits {undefined} undefined"
        print(f"read at edge {edge}: {shown}, expected {expected:#04x}")
        errors += wrong
    result["read_errors"] = errors

    # split of the 4-sigma-weak cell when fire rises
    splits = []
    for edge in plan.ACCESS_WEAK_READS:
        start = plan.edge_time(edge) - plan.SETUP
        splits.append(split_at_fire(t, wave["v(xmacro.fire)"], wave[f"v({sense}.dl)"],
                                    wave[f"v({sense}.dlb)"], vdd, start, start + plan.PERIOD))
    print("weak cell's split at fire (mV): " + " ".join(f"{x * 1e3:.1f}" for x in splits))
    result["weak_split_mv"] = min(splits) * 1e3
    split_ok = min(splits) >= plan.ACCESS_WEAK_MIN_SPLIT

    # access over reads that toggle every bit both ways; the first read is never timed
    reads = []
    for edge in plan.ACCESS_TIMED_READS:
        reads.append((plan.edge_time(edge) - plan.SETUP, plan.ACCESS_CHECKED_READS[edge],
                      plan.ACCESS_CHECKED_READS[edge - 1]))
    worst, each = measure.read_access(t, wave["v(clk)"], douts, reads, vdd, plan.PERIOD)
    print("access of each timed read (ns): " + " ".join(f"{x * 1e9:.3f}" for x in each))
    if split_ok:
        result["read_access_ns"] = worst * 1e9
    else:
        print(f"read_access_ns is not printed: the weak cell's split at fire is under "
              f"{plan.ACCESS_WEAK_MIN_SPLIT * 1e3:.0f} mV")

    # writes of the far cell, each from the opposite value
    writes = [(plan.edge_time(edge) - plan.SETUP, plan.edge_time(edge) + plan.PERIOD / 2,
               int(rising == "q")) for edge, rising, _ in plan.ACCESS_WRITES]
    worst, times = measure.slowest_write(t, wave[f"v({plan.ACCESS_FAR_WORDLINE})"],
                                         wave[f"v({far}.q)"], wave[f"v({far}.q_b)"], vdd, writes)
    for (edge, _, _), value in zip(plan.ACCESS_WRITES, times):
        if value is None:
            print(f"write at edge {edge}: the far cell did not hold the opposite value "
                  "beyond 10% and 90% of vdd when its word line rose, so write_ns is not printed")
        else:
            print(f"write at edge {edge}: {value * 1e9:.3f} ns")
    if worst is not None:
        result["write_ns"] = worst * 1e9

    # read energy from the macro's own supply, mean of the four timed reads
    mean, each = measure.read_energy(t, wave["i(vmacro)"], vdd, energy_windows())
    print("energy of each timed read (pJ): " + " ".join(f"{x * 1e12:.4f}" for x in each))
    result["read_energy_pj"] = mean * 1e12
    return result


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"access: SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and the supply ({error})")
        return 1
    try:
        result = figures(folder / "access.dat", vdd)
    except (measure.MeasurementError, waveform.WaveformError) as error:
        print(f"access: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
