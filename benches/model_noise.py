#!/usr/bin/env python3
"""Noise at the sense amplifier's decision, input-referred, as an estimate from ngspice's .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so we estimate.
The column slice sits at one DC point from the middle of fire: fire high, precharge released,
column 0 selected, code 16, hold_b high (node pull-ups off), isolation on, dl and dlb at vdd.
Without the pull-ups na and nb have no DC level, so they sit on noiseless 1 kohm loads to vdd.

.noise gives the input-referred density S(f) of the split dl - dlb, from the pair, the legs and
the rest of the slice. Integrating over the fire window T averages that noise, so its variance
is the integral of S(f) sinc^2(pi f T), or S times 1/(2 T) where S is flat. The data lines add
the kT/C that precharge leaves, with each line's capacitance and their coupling taken from the
AC current into its source at the same point (selected bitline included). The pair has more
gate capacitance there than at the release, so this part reads a little high.

Left out: the reset noise of na, nb, d and d_b as the pull-ups release, the latch's noise, the
cell's read current noise on the bitline, and noise below 1 MHz, which counts as offset.

    benches/model_noise.py HEADER NETLIST FOLDER [--vdd V] [--temp C] [--window S]
"""

import argparse
import bisect
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.measure import MeasurementError  # noqa: E402
from tools.ngspice import SimulationError, check_reply, write_spiceinit  # noqa: E402

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# DC point
CODE = 16
LOAD = "1k"
ROWS = 16
BITLINE_WIRE = "5.6f"     # the array's estimate, 0.35 fF a cell
LEAF_CELLS = ["precharge", "column_mux", "write_driver", "sense_amp", "output_latch", "bitcell"]

# Sweeps
START = 1e6
STOP = 1e11
POINTS_PER_DECADE = 10
CAPACITANCE_FREQUENCY = 10e6
GRID_PER_DECADE = 2000
# ngspice's inoise_total must agree with our integral of its spectrum. It sums a power law for
# each generator, not for their total, so the two differ by 2% on the slice.
TOTAL_TOLERANCE = 0.1

DECK = "model_noise.sp"
LOG = "model_noise.log"
MARKER = "@@noise"
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def kt_over_c(capacitance, kelvin):
    """Rms voltage in V of kT/C."""
    if not capacitance > 0 or not kelvin > 0:
        raise MeasurementError(f"kT/C needs a positive capacitance and temperature, not {capacitance} F "
                               f"and {kelvin} K")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def split_sampled_noise(c_dl, c_dlb, c_mutual, kelvin):
    """Rms split dl - dlb in V of the charge left on two coupled lines in thermal equilibrium."""
    determinant = c_dl * c_dlb - c_mutual ** 2
    if not (c_dl > 0 and c_dlb > 0 and c_mutual >= 0 and determinant > 0):
        raise MeasurementError(f"data line capacitances {c_dl:.4g}, {c_dlb:.4g} and {c_mutual:.4g} F "
                               "are not a passive pair")
    effective = 2 * determinant / (c_dl + c_dlb - 2 * c_mutual)
    return math.sqrt(2) * kt_over_c(effective, kelvin), effective


def inner_nodes(netlist_text):
    """The sense amplifier's node names inside the slice, extracted (xsense_na) or schematic."""
    extracted = re.search(r"\bxsense_na\b", netlist_text)
    separator = "_" if extracted else "."
    return {name: f"xslice.xsense{separator}{name}" for name in ("na", "nb", "src", "hold_b", "isolate_b")}


def defined_cells(netlist_text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)}


def cell_files(netlist_text):
    """Netlists the deck needs beside signoff's, for the cells that it does not define."""
    defined = defined_cells(netlist_text)
    files = []
    if "column_slice" not in defined:
        files += [ROOT / f"build/cells/{cell}.spice" for cell in LEAF_CELLS if cell not in defined]
        files.append(ROOT / "spice/column_slice.sp")
    elif "bitcell" not in defined:
        files.append(ROOT / "build/cells/bitcell.spice")
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimulationError(f"missing {', '.join(missing)}; run make netlists")
    return files


def check_no_klu(*texts):
    for text in texts:
        if re.search(r"^\s*\.options?\b.*\bklu\b", text, re.IGNORECASE | re.MULTILINE):
            raise SimulationError("the header or netlist sets .options klu, which breaks .noise")


def deck(header, netlist, vdd, netlist_text):
    nodes = inner_nodes(netlist_text)
    level = f"{vdd:g}"
    trim = [(CODE >> bit) & 1 for bit in range(5)]
    lines = ["* sense amplifier noise at one DC point in the middle of fire, an estimate for the model",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in cell_files(netlist_text)]

    lines += ["", "* fire high, precharge released, column 0 selected, a read at code 16",
              f"vsupply vdd 0 {level}"]
    controls = {"precharge_b": vdd, "select0": vdd, "select0_b": 0, "select1": 0, "select1_b": vdd,
                "data": 0, "write_enable": 0, "fire": vdd, "latch": 0, "calibrate": 0}
    controls.update({f"trim{bit}": vdd * trim[bit] for bit in range(5)})
    lines += [f"v{name} {name} 0 {value:g}" for name, value in controls.items()]
    lines.append("xslice bl0 blb0 bl1 blb1 precharge_b select0 select0_b select1 select1_b data write_enable"
                 " fire latch calibrate trim4 trim3 trim2 trim1 trim0 dout vdd 0 column_slice")

    lines += ["", "* column 0 with its cells, word lines low, and the array's wire estimate"]
    lines += [f"xcell_r{row} bl0 blb0 0 vdd 0 bitcell" for row in range(ROWS)]
    lines += [f"xwire_bl0 bl0 0 cparasitic c={BITLINE_WIRE}", f"xwire_blb0 blb0 0 cparasitic c={BITLINE_WIRE}"]
    if "bitcell" not in defined_cells(netlist_text):
        # The DC point leaves the cells metastable, even with a .nodeset, so a source holds each
        # at 0. Their pass gates are off, so this moves neither figure, only the supply current.
        lines += [f"vstate_r{row} xcell_r{row}.q 0 0" for row in range(ROWS)]

    lines += ["", "* data lines at vdd, the split source on dl",
              f"vdl xslice.dl 0 dc {level} ac 1", f"vdlb xslice.dlb 0 dc {level} ac 0"]

    lines += ["", "* noiseless loads on na and nb in place of the pull-ups, which hold_b turns off in fire",
              f"rload_a {nodes['na']} vdd {LOAD} noisy=0", f"rload_b {nodes['nb']} vdd {LOAD} noisy=0"]

    # Each analysis solves the DC point again; it takes about a second.
    lines += ["", ".control", "set nobreak", "unset sqrnoise", "op"]
    lines += [f"let op_{name} = v({node})" for name, node in nodes.items()]
    lines += [f"echo {MARKER} op", "print " + " ".join(f"op_{name}" for name in nodes)]
    lines += [f"noise v({nodes['na']},{nodes['nb']}) vdl dec {POINTS_PER_DECADE} {START:g} {STOP:g}",
              f"echo {MARKER} total", "print inoise_total",
              "setplot noise1", f"echo {MARKER} spectrum", "print inoise_spectrum"]
    sweep = f"ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}"
    lines += [f"echo {MARKER} ac dl", sweep, f"echo {MARKER} drive dl", "print i(vdl) i(vdlb)",
              "alter vdl acmag=0", "alter vdlb acmag=1",
              f"echo {MARKER} ac dlb", sweep, f"echo {MARKER} drive dlb", "print i(vdl) i(vdlb)",
              f"echo {MARKER} end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _number(text, what):
    if not re.fullmatch(_NUMBER, text):
        raise MeasurementError(f"ngspice gave {what} as {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise MeasurementError(f"ngspice gave {what} as {text!r}")
    return value


def _sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        marker = re.match(rf"^{MARKER} (.+?)\s*$", line)
        if marker:
            name = marker.group(1)
            if name in sections:
                raise MeasurementError(f"the log has section {name} twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    for name in ("op", "total", "spectrum", "drive dl", "drive dlb", "end"):
        if name not in sections:
            raise MeasurementError(f"the log has no {name} section; ngspice stopped before it")
    return sections


def _assignments(lines, names, what):
    found = {}
    for line in lines:
        match = re.match(r"^\s*([\w()]+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise MeasurementError(f"{what} gives {name} twice")
            found[name] = match.group(2)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{what} gives no {', '.join(missing)}")
    return found


def _complex(text, what):
    parts = text.split(",")
    if len(parts) != 2:
        raise MeasurementError(f"ngspice gave {what} as {text!r}, not a complex number")
    return complex(_number(parts[0], what), _number(parts[1], what))


def _spectrum(lines):
    rows = []
    header = False
    for line in lines:
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"}:
            continue
        if re.match(r"^Index\s+frequency\s+inoise_spectrum$", stripped):
            header = True
            continue
        if not header:
            continue
        if stripped.startswith("inoise_total") or stripped.startswith("onoise_total"):
            continue
        fields = stripped.split()
        if len(fields) != 3 or not fields[0].isdigit():
            raise MeasurementError(f"unparsed line in the noise spectrum: {stripped!r}")
        if int(fields[0]) != len(rows):
            raise MeasurementError(f"noise spectrum row {fields[0]} out of order")
        rows.append((_number(fields[1], "a frequency"), _number(fields[2], "inoise_spectrum")))
    if not header:
        raise MeasurementError("the log has no inoise_spectrum table")
    return rows


def parse_log(text):
    """Operating point, temperature, input-referred spectrum, ngspice's total and the drive currents."""
    sections = _sections(text)
    temperatures = {_number(value, "TEMP") for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temperatures:
        raise MeasurementError("the log gives no analysis temperature")
    if len(temperatures) > 1:
        raise MeasurementError(f"the analyses ran at {sorted(temperatures)} C")

    op_names = [f"op_{name}" for name in ("na", "nb", "src", "hold_b", "isolate_b")]
    op = {name.removeprefix("op_"): _number(value, name)
          for name, value in _assignments(sections["op"], op_names, "the operating point").items()}
    total = _number(_assignments(sections["total"], ["inoise_total"], "the noise total")["inoise_total"],
                    "inoise_total")
    drives = {}
    for line in ("dl", "dlb"):
        values = _assignments(sections[f"drive {line}"], ["i(vdl)", "i(vdlb)"], f"the drive of {line}")
        drives[line] = {source: _complex(value, f"{source} driving {line}") for source, value in values.items()}
    return {"temp_c": temperatures.pop(), "op": op, "spectrum": _spectrum(sections["spectrum"]),
            "inoise_total": total, "drives": drives}


def check_spectrum(spectrum):
    expected = round(math.log10(STOP / START) * POINTS_PER_DECADE) + 1
    if len(spectrum) != expected:
        raise MeasurementError(f"the noise spectrum has {len(spectrum)} points, not {expected}")
    frequencies = [frequency for frequency, _ in spectrum]
    if not (math.isclose(frequencies[0], START, rel_tol=1e-3) and math.isclose(frequencies[-1], STOP, rel_tol=1e-3)):
        raise MeasurementError(f"the noise spectrum runs from {frequencies[0]:g} to {frequencies[-1]:g} Hz, "
                               f"not {START:g} to {STOP:g}")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasurementError("the noise spectrum's frequencies do not rise")
    if any(not density > 0 for _, density in spectrum):
        raise MeasurementError("the noise spectrum has a density that is not positive")


def _power_law(spectrum, frequency):
    """Density in V/rtHz at a frequency inside the sweep, power law between points."""
    frequencies = [point for point, _ in spectrum]
    index = bisect.bisect_left(frequencies, frequency)
    if index == 0 and frequency == frequencies[0]:
        return spectrum[0][1]
    if not 0 < index < len(spectrum):
        raise MeasurementError(f"{frequency:g} Hz lies outside the noise sweep")
    (f1, d1), (f2, d2) = spectrum[index - 1], spectrum[index]
    share = math.log(frequency / f1) / math.log(f2 / f1)
    return d1 * (d2 / d1) ** share


def sweep_power(spectrum):
    """Integral of the density squared over the sweep in V^2, the way ngspice sums its total."""
    power = 0.0
    for (f1, d1), (f2, d2) in zip(spectrum, spectrum[1:]):
        s1, s2 = d1 * d1, d2 * d2
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            power += s1 * f1 * math.log(f2 / f1)
        else:
            power += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return power


def window_power(spectrum, window):
    """Variance in V^2 of the density averaged over a window, weighted by sinc^2(pi f T)."""
    if not window > 0:
        raise MeasurementError(f"the fire window is {window} s")
    start, stop = spectrum[0][0], spectrum[-1][0]
    steps = round(math.log10(stop / start) * GRID_PER_DECADE)
    power = 0.0
    previous = None
    for step in range(steps + 1):
        frequency = start * (stop / start) ** (step / steps)
        phase = math.pi * frequency * window
        weight = (math.sin(phase) / phase) ** 2
        value = _power_law(spectrum, min(max(frequency, start), stop)) ** 2 * weight
        if previous is not None:
            power += 0.5 * (value + previous[1]) * (frequency - previous[0])
        previous = (frequency, value)

    # Above the sweep sin^2 averages 1/2, and the density is taken flat from its last point.
    power += spectrum[-1][1] ** 2 / (2 * math.pi ** 2 * window ** 2 * stop)
    return power


def capacitances(drives, frequency=CAPACITANCE_FREQUENCY):
    """Each line's capacitance and their mutual one in F, from the AC currents of 1 V on each line."""
    omega = 2 * math.pi * frequency
    c_dl = -drives["dl"]["i(vdl)"].imag / omega
    c_dlb = -drives["dlb"]["i(vdlb)"].imag / omega
    mutual_dl = drives["dl"]["i(vdlb)"].imag / omega
    mutual_dlb = drives["dlb"]["i(vdl)"].imag / omega
    if not (c_dl > 0 and c_dlb > 0):
        raise MeasurementError(f"the data lines take {c_dl:.4g} and {c_dlb:.4g} F, not a capacitance")
    if not math.isclose(mutual_dl, mutual_dlb, rel_tol=0.05, abs_tol=1e-17):
        raise MeasurementError(f"the coupling between the data lines is {mutual_dl:.4g} F one way and "
                               f"{mutual_dlb:.4g} F the other")
    return c_dl, c_dlb, 0.5 * (mutual_dl + mutual_dlb)


def check_bias(op, vdd):
    """The DC point must be the one of the middle of fire."""
    problems = []
    if op["hold_b"] < 0.9 * vdd:
        problems.append(f"hold_b at {op['hold_b']:.3f} V leaves the node pull-ups on")
    if op["isolate_b"] > 0.1 * vdd:
        problems.append(f"isolate_b at {op['isolate_b']:.3f} V leaves na and nb cut from d and d_b")
    if not 0.1 < op["src"] < vdd - 0.2:
        problems.append(f"src at {op['src']:.3f} V leaves the pair or the tail off")
    for side in ("na", "nb"):
        if not op["src"] + 0.1 < op[side] < vdd:
            problems.append(f"{side} at {op[side]:.3f} V with src at {op['src']:.3f} V is not a pair in "
                            "saturation")
    if problems:
        raise MeasurementError("not the DC point of the middle of fire: " + "; ".join(problems))


def estimate(header, netlist, folder, vdd, temp_c, fire_window_s=0.25e-9):
    """Rms noise at the decision, input-referred in mV of dl - dlb, estimated from one .noise run."""
    if not fire_window_s > 0:
        raise MeasurementError(f"the fire window is {fire_window_s} s")
    header, netlist, folder = pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(folder)
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            raise SimulationError(f"{path} ({what}) does not exist")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    header_text, netlist_text = header.read_text(), netlist.read_text()
    check_no_klu(header_text, netlist_text)

    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, pdk_root)
    (folder / DECK).write_text(deck(header.resolve(), netlist.resolve(), vdd, netlist_text))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        with open(folder / LOG, "w") as log:
            run = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                 stdout=log, stderr=subprocess.STDOUT, timeout=600)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over 600 s on {folder / DECK}") from None
    text = (folder / LOG).read_text(errors="replace")
    if run.returncode != 0:
        raise SimulationError(f"ngspice exited with {run.returncode}; see {folder / LOG}")
    check_reply(text, "running the noise deck")
    return figures(parse_log(text), vdd, temp_c, fire_window_s)


def figures(parsed, vdd, temp_c, fire_window_s):
    """The estimate's figures from a parsed log."""
    if not math.isclose(parsed["temp_c"], temp_c, abs_tol=0.01):
        raise MeasurementError(f"ngspice ran at {parsed['temp_c']:g} C, not {temp_c:g} C")
    check_bias(parsed["op"], vdd)
    spectrum = parsed["spectrum"]
    check_spectrum(spectrum)
    ours = math.sqrt(sweep_power(spectrum))
    if not math.isclose(ours, parsed["inoise_total"], rel_tol=TOTAL_TOLERANCE):
        raise MeasurementError(f"the spectrum integrates to {ours:.4g} V, and ngspice's inoise_total is "
                               f"{parsed['inoise_total']:.4g} V")

    kelvin = temp_c + ZERO_CELSIUS
    band = 1 / (2 * fire_window_s)
    pair = math.sqrt(window_power(spectrum, fire_window_s))
    c_dl, c_dlb, c_mutual = capacitances(parsed["drives"])
    dataline, c_effective = split_sampled_noise(c_dl, c_dlb, c_mutual, kelvin)
    return {"noise_mv": math.hypot(pair, dataline) * 1e3,
            "pair_mv": pair * 1e3,
            "dataline_mv": dataline * 1e3,
            "density_nv_rthz": pair / math.sqrt(band) * 1e9,
            "band_hz": band,
            "fire_window_s": fire_window_s,
            "c_dl_ff": c_dl * 1e15, "c_dlb_ff": c_dlb * 1e15, "c_mutual_ff": c_mutual * 1e15,
            "c_dataline_ff": c_effective * 1e15,
            "temp_c": temp_c, "vdd": vdd, "op": dict(parsed["op"])}


def report(result):
    op = result["op"]
    return [
        f"noise_mv = {result['noise_mv']:.4f}",
        f"pair_mv = {result['pair_mv']:.4f}",
        f"dataline_mv = {result['dataline_mv']:.4f}",
        f"density_nv_rthz = {result['density_nv_rthz']:.3f}",
        f"band_hz = {result['band_hz']:.4g}",
        f"estimate from .noise at one DC point, not a periodic noise analysis: pair, legs and the rest of the slice over a "
        f"{result['fire_window_s'] * 1e9:.3f} ns window, plus kT/C of data lines of {result['c_dl_ff']:.1f} and "
        f"{result['c_dlb_ff']:.1f} fF with {result['c_mutual_ff']:.2f} fF between them",
        f"DC point: na {op['na']:.3f} V, nb {op['nb']:.3f} V, src {op['src']:.3f} V, hold_b {op['hold_b']:.3f} V, "
        f"isolate_b {op['isolate_b']:.3f} V",
    ]


def header_value(text, pattern, what):
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SimulationError(f"the header gives no {what}; give it on the command line")
    return float(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sense amplifier noise at the decision, estimated from .noise")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, help="supply in V, from the header's .param vdd if not given")
    parser.add_argument("--temp", type=float, help="temperature in C, from the header's .temp if not given")
    parser.add_argument("--window", type=float, default=0.25e-9, help="fire window in s")
    arguments = parser.parse_args(argv)

    text = pathlib.Path(arguments.header).read_text()
    vdd = arguments.vdd if arguments.vdd is not None else header_value(
        text, rf"^\s*\.param\s+vdd\s*=\s*({_NUMBER})", "vdd")
    temp_c = arguments.temp if arguments.temp is not None else header_value(
        text, rf"^\s*\.temp\s+({_NUMBER})", "temperature")
    result = estimate(arguments.header, arguments.netlist, arguments.folder, vdd, temp_c, arguments.window)
    print(f"sense amplifier noise at {vdd:g} V and {temp_c:g} C, header {arguments.header}")
    for line in report(result):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
