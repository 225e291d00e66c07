#!/usr/bin/env python3
"""Logic bench: the calibration engine around the macro's model, in Icarus Verilog."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

ENGINE = "rtl/bukcal_calibration.sv"
MODEL = "rtl/bukcal_model.sv"
BENCH = "benches/logic_bench.sv"
PARAMETERS = "tests/cases/model_params_logic.txt"
FIGURES = ("failures", "calibration_cycles")

# A run-time error of vvp fails the run even where vvp exits 0
RUN_ERRORS = ("FATAL", "VVP ERROR", "ERROR:", "Error:")

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")
COUNT = re.compile(r"^\s*(\d+)\s*$")


class BenchError(RuntimeError):
    pass


def run_folder(default_name):
    folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / default_name)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def icarus_version():
    if shutil.which("iverilog") is None:
        return "no iverilog on the PATH"
    result = subprocess.run([tool("iverilog"), "-V"], capture_output=True, text=True)
    lines = (result.stdout + result.stderr).splitlines()
    return lines[0].strip() if lines else "unknown version"


def compile_bench(top, sources, folder):
    output = pathlib.Path(folder) / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(output)]
    command += [str(ROOT / source) for source in sources]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise BenchError(f"iverilog exited with {result.returncode}:\n{result.stderr.strip()}")
    return output


def run_simulation(program, plusargs, folder):
    program = pathlib.Path(program)
    command = [tool("vvp"), "-N", str(program)] + list(plusargs)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (pathlib.Path(folder) / f"{program.stem}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if any(line.lstrip().startswith(mark) for mark in RUN_ERRORS)]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors) if errors else "\n".join(log.splitlines()[-10:])
        raise BenchError(f"vvp exited with {result.returncode}:\n{detail}")
    return log


def read_figures(log, names):
    """Each name exactly once, as "name = N" with N a count."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        count = COUNT.match(match.group(2))
        if count is None:
            raise BenchError(f"garbled figure: {line.strip()}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        figures[name] = int(count.group(1))
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return figures


def run_logic_bench(folder, parameters=PARAMETERS):
    program = compile_bench("logic_bench", [ENGINE, MODEL, BENCH], folder)
    log = run_simulation(program, [f"+bukcal_params={ROOT / parameters}"], folder)
    return read_figures(log, FIGURES)


def main():
    print(f"logic bench: {ENGINE} around the model {MODEL} in {BENCH}, parameters {PARAMETERS}, "
          f"RTL in {icarus_version()}, no corner")
    try:
        figures = run_logic_bench(run_folder("logic"))
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
