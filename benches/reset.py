#!/usr/bin/env python3
"""Reset test: unknown engine outputs from the first reset edge on, in Icarus Verilog."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.logic import (ENGINE, BenchError, compile_bench, icarus_version,  # noqa: E402
                           read_figures, run_folder, run_simulation)

TEST = "benches/reset_test.sv"
FIGURES = ("unknown_outputs",)


def run_reset_test(folder, engine=ENGINE):
    program = compile_bench("reset_test", [engine, TEST], folder)
    return read_figures(run_simulation(program, [], folder), FIGURES)


def main():
    print(f"reset test: {ENGINE} alone in {TEST}, RTL in {icarus_version()}, no corner")
    try:
        figures = run_reset_test(run_folder("reset"))
    except BenchError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
