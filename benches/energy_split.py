#!/usr/bin/env python3
"""Read energy of the access bench by part: the signoff access deck run again with a 0 V source
in the supply of every block and of every group of devices on vdd in the extracted slice."""

import argparse
import concurrent.futures
import contextlib
import io
import os
import pathlib
import re
import signal
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import access_post  # noqa: E402
from tools import measure, waveform  # noqa: E402
from tools.ngspice import SimulationError, check_reply, parse_measures  # noqa: E402

CONFIGURATION = "signoff/bukcal.toml"
SUPPLY = "vdd"
AGREEMENT = 0.005
ACCESS_SHIFT = 5e-12
FIGURES = ["read_access_ns", "weak_split_mv", "read_energy_pj", "read_errors"]
PLAIN_MINUTES = 90
SPLIT_MINUTES = 60
PRINTING = threading.Lock()


class NetlistError(ValueError):
    """A netlist that the supply split can't read or can't place completely."""


class SplitError(RuntimeError):
    """A split run whose figures are missing or disagree."""


# Parts

@dataclass(frozen=True)
class Split:
    subckt: str
    kind: str          # by instance name, or by the net across a transistor's channel
    parts: tuple       # key, label, then the name pattern or the channel and gate patterns
    rest: tuple = ()   # key and label of the wells, wiring and fixed gates on the supply
    parent: str = ""


MACRO = Split("bukcal_macro", "instance", (
    ("control", "control", r"xcontrol"),
    ("slices", "eight column slices", r"xslice\d+"),
    ("rows", "row drivers", r"xrow\d+"),
    ("array", "array", r"xarray")))

CONTROL_TIMING = Split("control_timing", "instance", (
    ("fire", "fire pulse gates and the four fire drivers", r"xchain3|xfire\w+"),
    ("precharge", "precharge drivers", r"xprecharge\d+"),
    ("chains", "delay chains", r"xchain(1[a-d]|2)?"),
    ("select", "select drivers", r"xa0_b|xselect\d+_\d+"),
    ("latch", "latch enable", r"xlatch\d+"),
    ("hold", "hold and its reopening delay", r"xlate\d+|xhold\d+"),
    ("wordline", "word-line enable", r"xstop\d+|xwordline\d+"),
    ("clock", "clock buffers", r"xclock\d+"),
    ("gates", "access, write and calibrate gates", r"xaccess|xenable(_b)?|xwrite\d+|xwe\d+|xcalibrate\d+"),
    ("control_latches", "cen, we and cal latches", r"xlatch_(cen|we|cal)")), parent="control")

CONTROL_INPUTS = Split("control_inputs", "instance", (
    ("address", "address latches", r"xlatch_a\d+"),
    ("data", "data latches and their hold", r"xlatch_we_data|xhold_data\d+|xlatch_d\d+"),
    ("predecoders", "predecoders and address inverters", r"xa\d+_b|xpredecode_[xy]")), parent="control")

# The extracted slice is flat, so its devices are told apart by the net on the other side of
# their channel, and by the gate where the net alone is ambiguous (d and d_b).
COLUMN_SLICE = Split("column_slice", "channel", (
    ("node_precharge", "amplifier node precharge", r"xsense_(na|nb|src|d|d_b)", r"xsense_hold_b"),
    ("amplifier_gates", "amplifier gates (hold, set, isolate, precharge)",
     r"xsense_(hold_mid|set_mid|iso_mid|precharge)", None),
    ("output", "output latches with their 20 fF loads", r"xoutput_\w+|dout", None),
    ("bitline", "bitline precharge", r"blb?\d+", None),
    ("amplifier_latch", "amplifier latch and output inverters", r"xsense_d|xsense_d_b|q|q_b",
     r"xsense_d|xsense_d_b"),
    ("dataline", "data-line precharge", r"dlb?", None),
    ("write", "write drivers", r"xwrite_\w+", None),
    ("trim", "trim drivers", r"xsense_(trim_b\d+|gate_[ab]\d+|gate_cal|calibrate_b)", None)),
    rest=("wells", "wells, wiring and fixed gates on vdd"), parent="slices")

DECK_SPLITS = (MACRO, CONTROL_TIMING, CONTROL_INPUTS)
CELL_SPLITS = (COLUMN_SLICE,)
TRANSISTOR = re.compile(r"sg13_(lv|hv)_[np]mos", re.IGNORECASE)


# Netlist rewrite

def logical_lines(text):
    """Lines of a SPICE text with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(line):
    """(name, nodes, the words after the nodes) of an instance, capacitor or resistor line."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise NetlistError(f"can't read the instance line {line!r}")
        return words[0], plain[:-1], [plain[-1]] + [word for word in words[1:] if "=" in word]
    if kind in "cr":
        if len(words) < 4:
            raise NetlistError(f"can't read the line {line!r}")
        return words[0], words[1:3], words[3:]
    raise NetlistError(f"can't tell the nodes of {words[0]} in {line!r}")


def instance_part(split, name, nodes, after, supply):
    found = [key for key, _, pattern in split.parts if re.fullmatch(pattern, name, re.IGNORECASE)]
    if len(found) > 1:
        raise NetlistError(f"{split.subckt}: {name} matches the parts {', '.join(found)}")
    return {index: found[0] for index, node in enumerate(nodes) if node == supply} if found else {}


def channel_part(split, name, nodes, after, supply):
    if not TRANSISTOR.fullmatch(after[0]) or supply not in (nodes[0], nodes[2]):
        return {}
    if len(nodes) != 4:
        raise NetlistError(f"{split.subckt}: transistor {name} has {len(nodes)} nodes, not 4")
    drain, gate, source, _ = nodes
    if drain == source:
        raise NetlistError(f"{split.subckt}: transistor {name} has both ends of its channel on {supply}")
    other = source if drain == supply else drain
    found = [key for key, _, channel, gate_pattern in split.parts
             if re.fullmatch(channel, other, re.IGNORECASE)
             and (gate_pattern is None or re.fullmatch(gate_pattern, gate, re.IGNORECASE))]
    if len(found) != 1:
        what = f"the parts {', '.join(found)}" if found else "no part"
        raise NetlistError(f"{split.subckt}: transistor {name} from {supply} to {other} "
                           f"(gate {gate}) matches {what}")
    return {0 if drain == supply else 2: found[0]}


def split_supply(text, split, supply=SUPPLY):
    """The text with each connection to the supply inside one subcircuit moved onto the net of
    its part, which a 0 V source feeds from the supply port."""
    lines = logical_lines(text)
    starts = [number for number, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(split.subckt)}\s", line + " ", re.IGNORECASE)]
    if len(starts) != 1:
        raise NetlistError(f"the netlist defines {split.subckt} {len(starts)} times, not once")
    start = starts[0]
    end = next((number for number in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[number], re.IGNORECASE)), None)
    if end is None:
        raise NetlistError(f"{split.subckt} has no .ends")
    if supply not in lines[start].split()[2:]:
        raise NetlistError(f"{split.subckt} has no port {supply}")

    assign = {"instance": instance_part, "channel": channel_part}[split.kind]
    rest = split.rest[0] if split.rest else None
    used = set()
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith(("*", ".")) or supply not in words[1:]:
            body.append(line)
            continue
        name, nodes, after = element(line)
        stray = split.kind == "channel" and name[0] in "xX" and not TRANSISTOR.fullmatch(after[0])
        if after[0] == supply or stray:
            raise NetlistError(f"can't read the instance line {line!r}")
        if supply not in nodes:
            body.append(line)
            continue
        claims = assign(split, name, nodes, after, supply)
        for index, node in enumerate(nodes):
            if node != supply:
                continue
            key = claims.get(index, rest)
            if key is None:
                raise NetlistError(f"{split.subckt}: {name} is on {supply}, and no part takes it")
            nodes[index] = f"{supply}_{key}"
            used.add(key)
        body.append(" ".join([name] + nodes + after))

    keys = [part[0] for part in split.parts] + ([rest] if rest else [])
    missing = [key for key in keys if key not in used]
    if missing:
        raise NetlistError(f"{split.subckt}: nothing on {supply} for the parts {', '.join(missing)}")
    sources = ["* supply of each part through its own 0 V source"]
    sources += [f"vpart_{key} {supply}_{key} {supply} 0" for key in keys]
    return "\n".join(lines[:start + 1] + sources + body + lines[end:]) + "\n"


def instance_paths(text, subckt):
    """Dotted paths from the top level to every instance of a subcircuit."""
    inside = ""
    children = {}
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower()
        elif words[0].lower() == ".ends":
            inside = ""
        elif words[0][0].lower() == "x":
            children.setdefault(inside, []).append((words[0].lower(), element(line)[2][0].lower()))

    def walk(parent, prefix, depth):
        if depth > 20:
            raise NetlistError(f"the hierarchy above {subckt} does not end")
        for name, cell in children.get(parent, []):
            if cell == subckt.lower():
                yield prefix + name
            elif cell in children:
                yield from walk(cell, prefix + name + ".", depth + 1)

    paths = list(walk("", "", 0))
    if not paths:
        raise NetlistError(f"nothing instantiates {subckt}")
    return paths


def source_vectors(text, split):
    """For each part key of a split, the current vectors of its sources in every instance."""
    keys = [part[0] for part in split.parts] + ([split.rest[0]] if split.rest else [])
    paths = instance_paths(text, split.subckt)
    return {key: [f"i(v.{path}.vpart_{key})" for path in paths] for key in keys}


def labels(splits):
    return {part[0]: part[1] for split in splits for part in split.parts + ((split.rest,) if split.rest else ())}


# Split deck

def replace_once(text, pattern, replacement, what):
    new, count = re.subn(pattern, replacement, text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise NetlistError(f"the run deck has {count} {what}, not one")
    return new


def split_deck(deck, cells):
    """The split deck, its cells and the current vectors of every part."""
    for split in DECK_SPLITS:
        deck = split_supply(deck, split)
    for split in CELL_SPLITS:
        cells = split_supply(cells, split)
    whole = deck + cells
    vectors = {}
    for split in DECK_SPLITS + CELL_SPLITS:
        vectors.update(source_vectors(whole, split))
    every = " ".join(vector for group in vectors.values() for vector in group)

    deck = replace_once(deck, r"^\.include\s+cells\.spice\s*$", ".include cells_split.spice",
                        "includes of cells.spice")
    # With the sources in, KLU's operating point did not converge (its gmin stepping ran on past
    # two minutes), so the split deck takes ngspice's default solver.
    deck = replace_once(deck, r"^(\.options\b.*?)\s+klu\b", r"\1", ".options lines with klu")
    deck = replace_once(deck, r"^(\.save\s.*)$", rf"\1 {every}", ".save lines")
    deck = replace_once(deck, r"^(\s*wrdata\s+)access\.dat(\s.*)$", rf"\1energy_split.dat\2 {every}",
                        "wrdata lines of access.dat")
    return deck, cells, vectors


# Energy

def part_energies(t, currents, vdd, windows):
    """Mean energy a read of each part, in J, from the currents of its sources."""
    energies = {}
    for key, traces in currents.items():
        if not traces:
            raise measure.MeasurementError(f"part {key} has no source")
        total = np.sum([np.asarray(trace, dtype=float) for trace in traces], axis=0)
        charges = measure.drawn_charges(t, total, windows)
        energies[key] = vdd * sum(charges) / len(charges)
    return energies


def check_sum(parts, total, what, tolerance=AGREEMENT):
    """Sum of the parts, which must agree with the total within the tolerance."""
    if not parts:
        raise SplitError(f"{what}: no parts to add")
    added = sum(parts)
    if not total > 0:
        raise SplitError(f"{what}: the total is {total:.4g} J, not above zero")
    if abs(added - total) > tolerance * total:
        raise SplitError(f"{what}: the parts add up to {added * 1e12:.4f} pJ against "
                         f"{total * 1e12:.4f} pJ, {100 * (added / total - 1):+.2f}%")
    return added


def check_access(split, plain, limit=ACCESS_SHIFT):
    """The split deck's read access against the plain deck's, both in ns."""
    shift = (split - plain) * 1e-9
    if abs(shift) > limit:
        raise SplitError(f"the sources moved read access by {shift * 1e12:+.1f} ps, more than "
                         f"{limit * 1e12:.0f} ps ({split:.4f} against {plain:.4f} ns)")
    return shift


def tree():
    """(key, children) of the macro's parts in table order."""
    children = {}
    for split in DECK_SPLITS[1:] + CELL_SPLITS:
        children.setdefault(split.parent, [])
        children[split.parent] += [part[0] for part in split.parts]
        if split.rest:
            children[split.parent].append(split.rest[0])
    return [(part[0], children.get(part[0], [])) for part in MACRO.parts]


def energy_by_part(path, vdd, vectors):
    """Energies of every part and of vmacro, in J, with the sums checked."""
    columns = ["i(vmacro)"] + [vector for group in vectors.values() for vector in group]
    wave = waveform.load(path, columns)
    windows = access_post.energy_windows()
    energies = part_energies(wave.time, {key: [wave[v] for v in group] for key, group in vectors.items()},
                             vdd, windows)
    total, _ = measure.read_energy(wave.time, wave["i(vmacro)"], vdd, windows)
    leaves = []
    for key, children in tree():
        if children:
            check_sum([energies[child] for child in children], energies[key], f"parts of {key}")
            leaves += [energies[child] for child in children]
        else:
            leaves.append(energies[key])
    added = check_sum(leaves, total, "parts of the macro against vmacro")
    return energies, added, total


# Runs

def corner_vdd(corner):
    path = ROOT / CONFIGURATION
    while True:
        data = tomllib.loads(path.read_text())
        for entry in data.get("corner", []):
            if entry["name"] == corner:
                return float(entry["vdd"])
        if "include" not in data:
            raise SplitError(f"{CONFIGURATION} has no corner {corner}")
        path = ROOT / data["include"]


def run_timed(command, log, cwd, minutes, env=None):
    """Exit code and CPU seconds of a command and everything it waited for."""
    with open(log, "w") as handle:
        handle.write(" ".join(map(str, command)) + "\n")
        handle.flush()
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        deadline = time.monotonic() + 60 * minutes
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                return process.returncode, usage.ru_utime + usage.ru_stime
            if time.monotonic() > deadline:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                raise SplitError(f"{command[0]} ran past {minutes} minutes; see {log}")
            time.sleep(2)


@dataclass
class Result:
    corner: str
    energies: dict = None
    added: float = 0.0
    total: float = 0.0
    plain: dict = None
    split: dict = None
    plain_cpu: float = 0.0
    split_cpu: float = 0.0
    problem: str = ""


def run_corner(corner, out):
    """The plain access deck through signoff, then the split deck in the same run folder."""
    result = Result(corner)
    try:
        vdd = corner_vdd(corner)
        folder = out / f"bukcal.energy_split.{corner}"
        status, result.plain_cpu = run_timed(
            ["signoff", "sim", CONFIGURATION, "access", "--corner", corner, "-j", "1", "--out", folder],
            out / f"bukcal.energy_split.{corner}.log", ROOT, PLAIN_MINUTES)
        point = folder / "spec" / "access" / corner
        # signoff sim exits 1 for any row missed, read_energy at tt among them, so the figures
        # that access_post.py printed tell whether the plain run ended.
        needed = [point / "run.sp", point / "cells.spice", point / "post.log", folder / "spice" / ".spiceinit"]
        absent = [str(path.relative_to(ROOT)) for path in needed if not path.exists()]
        if absent:
            raise SplitError(f"signoff sim (exit {status}) left no {', '.join(absent)}")
        result.plain = parse_measures(point.joinpath("post.log").read_text(), FIGURES)

        deck, cells, vectors = split_deck(point.joinpath("run.sp").read_text(),
                                          point.joinpath("cells.spice").read_text())
        point.joinpath("energy_split.sp").write_text(deck)
        point.joinpath("cells_split.spice").write_text(cells)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"), PDK="ihp-sg13g2",
                           OPENBLAS_NUM_THREADS="1")
        log = point / "energy_split.log"
        status, result.split_cpu = run_timed(["stdbuf", "-oL", "ngspice", "-b", "energy_split.sp"],
                                             log, point, SPLIT_MINUTES, environment)
        check_reply(log.read_text(), "running the split deck")
        if status != 0:
            raise SplitError(f"ngspice exited {status} on the split deck; see {log}")

        # access_post.py prints as it measures, and sys.stdout is the whole process's, so one
        # corner at a time takes it over.
        printed = io.StringIO()
        with PRINTING, contextlib.redirect_stdout(printed):
            result.split = access_post.figures(point / "energy_split.dat", vdd)
        point.joinpath("energy_split_post.log").write_text(printed.getvalue())
        if result.split.get("read_errors") != 0 or "read_access_ns" not in result.split:
            raise SplitError(f"the split deck read wrong bits or gave no read access; see "
                             f"{point / 'energy_split_post.log'}")
        result.energies, result.added, result.total = energy_by_part(point / "energy_split.dat", vdd, vectors)
        check_access(result.split["read_access_ns"], result.plain["read_access_ns"])
    except (SplitError, NetlistError, SimulationError, measure.MeasurementError,
            waveform.WaveformError, OSError) as error:
        result.problem = str(error)
    return result


# Tables

def rst_table(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def picojoules(energy):
    # Parts that switch nothing in a read, such as the wells, end within 0.1 fJ of zero on
    # either side, and a bare minus sign there reads like a fault.
    return f"{energy * 1e12:.3f}".replace("-0.000", "0.000")


def energy_table(results):
    names = labels(DECK_SPLITS + CELL_SPLITS)
    rows = []
    for key, children in tree():
        rows.append([names[key]] + [picojoules(r.energies[key]) for r in results])
        rows += [["- " + names[child]] + [picojoules(r.energies[child]) for r in results]
                 for child in children]
    rows.append(["sum of the parts"] + [f"{r.added * 1e12:.4f}" for r in results])
    rows.append(["vmacro"] + [f"{r.total * 1e12:.4f}" for r in results])
    return rst_table(["Part, pJ a read"] + [r.corner for r in results], rows)


def figure_table(results):
    rows = []
    for name, digits in (("read_access_ns", 4), ("weak_split_mv", 2), ("read_energy_pj", 4)):
        rows.append([name] + [f"{value:.{digits}f}" for r in results
                              for value in (r.plain[name], r.split[name])])
    rows.append(["CPU time (s)"] + [f"{value:.0f}" for r in results for value in (r.plain_cpu, r.split_cpu)])
    header = ["Figure"] + [f"{r.corner} {deck}" for r in results for deck in ("plain", "split")]
    return rst_table(header, rows)


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise SplitError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="corners at a time, one thread each")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "signoff")
    args = parser.parse_args()
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)
    commit = revision()

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: run_corner(corner, args.out), args.corners))

    print(f"Read energy by part, access deck of signoff on tree {commit}, extracted slice, mean of "
          "the four timed reads")
    measured = [result for result in results if result.energies]
    if measured:
        print(energy_table(measured))
        print()
        print(figure_table(measured))
    failed = [result for result in results if result.problem]
    for result in failed:
        print(f"{result.corner}: {result.problem}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
