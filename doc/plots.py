#!/usr/bin/env python3
"""Curves of the datasheet from one signoff run folder."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import plan  # noqa: E402
from tools import snm, waveform  # noqa: E402

LIMITS = ROOT / "signoff" / "bukcal.limits.toml"
FIGURES = ("offset_vs_code", "untrimmed_offset", "read_waveform", "butterfly")

CODES = 32
MIDDLE_CODE = 16
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
TRIMMED_ROW = "offset_trimmed"
TRIMMED_STRETCH_ROW = "offset_trimmed_stretch"
UNTRIMMED_ROW = "offset_untrimmed_sigma"
UNTRIMMED_FIGURE = "untrimmed_mv"

# signoff's sigma is over figures printed to 0.001 mV, so ours agrees to rounding
SIGMA_TOLERANCE_MV = 0.002

# Row 15 at column 0 puts the far cell (column 14) on bit 7's data lines, the ones the bench saves
READ_ADDRESS = 30
BEFORE_EDGE = 1e-9
AFTER_EDGE = 6e-9

WIDTH_INCHES = 6.4
DPI = 100
COLOURS = ("#1f4e9c", "#c23b22", "#2e8b57", "#8e44ad", "#d98c00", "#555555")

_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
_SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
_SIGMA = re.compile(r"^(\w+), sigma of (\d+) samples$")
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    """An input that is missing or can't be read, so no figure is drawn."""


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise PlotError(f"{path}: file not found") from None
    except UnicodeDecodeError:
        raise PlotError(f"{path}: not a text file") from None
    except OSError as error:
        raise PlotError(f"{path}: can't read ({error.strerror})") from None


def finite_numbers(fields, where):
    for field in fields:
        if not re.fullmatch(_NUMBER, field):
            raise PlotError(f"{where}: {field!r} is not a number")
    numbers = [float(field) for field in fields]
    if not all(math.isfinite(number) for number in numbers):
        raise PlotError(f"{where}: a value is out of range")
    return numbers


# Limits and corners

def limits():
    """Corner names in the specification's order, and the trimmed offset's two limits in mV."""
    try:
        table = tomllib.loads(read_text(LIMITS))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{LIMITS}: {error}") from None
    corners = [corner.get("name") for corner in table.get("corner", [])]
    rows = {row.get("name"): row for row in table.get("spec", [])}
    if not corners or not all(corners):
        raise PlotError(f"{LIMITS}: no named corners")
    bounds = []
    for name in (TRIMMED_ROW, TRIMMED_STRETCH_ROW):
        if name not in rows or "max" not in rows[name]:
            raise PlotError(f"{LIMITS}: no row {name} with a max")
        bounds.append(float(rows[name]["max"]))
    return corners, tuple(bounds)


def in_corner_order(items, corners):
    """Items of a dict keyed by corner, in the specification's order, unknown corners last."""
    rank = {name: index for index, name in enumerate(corners)}
    return dict(sorted(items.items(), key=lambda item: (rank.get(item[0], len(rank)), item[0])))


# Model bench parameters

def read_model_params(path):
    """Corner and the flip point at codes 0 to 31 in mV, from one model_params.txt."""
    entries = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path} line {number}"
        name, values = fields[0], fields[1:]
        if not _NAME.match(name) or not values:
            raise PlotError(f"{where}: garbled line {line.strip()!r}")
        if name in entries:
            raise PlotError(f"{where}: {name} given twice")
        if name == "corner":
            if len(values) != 1 or not _NAME.match(values[0]):
                raise PlotError(f"{where}: garbled corner {' '.join(values)!r}")
            entries[name] = values[0]
        else:
            entries[name] = finite_numbers(values, f"{where} ({name})")

    for name in ("corner", "offset_code_mv"):
        if name not in entries:
            raise PlotError(f"{path}: no {name} line")
    offsets = entries["offset_code_mv"]
    if len(offsets) != CODES:
        raise PlotError(f"{path}: offset_code_mv holds {len(offsets)} values, not {CODES} (codes 0 to 31)")
    return entries["corner"], np.array(offsets)


def model_offsets(run, corners):
    """Flip point against code at each corner of the run's model bench."""
    paths = sorted((Path(run) / "spec" / "model").glob("*/model_params.txt"))
    if not paths:
        raise PlotError(f"{run}: no spec/model/*/model_params.txt, so the run holds no model bench")
    curves = {}
    for path in paths:
        corner, offsets = read_model_params(path)
        if corner != path.parent.name:
            raise PlotError(f"{path}: the file is of corner {corner}, its folder of {path.parent.name}")
        curves[corner] = offsets
    return in_corner_order(curves, corners)


# Offset samples

def read_values(path):
    """Rows of signoff's values.csv, each value a finite number."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if not header:
        raise PlotError(f"{path}: empty file")
    missing = [column for column in VALUES_COLUMNS if column not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} (columns: {', '.join(header)})")

    records = []
    for fields in reader:
        where = f"{path} line {reader.line_num}"
        if not fields:
            continue
        if len(fields) != len(header):
            raise PlotError(f"{where}: {len(fields)} fields for {len(header)} columns")
        record = dict(zip(header, fields))
        record["value"] = finite_numbers([record["value"].strip()], where)[0]
        records.append(record)
    if not records:
        raise PlotError(f"{path}: no rows")
    return records


def row_records(records, row, path, unit):
    found = [record for record in records if record["row"] == row]
    if not found:
        raise PlotError(f"{path}: no row {row}, so the run has no offset samples")
    for record in found:
        if record["unit"] != unit:
            raise PlotError(f"{path}: row {row} is in {record['unit']!r}, not {unit}")
    return found


def read_bench_figure(path, name):
    """The one value that a bench's log prints as 'name = number'."""
    values = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.startswith(f"{name} ="):
            continue
        match = re.fullmatch(rf"{name} = ({_NUMBER})\s*", line)
        if not match:
            raise PlotError(f"{path} line {number}: garbled figure {line.strip()!r}")
        values.append(finite_numbers([match.group(1)], f"{path} line {number}")[0])
    if not values:
        raise PlotError(f"{path}: no {name}")
    if len(values) > 1:
        raise PlotError(f"{path}: {name} printed {len(values)} times")
    return values[0]


def offset_samples(run, corners):
    """Untrimmed (signed) and trimmed (absolute) offset of each sample in mV, by corner and sample.

    values.csv holds each trimmed sample but only the sigma of the untrimmed ones, so the untrimmed
    figures come from each sample's offset bench log and are checked against that sigma.
    """
    run = Path(run)
    path = run / "spec" / "values.csv"
    records = read_values(path)

    trimmed = {}
    for record in row_records(records, TRIMMED_ROW, path, "mV"):
        match = _SAMPLE.match(record["where"])
        if not match:
            raise PlotError(f"{path}: {TRIMMED_ROW} at {record['where']!r} is not a sample")
        corner, sample = match.group(1), int(match.group(2))
        if sample in trimmed.setdefault(corner, {}):
            raise PlotError(f"{path}: {TRIMMED_ROW} {record['where']} appears twice")
        trimmed[corner][sample] = record["value"]

    untrimmed = {}
    for record in row_records(records, UNTRIMMED_ROW, path, "mV"):
        match = _SIGMA.match(record["where"])
        if not match:
            raise PlotError(f"{path}: {UNTRIMMED_ROW} at {record['where']!r} is not a sigma of samples")
        corner, count = match.group(1), int(match.group(2))
        if corner in untrimmed:
            raise PlotError(f"{path}: {UNTRIMMED_ROW} at {corner} appears twice")
        if count < 2:
            raise PlotError(f"{path}: {UNTRIMMED_ROW} at {corner} is over {count} sample")
        values = {}
        for sample in range(1, count + 1):
            log = run / "spec" / "offset" / f"{corner}_sample_{sample}" / "command.log"
            values[sample] = read_bench_figure(log, UNTRIMMED_FIGURE)
        sigma = float(np.std(list(values.values()), ddof=1))
        if abs(sigma - record["value"]) > SIGMA_TOLERANCE_MV:
            raise PlotError(f"{run}: the untrimmed offsets in the logs at {corner} have a sigma of "
                            f"{sigma:.3f} mV, and values.csv says {record['value']:.3f} mV")
        untrimmed[corner] = values

    if set(trimmed) != set(untrimmed):
        raise PlotError(f"{path}: trimmed samples at {', '.join(sorted(trimmed))} but untrimmed at "
                        f"{', '.join(sorted(untrimmed))}")
    for corner in trimmed:
        if set(trimmed[corner]) != set(untrimmed[corner]):
            raise PlotError(f"{path}: at {corner} the trimmed samples are {sorted(trimmed[corner])} "
                            f"and the untrimmed ones {sorted(untrimmed[corner])}")
    return in_corner_order(untrimmed, corners), in_corner_order(trimmed, corners)


# Access bench read

def read_edge():
    return next(edge for edge in plan.ACCESS_TIMED_READS if plan.ACCESS[edge].addr == READ_ADDRESS)


def access_read(path):
    """Traces of one read around its rising clock edge, time in ns from that edge."""
    slice_ = plan.ACCESS_WEAK_SLICE
    columns = {"clk": "v(clk)", "word line": f"v({plan.ACCESS_FAR_WORDLINE})", "fire": "v(xmacro.fire)",
               "dl": f"v({slice_}.dl)", "dlb": f"v({slice_}.dlb)"}
    douts = [f"v(dout{bit})" for bit in range(plan.BITS)]
    try:
        wave = waveform.load(path, list(columns.values()) + douts)
    except waveform.WaveformError as error:
        raise PlotError(str(error)) from None

    number = read_edge()
    edge = plan.edge_time(number)
    start, stop = edge - BEFORE_EDGE, edge + AFTER_EDGE
    t = wave.time
    if t[0] > start or t[-1] < stop:
        raise PlotError(f"{path}: the record runs from {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns, "
                        f"short of the read from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    # one point beyond each end, so the traces span the whole window
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")) + 1, len(t))
    inside = slice(first, last)
    words = plan.ACCESS_CHECKED_READS[number - 1], plan.ACCESS_CHECKED_READS[number]
    traces = {"time": (t[inside] - edge) * 1e9, "window": (-BEFORE_EDGE * 1e9, AFTER_EDGE * 1e9),
              "title": f"Read of word {READ_ADDRESS} at tt ({words[0]:#04x} to {words[1]:#04x}), "
                       f"data lines of bit {plan.BITS - 1}"}
    for label, column in columns.items():
        traces[label] = wave[column][inside]
    traces["dout"] = [wave[column][inside] for column in douts]
    return traces


# Butterfly

def butterfly(path):
    """The two curves of the read butterfly as (q, q_b) pairs, and each lobe's square side in V."""
    try:
        curves = snm.read_butterfly(path)
        sides = snm.lobe_squares(*curves)
    except snm.ButterflyError as error:
        message = str(error)
        raise PlotError(message if str(path) in message else f"{path}: {message}") from None
    return curves, sides


# Drawing

def caption(run, source, label=None):
    text = f"{Path(run).resolve().name}: {source}"
    return f"{text}, {label}" if label else text


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError(f"matplotlib is missing for {sys.executable}") from None
    matplotlib.use("Agg")
    matplotlib.rcdefaults()
    matplotlib.rcParams.update({
        "font.family": "DejaVu Sans", "font.size": 8, "axes.titlesize": 9, "axes.labelsize": 8,
        "lines.linewidth": 1.0, "axes.grid": True, "grid.color": "#dddddd", "grid.linewidth": 0.5,
        "legend.fontsize": 7, "legend.frameon": False, "savefig.dpi": DPI,
        "path.simplify": True,
    })
    import matplotlib.pyplot as plt
    return plt


def save(plt, figure, text, path):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="#555555", ha="left", va="bottom")
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def draw_offset_vs_code(plt, curves, text, path):
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, 3.6))
    codes = np.arange(CODES)
    for index, (corner, offsets) in enumerate(curves.items()):
        axes.plot(codes, offsets, marker="o", markersize=2.5, color=COLOURS[index % len(COLOURS)],
                  label=corner)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.axvline(MIDDLE_CODE, color="#999999", linewidth=0.6, linestyle="--")
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xticks(range(0, CODES, 4))
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset (mV of data-line split)")
    axes.set_title("Sense amplifier flip point against trim code, model bench")
    axes.legend(loc="upper left")
    figure.subplots_adjust(left=0.11, right=0.98, top=0.91, bottom=0.17)
    save(plt, figure, text, path)


def draw_untrimmed_offset(plt, untrimmed, trimmed, bounds, text, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_INCHES, 3.4))
    corners = list(untrimmed)
    for index, corner in enumerate(corners):
        colour = COLOURS[index % len(COLOURS)]
        for axes, samples in ((left, untrimmed[corner]), (right, trimmed[corner])):
            numbers = sorted(samples)
            spread = np.linspace(-0.25, 0.25, len(numbers)) if len(numbers) > 1 else np.zeros(1)
            axes.plot(index + spread, [samples[n] for n in numbers], linestyle="none", marker="o",
                      markersize=3, color=colour)
        sigma = np.std(list(untrimmed[corner].values()), ddof=1)
        left.annotate(f"{sigma:.1f}", (index, 1.0), xycoords=("data", "axes fraction"),
                      xytext=(0, -10), textcoords="offset points", ha="center", fontsize=7)

    maximum, stretch = bounds
    right.axhline(maximum, color="#c23b22", linewidth=0.8)
    right.axhline(stretch, color="#c23b22", linewidth=0.6, linestyle="--")
    right.text(len(corners) - 0.5, maximum, f"limit {maximum:g} mV", ha="right", va="bottom",
               fontsize=7, color="#c23b22")
    right.text(len(corners) - 0.5, stretch, f"stretch {stretch:g} mV", ha="right", va="bottom",
               fontsize=7, color="#c23b22")
    right.set_ylim(0, 1.15 * max(maximum, max(max(s.values()) for s in trimmed.values())))
    left.axhline(0, color="black", linewidth=0.6)
    low, high = left.get_ylim()
    left.set_ylim(low, high + 0.12 * (high - low))

    for axes in (left, right):
        axes.set_xticks(range(len(corners)))
        axes.set_xticklabels(corners, rotation=30)
        axes.set_xlim(-0.6, len(corners) - 0.4)
    left.set_ylabel("offset (mV)")
    left.set_title("Untrimmed, code 16 (sigma in mV)")
    right.set_title("Trimmed, absolute")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.9, bottom=0.24, wspace=0.25)
    save(plt, figure, text, path)


def draw_read_waveform(plt, traces, text, path):
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(WIDTH_INCHES, 4.8),
                                gridspec_kw={"height_ratios": [1.3, 1, 1]})
    t = traces["time"]
    for index, label in enumerate(("clk", "word line", "fire")):
        axes[0].plot(t, traces[label], color=COLOURS[index], label=label)
    axes[1].plot(t, traces["dl"], color=COLOURS[0], label="dl")
    axes[1].plot(t, traces["dlb"], color=COLOURS[1], label="dlb")
    for bit, trace in enumerate(traces["dout"]):
        axes[2].plot(t, trace, color=COLOURS[2], linewidth=0.8, label="dout[7:0]" if bit == 0 else None)
    for panel in axes:
        panel.set_ylabel("V")
        panel.legend(loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes[0].set_title(traces["title"])
    axes[2].set_xlabel("time from the bench's rising clock edge (ns)")
    axes[2].set_xlim(*traces["window"])
    figure.subplots_adjust(left=0.09, right=0.83, top=0.94, bottom=0.13, hspace=0.12)
    save(plt, figure, text, path)


def draw_butterfly(plt, curves, sides, text, path):
    figure, axes = plt.subplots(figsize=(WIDTH_INCHES, 4.6))
    (q_a, q_b_a), (q_b, q_b_b) = curves
    axes.plot(q_a, q_b_a, color=COLOURS[0], label="q forced")
    axes.plot(q_b, q_b_b, color=COLOURS[1], label="q_b forced")
    axes.set_aspect("equal")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("q_b (V)")
    low, high = sides
    axes.set_title(f"Read butterfly at tt, largest squares {low * 1e3:.1f} mV (q low) "
                   f"and {high * 1e3:.1f} mV (q high)")
    axes.legend(loc="upper right")
    figure.subplots_adjust(left=0.1, right=0.95, top=0.92, bottom=0.13)
    save(plt, figure, text, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a signoff run folder.")
    parser.add_argument("run", help="signoff's output folder of signoff/bukcal.toml")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--label", help="where the run comes from, for the caption line")
    parser.add_argument("--only", help=f"some of {', '.join(FIGURES)}, with commas between them")
    arguments = parser.parse_args(argv)

    chosen = FIGURES
    if arguments.only:
        chosen = tuple(name.strip() for name in arguments.only.split(","))
        unknown = [name for name in chosen if name not in FIGURES]
        if unknown:
            parser.error(f"no figure {', '.join(unknown)} (figures: {', '.join(FIGURES)})")

    run, out = Path(arguments.run), Path(arguments.out)
    try:
        written = draw(run, out, chosen, arguments.label)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"{path} ({path.stat().st_size / 1024:.1f} kB)")
    return 0


def draw(run, out, chosen, label=None):
    """Read every input first, so that a missing one leaves no figure behind."""
    if not run.is_dir():
        raise PlotError(f"{run}: no such run folder")
    corners, bounds = limits()

    sources = {
        "offset_vs_code": "spec/model/*/model_params.txt",
        "untrimmed_offset": "spec/values.csv, spec/offset/*_sample_*/command.log",
        "read_waveform": "spec/access/tt/access.dat",
        "butterfly": "spec/snm/tt/butterfly.txt",
    }
    data = {}
    if "offset_vs_code" in chosen:
        data["offset_vs_code"] = (model_offsets(run, corners),)
    if "untrimmed_offset" in chosen:
        data["untrimmed_offset"] = (*offset_samples(run, corners), bounds)
    if "read_waveform" in chosen:
        data["read_waveform"] = (access_read(run / sources["read_waveform"]),)
    if "butterfly" in chosen:
        data["butterfly"] = butterfly(run / sources["butterfly"])

    plt = pyplot()
    drawers = {"offset_vs_code": draw_offset_vs_code, "untrimmed_offset": draw_untrimmed_offset,
               "read_waveform": draw_read_waveform, "butterfly": draw_butterfly}
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise PlotError(f"{out}: can't make the folder ({error.strerror})") from None
    written = []
    for name in chosen:
        path = out / f"{name}.png"
        drawers[name](plt, *data[name], caption(run, sources[name], label), path)
        written.append(path)
    return written


if __name__ == "__main__":
    sys.exit(main())
