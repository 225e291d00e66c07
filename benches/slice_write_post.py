#!/usr/bin/env python3
"""Write time of the far cell from the slice_write bench's waveforms."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import plan  # noqa: E402
from tools import measure, waveform  # noqa: E402


def figures(path, vdd):
    far = plan.SLICE_FAR_CELL
    columns = [f"v({plan.SLICE_WORDLINE})", f"v({far}.q)", f"v({far}.q_b)"]
    wave = waveform.load(path, columns)
    writes = [(plan.slice_edge(k), plan.slice_edge(k) + plan.PERIOD / 2, plan.SLICE_WRITES[k])
              for k in plan.SLICE_TIMED_WRITES]
    worst, times = measure.slowest_write(wave.time, wave[columns[0]], wave[columns[1]],
                                         wave[columns[2]], vdd, writes)
    for k, value in zip(plan.SLICE_TIMED_WRITES, times):
        written = plan.SLICE_WRITES[k]
        if value is None:
            print(f"write of {written} at edge {k}: the far cell did not hold {1 - written} beyond "
                  "10% and 90% of vdd when its word line rose, so write_ns is not printed")
        else:
            print(f"write of {written} at edge {k}: {value * 1e9:.3f} ns")
    return {} if worst is None else {"write_ns": worst * 1e9}


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"slice_write: SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and the supply ({error})")
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    print(f"slice_write at corner {corner}, {vdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C: "
          "column slice with two 16-cell columns and a row driver, on transistors")
    try:
        result = figures(folder / "slice_write.dat", vdd)
    except (measure.MeasurementError, waveform.WaveformError) as error:
        print(f"slice_write: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
