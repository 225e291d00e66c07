#!/usr/bin/env python3
"""Run each block's shortest bench once at the crossings of the specification's ranges and
write the results into doc/crossings.rst."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib
import dataclasses
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Crossing:
    name: str
    about: str
    process: str
    vdd: float
    temp: float
    passives: str


# The corners' own passives stay with the first two; the last two set them against the devices.
CROSSINGS = [
    Crossing("ss_cold_1v32", "slow devices, cold, high supply", "ss", 1.32, -20, "wcs"),
    Crossing("ff_hot_1v08", "fast devices, hot, low supply", "ff", 1.08, 85, "bcs"),
    Crossing("ff_hot_wcs", "fast devices, high resistance and capacitance", "ff", 1.32, 85, "wcs"),
    Crossing("ss_cold_bcs", "slow devices, low resistance and capacitance", "ss", 1.08, -20, "bcs"),
]


@dataclass(frozen=True)
class Bench:
    block: str
    configuration: str
    name: str
    samples: int


# Longest first, so the two workers finish close together.
BENCHES = [
    Bench("macro", "bukcal", "access", 0),
    # signoff sim takes no single sample, so the offset bench runs without mismatch
    Bench("sense amplifier", "bukcal", "offset", 0),
    Bench("column slice", "column_slice", "slice_write", 0),
    Bench("bit cell", "bukcal", "snm", 0),
]

WORKERS = 2
OUTPUT = ROOT / "doc" / "crossings.rst"


@dataclass
class Result:
    crossing: Crossing
    bench: Bench
    rows: list
    problem: str = ""
    commit: str = ""
    printed: list = dataclasses.field(default_factory=list)


class ResultError(RuntimeError):
    """A run whose results can't be read."""


# Configurations

def configuration_text(name):
    lines = [f'include = "signoff/{name}.toml"', ""]
    for crossing in CROSSINGS:
        lines += ["[[corner]]", f'name = "{crossing.name}"', f'process = "{crossing.process}"',
                  f"vdd = {crossing.vdd}", f"temp = {crossing.temp}",
                  f'res = "{crossing.passives}"', f'cap = "{crossing.passives}"',
                  f'hbt = "{crossing.passives}"', ""]
    return "\n".join(lines)


def spec_rows(name):
    """Each [[spec]] row of a configuration and its included files, by its about text."""
    rows = {}
    path = ROOT / "signoff" / f"{name}.toml"
    while path:
        data = tomllib.loads(path.read_text())
        for row in data.get("spec", []):
            rows[row["about"]] = row
        path = ROOT / data["include"] if "include" in data else None
    return rows


# Runs

def names(crossing, bench, out):
    stem = f"{crossing.name}.{bench.name}"
    return out / stem, out / f"{stem}.log"


def run(crossing, bench, configurations, out, commit):
    """One signoff sim, and its CPU time with that of the simulations it waited for."""
    folder, log = names(crossing, bench, out)
    log.with_suffix(".commit").write_text(commit + "\n")
    command = ["signoff", "sim", str(configurations[bench.configuration]), bench.name,
               "--corner", crossing.name, "--samples", str(bench.samples), "-j", "1",
               "--out", str(folder)]
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def collect(crossing, bench, out):
    """The rows that signoff judged in one run. A run without samples judges no sampled row, so
    there the figures that the bench printed are taken, and where there are none either, the
    end of the log. signoff sim exits 1 for any missed row, a typical-only row judged at a
    crossing too, so the rows and not the exit status tell the result."""
    folder, log = names(crossing, bench, out)
    result = Result(crossing, bench, [])
    record = log.with_suffix(".commit")
    result.commit = record.read_text().strip() if record.exists() else "unknown"
    try:
        result.rows = read_table(folder / "spec" / "table.md", spec_rows(bench.configuration))
        if not result.rows:
            result.printed = read_printed(folder / "spec" / bench.name / crossing.name)
    except ResultError as error:
        reason = last_lines(log) if log.exists() else "no log"
        result.problem = f"{error}; {reason}"
    return result


FIGURE = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


def read_printed(folder):
    """(name, value) of every 'name = number' line of a bench's own output."""
    printed = []
    for name in ("command.log", "post.log"):
        path = folder / name
        if path.exists():
            printed += [match.groups() for line in path.read_text().splitlines()
                        if (match := FIGURE.match(line.strip()))]
    if not printed:
        raise ResultError("signoff judged no row and the bench printed no figure")
    return printed


def unjudged(bench, name, rows):
    """Status of a figure that signoff did not judge, with the binding rows that hold it."""
    holding = [row for row in rows.values() if row["figure"] == f"{bench.name}.{name}"]
    if not holding:
        return "no row"
    binding = [row for row in holding if not row.get("stretch")]
    if not binding:
        return "reported, held by stretch rows only"
    parts = []
    for row in binding:
        limits = [f"{word} {row[key]} {row.get('unit', '')}".strip()
                  for key, word in (("min", "at least"), ("max", "at most")) if key in row]
        where = " in every mismatch sample" if "samples" in row else ""
        parts.append(f"{row['name']} is {' and '.join(limits)}{where}")
    return "not judged, no samples: " + "; ".join(parts)


def last_lines(log, count=3):
    lines = [line.strip() for line in log.read_text().splitlines() if line.strip()]
    return " / ".join(lines[-count:])


def read_table(path, rows):
    """(row name, worst, unit, status) for each line of a table.md from signoff sim."""
    if not path.exists():
        raise ResultError(f"signoff wrote no {path.name}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    wanted = ["Row", "Worst", "Unit", "Status"]
    if any(name not in header for name in wanted):
        raise ResultError(f"{path.name} has no columns {', '.join(wanted)}")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ResultError(f"{path.name}: unparsed line {line!r}")
        entry = dict(zip(header, cells))
        row = rows.get(entry["Row"])
        if row is None:
            raise ResultError(f"{path.name}: no row of the configuration is about {entry['Row']!r}")
        found.append((row, entry["Worst"], entry["Unit"], entry["Status"]))
    return found


# Document

def one_corner(row):
    """A row that the specification sets at one corner alone, such as the typical read energy."""
    return len(row.get("corners", [])) == 1


def judgement(row, status):
    if row.get("stretch"):
        return status if "stretch" in status else f"{status} (stretch)"
    if one_corner(row):
        return f"reported only, the row holds at {row['corners'][0]}; {status}"
    return status


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise ResultError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def commits(results):
    """Which commit each bench ran on, as a sentence."""
    benches = {}
    for result in results:
        benches.setdefault(result.commit, []).append(result.bench.name)
    if len(benches) == 1:
        return f"These results are from runs on commit {next(iter(benches))}."
    parts = [f"commit {commit} ({', '.join(dict.fromkeys(names))})" for commit, names in benches.items()]
    return "These results are from runs on " + " and ".join(parts) + "."


def summary(results):
    misses = [f"{r.bench.name} at {r.crossing.name}" for r in results if failed(r)]
    if misses:
        return "Failed or missed: " + ", ".join(misses) + "."
    return "Every run ended, and every binding row that signoff judged was met."


def document(results, command):
    lines = [f".. Generated by benches/crossings.py ({command}); do not edit.", "",
             "Crossings", "=========", "",
             "Each block's shortest bench runs once, outside CI, at the crossings of supply, temperature",
             "and process that the specification's ranges allow, beside the five sign-off corners. The",
             "figures come from `signoff sim` on the configurations in signoff/, each with the crossings",
             "added as corners, and each row is judged by signoff against the specification's limit.",
             "Every bench runs without mismatch, the offset bench too, because signoff sim takes no",
             "single sample. signoff judges the offset rows over mismatch samples only, so the offset",
             "bench's figures stand in the table as printed (its code, and its offsets after and before",
             "trim), with the rows that hold them.",
             commits(results), summary(results), "",
             "=============  ========  ======  =====  ==============  ==============================================",
             "Crossing       Process   vdd     Temp   Res, cap, hbt   Case",
             "=============  ========  ======  =====  ==============  =============================================="]
    for crossing in CROSSINGS:
        lines.append(f"{crossing.name:<13}  {crossing.process:<8}  {crossing.vdd:<6.2f}  "
                     f"{crossing.temp:<5g}  {crossing.passives:<14}  {crossing.about}")
    lines += ["=============  ========  ======  =====  ==============  ==============================================", ""]

    table = [("Crossing", "Bench", "Row", "Figure", "Status")]
    for result in results:
        where = (result.crossing.name, result.bench.name)
        if result.problem:
            table.append(where + ("none", "none", f"failed: {result.problem}"))
        for row, worst, unit, status in result.rows:
            figure = f"{worst} {unit}".strip()
            table.append(where + (row["name"], figure, judgement(row, status)))
        rows = spec_rows(result.bench.configuration) if result.printed else {}
        for name, value in result.printed:
            table.append(where + (name, value, unjudged(result.bench, name, rows)))
    lines += grid_table(table)
    return "\n".join(lines) + "\n"


def grid_table(rows):
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    head = rule.replace("-", "=")
    lines = [rule]
    for number, row in enumerate(rows):
        lines.append("| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
        lines.append(head if number == 0 else rule)
    return lines + [""]


def failed(result):
    if result.problem:
        return True
    return any(not row.get("stretch") and not one_corner(row) and not status.startswith("met")
               for row, _, _, status in result.rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", help="folder for the runs")
    parser.add_argument("--bench", action="append", choices=[bench.name for bench in BENCHES],
                        help="only these benches (default: all)")
    parser.add_argument("--from-runs", action="store_true",
                        help="write the document from the runs already in --out, running nothing")
    arguments = parser.parse_args()
    benches = [bench for bench in BENCHES if not arguments.bench or bench.name in arguments.bench]
    out = (ROOT / arguments.out).resolve()
    jobs = [(crossing, bench) for bench in benches for crossing in CROSSINGS]


    if not arguments.from_runs:
        out.mkdir(parents=True, exist_ok=True)
        commit = revision()
        configurations = {}
        for name in sorted({bench.configuration for bench in benches}):
            path = ROOT / "build" / "crossings" / f"{name}.toml"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(configuration_text(name))
            configurations[name] = path.relative_to(ROOT)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {pool.submit(run, crossing, bench, configurations, out, commit): (crossing, bench)
                       for crossing, bench in jobs}
            for future in concurrent.futures.as_completed(futures):
                crossing, bench = futures[future]
                status, cpu = future.result()
                print(f"{crossing.name} {bench.name}: signoff exit {status}, {cpu / 60:.1f} CPU min",
                      flush=True)

    # The document covers every bench, so a run of some benches leaves the others' earlier runs.
    results = [collect(crossing, bench, out) for crossing in CROSSINGS for bench in reversed(BENCHES)]
    command = "--from-runs, on the runs of make crossings" if arguments.from_runs else "make crossings"
    OUTPUT.write_text(document(results, command))
    misses = [f"{r.crossing.name} {r.bench.name}" for r in results if failed(r)]
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    if misses:
        print("failed or missed: " + ", ".join(misses))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
