#!/usr/bin/env python3
"""The offset bench on mismatch draws outside CI's seeds, judged by signoff on the trimmed-offset row."""

import argparse
import csv
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.crossings import ResultError, read_table, spec_rows  # noqa: E402

# Seed 7 draws samples 70001 and 70002. Sample 70001 at tt and fs_hot put a near-zero untrimmed
# offset inside a major carry step 10.5 mV wide, which CI's own seeds never did.
SEED = 7
SAMPLES = 2
CORNERS = ["tt", "fs_hot"]
ROW = "offset_trimmed"
FIGURES = ["offset_trimmed", "offset_untrimmed_sigma"]
OUT = ROOT / "build" / "signoff" / "offset_draws"


def simulate(out):
    command = ["signoff", "sim", "signoff/bukcal.toml", "offset", "--corner", ",".join(CORNERS),
               "--samples", str(SAMPLES), "--seed", str(SEED), "--out", str(out)]
    print(" ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


def verdict(rows, name=ROW):
    """'met' or 'missed' for the named row of a table that read_table gave."""
    found = [status for row, _, _, status in rows if row["name"] == name]
    if len(found) != 1:
        raise ResultError(f"the table holds {len(found)} rows {name}, not one")
    for word in ("missed", "met"):
        if found[0] == word or found[0].startswith(word + " "):
            return word
    raise ResultError(f"row {name} has the status {found[0]!r}, neither met nor missed")


def figures(path, names=FIGURES):
    """(row, where, value, unit) of the named rows in a values.csv from signoff sim."""
    if not path.exists():
        raise ResultError(f"signoff wrote no {path.name}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultError(f"{path.name} has no columns row, where, value and unit")
        lines = [(line["row"], line["where"], line["value"], line["unit"]) for line in reader
                 if line["row"] in names]
    if not lines:
        raise ResultError(f"{path.name} holds no value of {', '.join(names)}")
    return lines


def listed(pending_text, key):
    """Whether a pending list holds a row under exactly this key."""
    keys = [line.split()[0] for line in pending_text.splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    return key in keys


def outcome(status, is_listed):
    """Exit status and message: a miss fails unless the pending list holds it, and a listed row
    whose figure is met fails too, so that the row is taken out."""
    if status == "missed":
        return (0, f"{ROW} missed on these draws, a listed miss") if is_listed else \
               (1, f"{ROW} missed on these draws")
    if is_listed:
        return 1, f"{ROW} met on these draws, so its row must leave the pending list"
    return 0, f"{ROW} met on these draws"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    parser.add_argument("--pending", type=pathlib.Path,
                        help="pass a miss that this list holds under the key offset_trimmed")
    args = parser.parse_args()

    status = simulate(args.out.resolve())
    try:
        rows = read_table(args.out / "spec" / "table.md", spec_rows("bukcal"))
        for row, where, value, unit in figures(args.out / "spec" / "values.csv"):
            print(f"{row} {where}: {value} {unit}")
        result = verdict(rows)
        pending = args.pending.read_text() if args.pending else None
    except (ResultError, OSError) as error:
        print(f"offset draws: {error} (signoff sim exited {status})", file=sys.stderr)
        return 2
    code, message = outcome(result, pending is not None and listed(pending, ROW))
    print(f"offset draws: {message}")
    return code


if __name__ == "__main__":
    sys.exit(main())
