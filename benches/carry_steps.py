#!/usr/bin/env python3
"""Trim steps at the carries into codes 8, 16 and 24 over mismatch draws of the column slice (design run)."""

import argparse
import math
import pathlib
import re
import resource
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import model, offset  # noqa: E402
from benches import model_slices as slices  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402
from tools.ngspice import SimulationError, write_spiceinit  # noqa: E402

MV = 1e-3

UNTRIMMED_CODE = 16
CODES = [7, 8, 15, 16, 23, 24]
STEPS = [(7, 8), (15, 16), (23, 24)]
CARRY = (15, 16)

DRAWS = 24
SEED = model.MISMATCH_SEED

# Closing figure
ALLOWANCE = 0.4 * MV
CLOSING_LIMIT = 3.0 * MV

# Search plan, as (code, cycles) in order
# Code 16 goes first on the model bench's mismatch bracket, since every other bracket sits about
# its flip, 5.6 mV a code away. Its figure enters both the untrimmed sigma and the carry step, so
# it takes eight cycles for a width of 0.72 mV. The step from 15 to 16 is 3.2 mV without
# mismatch and reached 13.1 mV in this bench's draws, up to 8 mV beyond 5.6 mV a code, so the
# other brackets reach 16 mV each way and a quarter of the guess more.
PLAN = [(16, 8), (15, 7), (8, 6), (7, 6), (23, 6), (24, 6)]
WINDOW = 16 * MV
WINDOW_SHARE = model.WINDOW_SHARE


def bracket(code, untrimmed, cycles):
    """Search bracket and width for a code, about the predicted flip, closing within the cycles."""
    if code == UNTRIMMED_CODE:
        low, high = model.MISMATCH_BRACKET
        center, half = 0.5 * (low + high), 0.5 * (high - low)
    else:
        if untrimmed is None or not math.isfinite(untrimmed):
            raise MeasurementError(f"code {code} needs the flip at code {UNTRIMMED_CODE} first")
        guess = offset.CODE_STEP * (code - UNTRIMMED_CODE)
        center, half = untrimmed + guess, WINDOW + WINDOW_SHARE * abs(guess)
    # the model bench's 1/18 of the half-span at six cycles, halved for each cycle more
    width = model.WIDTH_SHARE * half * 2.0 ** (6 - cycles)
    return (center - half, center + half), width


# Statistics

@dataclass
class Spread:
    mean: float
    sigma: float
    smallest: float
    smallest_draw: str
    largest: float
    largest_draw: str


def spread(values):
    """Mean, sigma, smallest and largest of {draw: value}."""
    if len(values) < 3:
        raise MeasurementError(f"a spread needs three draws or more, got {len(values)}")
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError(f"no finite value for {', '.join(bad)}")
    numbers = list(values.values())
    smallest = min(values, key=values.get)
    largest = max(values, key=values.get)
    return Spread(statistics.mean(numbers), statistics.stdev(numbers), values[smallest], smallest,
                  values[largest], largest)


def steps(flips, low, high):
    """Each draw's step from code low to code high, positive where the flip rises with the code."""
    result = {}
    for name, by_code in flips.items():
        missing = [code for code in (low, high) if code not in by_code]
        if missing:
            raise MeasurementError(f"{name} has no flip at code {missing[0]}")
        result[name] = by_code[high] - by_code[low]
    return result


def closing_figure(mean_steps, carry_sigma):
    """Half the largest mean step, three sigmas of the carry step and the allowance."""
    if not mean_steps:
        raise MeasurementError("no mean steps")
    largest = max(mean_steps)
    if not largest > 0:
        raise MeasurementError(f"no mean step is positive (largest {largest / MV:+.2f} mV)")
    if not carry_sigma >= 0:
        raise MeasurementError(f"the carry step's sigma is {carry_sigma!r}")
    return largest / 2 + 3 * carry_sigma + ALLOWANCE, largest


def summary(flips):
    """Step spreads, the untrimmed spread with its sigma's interval, and the closing figure."""
    step_spreads = {pair: spread(steps(flips, *pair)) for pair in STEPS}
    untrimmed = spread({name: by_code[UNTRIMMED_CODE] for name, by_code in flips.items()})
    interval = model.sigma_interval(untrimmed.sigma, len(flips))
    closing, largest = closing_figure([item.mean for item in step_spreads.values()], step_spreads[CARRY].sigma)
    return {"steps": step_spreads, "untrimmed": untrimmed, "interval": interval, "closing": closing,
            "largest_mean_step": largest}


# Flip table, printed and read back

TABLE_TITLE = "flip points (mV), a line a draw:"


def flip_table(flips):
    lines = [TABLE_TITLE, "draw     " + "".join(f"{f'code {code}':>10}" for code in CODES)]
    for name, by_code in flips.items():
        lines.append(f"{name:<9}" + "".join(f"{by_code[code] / MV:>+10.2f}" for code in CODES))
    return "\n".join(lines)


def parse_flip_table(text):
    """{draw: {code: flip}} from the first flip table in text; every line of it must read."""
    lines = text.splitlines()
    try:
        start = [line.strip() for line in lines].index(TABLE_TITLE)
    except ValueError:
        raise MeasurementError("no flip table in the text") from None
    if start + 1 >= len(lines):
        raise MeasurementError("the flip table has no header")
    header = lines[start + 1].split()
    codes = [int(word) for word in re.findall(r"\bcode (\d+)\b", " ".join(header[1:]))]
    if header[:1] != ["draw"] or " ".join(header[1:]) != " ".join(f"code {code}" for code in codes):
        raise MeasurementError(f"the flip table's header reads {lines[start + 1].strip()!r}")
    if sorted(codes) != sorted(CODES):
        raise MeasurementError(f"the flip table has codes {codes}, not {CODES}")
    flips = {}
    for line in lines[start + 2:]:
        words = line.split()
        if not words or not re.fullmatch(r"draw\d+", words[0]):
            break
        if len(words) != len(codes) + 1:
            raise MeasurementError(f"{words[0]} has {len(words) - 1} flip points, not {len(codes)}")
        if words[0] in flips:
            raise MeasurementError(f"{words[0]} is listed twice")
        try:
            values = [float(word) * MV for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{words[0]} has a flip point that is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{words[0]} has a flip point that is not finite")
        flips[words[0]] = dict(zip(codes, values))
    if not flips:
        raise MeasurementError("the flip table has no draws")
    return flips


def report(flips):
    """The summary as printed, with the figures that signoff reads."""
    figures = summary(flips)
    count = len(flips)
    lines = [f"steps over {count} draws (mV):",
             f"{'step':<10}{'mean':>8}{'sigma':>8}{'smallest':>18}{'largest':>18}"]
    for (low, high), item in figures["steps"].items():
        lines.append(f"{f'{low} to {high}':<10}{item.mean / MV:>8.2f}{item.sigma / MV:>8.2f}"
                     f"{f'{item.smallest / MV:.2f} ({item.smallest_draw})':>18}"
                     f"{f'{item.largest / MV:.2f} ({item.largest_draw})':>18}")
    untrimmed, (low, high) = figures["untrimmed"], figures["interval"]
    carry = figures["steps"][CARRY]
    closing = figures["closing"]
    lines.append(f"untrimmed (code {UNTRIMMED_CODE}) mean {untrimmed.mean / MV:+.2f} mV, sigma "
                 f"{untrimmed.sigma / MV:.2f} mV; the 95% interval of a {count}-draw sigma is {low / MV:.2f} to "
                 f"{high / MV:.2f} mV")
    lines.append(f"closing figure s_max / 2 + 3 sigma_carry + {ALLOWANCE / MV:.1f} mV = "
                 f"{figures['largest_mean_step'] / MV:.2f} / 2 + 3 x {carry.sigma / MV:.2f} + "
                 f"{ALLOWANCE / MV:.1f} = {closing / MV:.2f} mV, "
                 f"{'within' if closing <= CLOSING_LIMIT else 'over'} {CLOSING_LIMIT / MV:.1f} mV")
    for (low, high), item in figures["steps"].items():
        lines += [f"step_{low}_{high}_mean_mv = {item.mean / MV:.4g}",
                  f"step_{low}_{high}_sigma_mv = {item.sigma / MV:.4g}",
                  f"step_{low}_{high}_smallest_mv = {item.smallest / MV:.4g}",
                  f"step_{low}_{high}_largest_mv = {item.largest / MV:.4g}"]
    lines += [f"untrimmed_mean_mv = {untrimmed.mean / MV:.4g}", f"untrimmed_sigma_mv = {untrimmed.sigma / MV:.4g}",
              f"closing_mv = {closing / MV:.4g}"]
    return "\n".join(lines)


# The run

def draw_copies(count=DRAWS):
    return [slices.Copy(f"draw{k}", UNTRIMMED_CODE, driven=True, whole=model.WHOLE) for k in range(count)]


def cpu(run):
    return run.spice.cpu_seconds()


def measure(folder, header, cells, env, copies, view, plan=PLAN):
    """Every copy's flip at each code of the plan, in one run; {draw: {code: flip}}."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, env["pdk_root"])
    deck = slices.deck("carry steps, slices with mismatch", header, cells, slices.stdcells(env["pdk_root"]), copies,
                       view, (), model.SEARCH_OPTIONS)
    (folder / "slices.sp").write_text(deck)
    flips = {copy.name: {} for copy in copies}
    with open(folder / "ngspice.log", "w") as log:
        run = slices.SliceRun(folder, "slices.sp", log, copies, env["vdd"])
        # every trial lands near a flip, and so may the settling cycles on no split
        run.firing = lambda edge: True
        try:
            times = run.place_split(0)
            print(f"precharge released {times['released_c0'] / offset.NS:.3f} ns and fire "
                  f"{times['fire_c0'] / offset.NS:.3f} ns after the clock pin; edge 0 took {cpu(run):.1f} s of CPU",
                  flush=True)
            for code, cycles in plan:
                if any(copy.code != code for copy in copies):
                    # The new code reaches the legs at the read of this cycle's predecessor, so a
                    # whole cycle with its fire passes before the search's first trial.
                    run.cycle({}, codes={copy.name: code for copy in copies})
                for copy in copies:
                    copy.bracket, copy.width = bracket(code, flips[copy.name].get(UNTRIMMED_CODE), cycles)
                started, first = cpu(run), run.next_edge
                results = slices.search_all(run, copies, limit=2 * cycles + 4,
                                            report=lambda text: print(f"  {text}", flush=True))
                for name, (flip, _) in results.items():
                    flips[name][code] = flip
                spent, count = cpu(run) - started, run.next_edge - first
                print(f"code {code}: {count} cycles in {spent:.1f} s of CPU, {spent / count:.1f} s a cycle; "
                      f"{run.next_edge} edges and {cpu(run):.1f} s so far", flush=True)
        finally:
            run.close()
    return flips, run.next_edge


def main():
    env = offset.environment()
    folder = pathlib.Path(env["dir"])
    netlist_text = pathlib.Path(env["netlist"]).read_text()
    view = offset.slice_view(netlist_text)
    print(f"carry steps at {env['corner']} ({env['vdd']:g} V, {env['temp']} C): column slice ({view}) in {DRAWS} "
          f"copies with the kit's mismatch section loaded here (seed {SEED}), flips at codes "
          f"{', '.join(str(code) for code, _ in PLAN)}", flush=True)
    if env["sample"] != "no mismatch":
        raise SimulationError("the carry steps bench draws its own mismatch, so it runs without samples")
    started = time.monotonic()
    cells = [pathlib.Path(env["netlist"])] + [ROOT / path for path in slices.cell_sources(netlist_text)]
    for path in cells:
        if not path.is_file():
            raise SimulationError(f"missing {path}; run make netlists")
        if path.parent == ROOT / "build/cells":
            offset.check_built(path, [ROOT / "cells" / f"{path.stem}.sch", ROOT / "cells" / f"{path.stem}.sym"])

    header = folder / "mismatch" / "header_mismatch.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(slices.mismatch_header(pathlib.Path(env["header"]).read_text(), SEED))
    flips, edges = measure(folder / "mismatch", header, cells, env, draw_copies(), view)

    table = flip_table(flips)
    print(table, flush=True)
    # the summary comes from the printed table, so that a log gives the same figures
    print(report(parse_flip_table(table)), flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = used.ru_utime + used.ru_stime
    print(f"carry steps took {total:.1f} s of CPU over {edges} edges ({time.monotonic() - started:.1f} s of wall "
          "time)", flush=True)
    print(f"cpu_s = {total:.4g}", flush=True)
    return 0


def from_log(path):
    """The summary again from a run's log."""
    print(report(parse_flip_table(pathlib.Path(path).read_text())))
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="print the summary from the flip table of a run's log instead of running")
    arguments = parser.parse_args()
    try:
        sys.exit(from_log(arguments.log) if arguments.log else main())
    except (SimulationError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"carry steps failed: {error}", file=sys.stderr)
        sys.exit(1)
