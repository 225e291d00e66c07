#!/usr/bin/env python3
"""Behavioural model's parameters from block simulations, the model against a transistor read, and its yield."""

import math
import os
import pathlib
import re
import resource
import shutil
import statistics
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import make_decks, model_noise, offset, plan  # noqa: E402
from benches import model_slices as slices  # noqa: E402
from tools import measure, waveform  # noqa: E402
from tools.measure import MeasurementError  # noqa: E402
from tools.ngspice import SimulationError, check_reply, write_spiceinit  # noqa: E402

MV = 1e-3
NS = 1e-9
UA = 1e-6

CODES = 32
UNTRIMMED_CODE = 16

# Nominal run: code 16 and one bit away from it, code 0 for the MSB, code 15 as a check of the
# bit weights at the major carry, and code 16 with the half-step leg on. Brackets sit about the
# offset that 5.6 mV a code predicts, 10 mV each way and a quarter of the guess more, since the
# step runs from 5.2 mV a code to 6.45 at fs_hot, where code 0 flipped at -103 mV, beyond a
# bracket of 10 mV each way. Six cycles close a bracket to 1/64 of its span, or up to 1.55
# times that where the split's gain is off, and five to twice that, so a width of 1/18 of the
# half-span stops every copy after six cycles: 0.56 mV at code 16 and 1.8 mV at code 0. Five
# cycles (a width of 1/9) moved the weight of bit 0 by 10% at fs_hot (design notes, Model bench
# CPU).
NOMINAL_CODES = [16, 0, 17, 18, 20, 24, 15]
NOMINAL_WINDOW = 10 * MV
WINDOW_SHARE = 0.25
WIDTH_SHARE = 1 / 18
CALIBRATION_GUESS = -2.8 * MV

# Mismatch run: 12 draws in CI. make model-draws sets BUKCAL_MODEL_DRAWS for a larger draw
# outside CI, whose results the design notes keep (Untrimmed spread over 40 draws).
DRAWS = 12
DRAWS_VARIABLE = "BUKCAL_MODEL_DRAWS"
MISMATCH_SEED = 7
# Five cycles close a 104 mV bracket to 3.3 to 3.6 mV, and 3.8 mV stops every draw there. At
# tt a sixth cycle moved each draw by 0.8 mV at most and the sigma from 15.91 to 16.09 mV, well
# inside the 11.4 to 27.4 mV interval of a 12-draw sigma. The bracket reaches past the +46 mV
# that one draw gives at ff_hot and fs_hot, which a bracket of 48 mV checked with a sixth cycle.
MISMATCH_BRACKET = (-52 * MV, 52 * MV)
MISMATCH_WIDTH = 3.8 * MV
WHOLE = (-150 * MV, 150 * MV)

# Cell read current
CELL_DRAWS = 40
CELL_SEED = 11

# Numerical settings
# The searches run at reltol 1e-3, with the offset bench's tight charge tolerance about every
# edge, since each trial leaves a latch to resolve from near balance, which stopped the run at
# ff_hot under the default charge tolerance (design notes, Model bench stopped at ff_hot). The
# timed reads go back to the offset bench's reltol, since reltol 1e-3 moved fire 17 ps.
SEARCH_OPTIONS = ".options klu reltol=1e-3 rshunt=1e9"
TIMED_OPTIONS = "reltol=3e-4"

# Macro read: two reads at 100 MHz from cells that start at the inverse checkerboard, so that
# rows 0 and 15 of column 0 hold 0xFF and 0x00. The output latches start holding word
# MACRO_START (.ic on their state nodes), so the first read toggles every bit and is timed too.
MACRO_START = 0
MACRO_READS = [30, 0]
MACRO_TIMED = [0, 1]

# Yield
YIELD_MACROS = 400
YIELD_SEED = 1

MODEL_SOURCES = ["rtl/bukcal_model.sv", "rtl/bukcal_calibration.sv"]


# Statistics

def sigma_interval(sigma, count, z=1.96):
    """95% interval of a sample sigma from count draws, from the Wilson-Hilferty chi-square quantiles."""
    if count < 3 or not sigma >= 0:
        raise MeasurementError(f"a sigma interval needs three draws or more, got {count}")
    freedom = count - 1

    def quantile(z_value):
        term = 2.0 / (9.0 * freedom)
        return freedom * (1.0 - term + z_value * math.sqrt(term)) ** 3

    return sigma * math.sqrt(freedom / quantile(z)), sigma * math.sqrt(freedom / quantile(-z))


def trim_cover(offset_code, mean, sigma):
    """Reach of the trim on each side of the untrimmed mean, in sigmas; the smaller and both.

    A flip point u at code 16 is cancelled by some code when -(reach up) <= u <= reach down."""
    if len(offset_code) != CODES:
        raise MeasurementError(f"the offset table has {len(offset_code)} codes, not {CODES}")
    if not sigma > 0:
        raise MeasurementError(f"the untrimmed sigma is {sigma!r}")
    down = offset_code[UNTRIMMED_CODE] - offset_code[0]
    up = offset_code[CODES - 1] - offset_code[UNTRIMMED_CODE]
    if not (down > 0 and up > 0):
        raise MeasurementError(f"the trim does not move the flip point both ways (down {down:.4g}, up {up:.4g})")
    high_side = (down - mean) / sigma
    low_side = (up + mean) / sigma
    return min(high_side, low_side), high_side, low_side


def bit_weights(offsets):
    """Change of the flip point for each trim bit, from the offsets at codes 16, 0, 17, 18, 20 and 24."""
    missing = [code for code in (16, 0, 17, 18, 20, 24) if code not in offsets]
    if missing:
        raise MeasurementError(f"no offset at codes {missing}")
    weights = [offsets[16 + (1 << bit)] - offsets[16] for bit in range(4)]
    weights.append(offsets[16] - offsets[0])
    return weights


def offset_table(offsets):
    """Flip point at every code: the measured figure where there is one, else the code-16 figure plus
    the weights of the bits that differ from code 16."""
    weights = bit_weights(offsets)
    table = []
    for code in range(CODES):
        value = offsets[16] + sum(weights[bit] for bit in range(4) if code >> bit & 1)
        if not code >> 4 & 1:
            value -= weights[4]
        table.append(offsets.get(code, value))
    return table


def weights_table(offsets):
    """The same table from the bit weights alone, for the check at the codes measured directly."""
    weights = bit_weights(offsets)
    return [offsets[16] + sum(weights[bit] for bit in range(4) if code >> bit & 1) - (0 if code >> 4 & 1 else weights[4])
            for code in range(CODES)]


def access_error_pct(model_ns, transistor_ns):
    if not (model_ns > 0 and transistor_ns > 0):
        raise MeasurementError(f"read access of {model_ns!r} and {transistor_ns!r} ns can't be compared")
    return 100.0 * abs(model_ns - transistor_ns) / transistor_ns


# Cell read current

def cell_deck(header, cells, count, vdd_name="{vdd}"):
    """Read current of count cells holding 0 on q, word line and both bitlines at vdd, at one DC point."""
    lines = ["* cell read current", f".include {header}"] + [f".include {path}" for path in cells]
    lines += [f"vdd vdd 0 {vdd_name}"]
    for k in range(count):
        lines += [f"vbl{k} bl{k} 0 {vdd_name}", f"xcell{k} bl{k} vdd vdd vdd 0 bitcell",
                  f".nodeset v(xcell{k}.q)=0 v(xcell{k}.q_b)={vdd_name}"]
    lines += [".op", ".control", "run", "set numdgt=7"]
    lines += [f"print -i(vbl{k}) v(xcell{k}.q) v(xcell{k}.q_b)" for k in range(count)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_cell_currents(log, count, vdd):
    """Read currents from a cell deck's log; each cell must still hold 0 on q."""
    currents = []
    for k in range(count):
        values = {}
        for name in (f"-i(vbl{k})", f"v(xcell{k}.q)", f"v(xcell{k}.q_b)"):
            found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
            if len(found) != 1:
                raise MeasurementError(f"the cell deck gave {name} {len(found)} times")
            try:
                values[name] = float(found[0])
            except ValueError:
                raise MeasurementError(f"the cell deck gave {name} as {found[0]!r}") from None
        current, q, q_b = values.values()
        if not (q < 0.3 * vdd and q_b > 0.7 * vdd):
            raise MeasurementError(f"cell {k} did not hold its 0 under read (q {q:.3g} V, q_b {q_b:.3g} V)")
        if not current > 0:
            raise MeasurementError(f"cell {k} draws {current:.4g} A from its bitline, not a read current")
        currents.append(current)
    return currents


def run_batch(folder, deck_name, deck_text, log_name):
    folder = pathlib.Path(folder)
    (folder / deck_name).write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice stopped on {deck_name} (exit {result.returncode}): {log[-400:]}")
    check_reply(log, f"running {deck_name}")
    return log


def cell_currents(env, folder, cells, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, env["pdk_root"])
    nominal = parse_cell_currents(run_batch(folder, "cell_nominal.sp", cell_deck(env["header"], cells, 1),
                                            "cell_nominal.log"), 1, vdd)[0]
    header = folder / "header_mismatch.spice"
    header.write_text(slices.mismatch_header(pathlib.Path(env["header"]).read_text(), CELL_SEED))
    draws = parse_cell_currents(run_batch(folder, "cell_mismatch.sp", cell_deck(header, cells, CELL_DRAWS),
                                          "cell_mismatch.log"), CELL_DRAWS, vdd)
    return nominal, draws


# Slice runs

def nominal_copies():
    copies = []
    for code in NOMINAL_CODES:
        guess = offset.CODE_STEP * (code - UNTRIMMED_CODE)
        window = NOMINAL_WINDOW + WINDOW_SHARE * abs(guess)
        copies.append(slices.Copy(f"code{code}", code, bracket=(guess - window, guess + window),
                                  width=WIDTH_SHARE * window, whole=WHOLE))
    copies.append(slices.Copy("calibrating16", UNTRIMMED_CODE, calibrating=True,
                              bracket=(CALIBRATION_GUESS - NOMINAL_WINDOW, CALIBRATION_GUESS + NOMINAL_WINDOW),
                              width=WIDTH_SHARE * NOMINAL_WINDOW, whole=WHOLE))
    return copies


def draw_count(environ=os.environ):
    """12 draws, or the larger count that make model-draws asks for."""
    text = environ.get(DRAWS_VARIABLE)
    if text is None:
        return DRAWS
    if not re.fullmatch(r"\d+", text.strip()) or not 3 <= int(text) <= 200:
        raise SimulationError(f"{DRAWS_VARIABLE} is {text!r}, not a whole number of draws from 3 to 200")
    return int(text)


def mismatch_copies(count=DRAWS):
    return [slices.Copy(f"draw{k}", UNTRIMMED_CODE, bracket=MISMATCH_BRACKET, width=MISMATCH_WIDTH, whole=WHOLE)
            for k in range(count)]


# rows of the read copy's column: row 0 holds 1, row 1 holds 0
READ_ROWS = [1, 0]


def slice_run(folder, title, header, cells, env, copies, view):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, env["pdk_root"])
    deck = slices.deck(title, header, cells, slices.stdcells(env["pdk_root"]), copies, view, (), SEARCH_OPTIONS)
    (folder / "slices.sp").write_text(deck)
    figures = {}
    with open(folder / "ngspice.log", "w") as log:
        run = slices.SliceRun(folder, "slices.sp", log, copies, env["vdd"])
        # every trial lands near a flip, so every latch resolves from near balance
        run.firing = lambda edge: True
        try:
            times = run.place_split(0)
            print(f"{title}: precharge released {times['released_c0'] / NS:.3f} ns and fire "
                  f"{times['fire_c0'] / NS:.3f} to {times['fall_c0'] / NS:.3f} ns after the clock pin", flush=True)
            results = slices.search_all(run, copies, report=lambda text: print(f"  {text}", flush=True))
            figures["flips"] = results
            figures["timing"] = times
            print(f"{title}: {run.spice.cpu_seconds():.1f} s of CPU to the end of the searches", flush=True)
            figures["edges"] = run.next_edge
        finally:
            run.close()
    return figures


def read_run(folder, title, header, cells, env, view):
    """The read copy alone on its control: a read that sets dout to 0, then a read of each cell on
    tight settings for the split at fire, clock to fire and fire to dout."""
    reader = slices.Copy("read16", UNTRIMMED_CODE, cells=True)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, env["pdk_root"])
    deck = slices.deck(title, header, cells, slices.stdcells(env["pdk_root"]), [reader], view, READ_ROWS,
                       SEARCH_OPTIONS)
    (folder / "slices.sp").write_text(deck)
    result = {"split": [], "clock_to_fire": [], "fire_to_dout": {}}
    with open(folder / "ngspice.log", "w") as log:
        run = slices.SliceRun(folder, "slices.sp", log, [reader], env["vdd"])
        # edge 0 fires on no split, near balance
        run.firing = lambda edge: True
        try:
            run.place_split(0)
            # rows in READ_ROWS order hold 1 then 0: read the 0 to set dout, then the 1 and the 0 again
            zero_row, one_row = READ_ROWS.index(0), READ_ROWS.index(1)
            edge, split, decision = run.cycle({}, rows=[(reader.name, zero_row)])[reader.name]
            if decision:
                raise MeasurementError(f"the read copy read 1 from a cell holding 0 at edge {edge}")
            run.spice.send(f"option {TIMED_OPTIONS}")
            for row in (one_row, zero_row):
                value = READ_ROWS[row]
                edge, split, decision = run.cycle({}, rows=[(reader.name, row)])[reader.name]
                if decision != bool(value):
                    raise MeasurementError(f"the read copy read {int(decision)} from a cell holding {value}")
                clock_to_fire, delay = run.dout_delay(edge, reader.name, "rise" if value else "fall")
                print(f"  read of a cell holding {value} at edge {edge}: split at fire {split / MV:+.1f} mV, "
                      f"fire {clock_to_fire / NS:.3f} ns after the clock pin, dout {delay / NS:.3f} ns after fire",
                      flush=True)
                result["split"].append(abs(split))
                result["clock_to_fire"].append(clock_to_fire)
                result["fire_to_dout"]["rise" if value else "fall"] = delay
            print(f"{title}: {run.spice.cpu_seconds():.1f} s of CPU", flush=True)
        finally:
            run.close()
    return result


# Macro read on transistors

def output_latch_nodes(netlist_text):
    """Names of the output latch's state and state_b inside a column slice: the extraction keeps the
    schematic's labels as xoutput_state and xoutput_state_b, the schematic has them in xoutput."""
    if re.search(r"\bxoutput_state_b\b", netlist_text) and re.search(r"\bxoutput_state\b", netlist_text):
        return "xoutput_state", "xoutput_state_b"
    slice_text = netlist_text if re.search(r"^\s*\.subckt\s+column_slice\s", netlist_text,
                                           re.IGNORECASE | re.MULTILINE) else (ROOT / "spice/column_slice.sp").read_text()
    if re.search(r"^xoutput\s.*\boutput_latch\s*$", slice_text, re.IGNORECASE | re.MULTILINE):
        return "xoutput.state", "xoutput.state_b"
    raise SimulationError("the column slice's netlist has neither xoutput_state nor an xoutput output_latch, "
                          "so the macro read can't start its output latches")


def latch_start(state, state_b, word):
    """.ic lines that start every output latch holding its bit of word (dout follows state)."""
    lines = []
    for bit in range(plan.BITS):
        high, low = (state, state_b) if (word >> bit) & 1 else (state_b, state)
        lines.append(f".ic v(xmacro.xslice{bit}.{high})={{vdd}} v(xmacro.xslice{bit}.{low})=0")
    return lines


def macro_deck(cells, latch_nodes):
    cycles = [plan.Cycle(cen=1, we=0, addr=addr) for addr in MACRO_READS]
    stop = plan.edge_time(len(cycles) - 1) + plan.PERIOD / 2
    dout = " ".join(f"v(dout{i})" for i in range(plan.BITS))
    lines = ["* BUKCAL model bench: two reads of the whole macro, code 16 on every amplifier"]
    lines += [f".include {path}" for path in cells]
    lines += make_decks.supplies(None) + ["", "* bit cells start resolved"] + make_decks.cell_start() + [""]
    lines += [f"* output latches start holding word {MACRO_START}"]
    lines += latch_start(*latch_nodes, expected_word(MACRO_START)) + [""]
    lines += ["* trim code 16 from two bench drivers"]
    lines += make_decks.driver("trim_high", "{vdd}") + make_decks.driver("trim_low", "0")
    for bit in range(plan.BITS):
        for k in range(5):
            lines.append(f"rtrim{5 * bit + k} {'trim_high' if k == 4 else 'trim_low'} trim{5 * bit + k} 10")
    lines += [""] + make_decks.inputs(cycles, with_cal=True) + [""] + make_decks.macro_and_loads() + [""]
    # the access bench's settings (design notes, March and access bench integration)
    lines += [".options method=trap reltol=1e-4 klu noopiter",
              f".tran 0.5n {stop / NS:.1f}n",
              f".save v(clk) {dout}",
              ".control", "run", "rusage time", "set wr_singlescale", "set wr_vecnames",
              f"wrdata macro.dat v(clk) {dout}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_word(addr):
    return plan.checkerboard(addr, inverse=True)


def macro_access(folder, env, cells):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, env["pdk_root"])
    cells = [env["header"]] + cells + [ROOT / "spice/bukcal_macro.sp", ROOT / "spice/array.sp",
                                       slices.stdcells(env["pdk_root"])]
    run_batch(folder, "macro.sp", macro_deck(cells, output_latch_nodes(pathlib.Path(env["netlist"]).read_text())),
              "macro.log")
    wave = waveform.load(folder / "macro.dat", ["v(clk)"] + [f"v(dout{bit})" for bit in range(plan.BITS)])
    douts = [wave[f"v(dout{bit})"] for bit in range(plan.BITS)]
    before = [MACRO_START] + MACRO_READS
    reads = [(plan.edge_time(edge) - plan.SETUP, expected_word(MACRO_READS[edge]), expected_word(before[edge]))
             for edge in MACRO_TIMED]
    worst, each = measure.read_access(wave.time, wave["v(clk)"], douts, reads, env["vdd"], plan.PERIOD)
    return worst, each


# Model parameters and Icarus

def write_parameters(path, values, notes):
    lines = [f"# BUKCAL model parameters, written by benches/model.py: {notes}"]
    for name, value in values.items():
        if isinstance(value, str):
            lines.append(f"{name} {value}")
        elif isinstance(value, (list, tuple)):
            lines.append(f"{name} " + " ".join(f"{item:.4f}" for item in value))
        else:
            if not math.isfinite(value):
                raise MeasurementError(f"model parameter {name} is {value!r}")
            lines.append(f"{name} {value:.5g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """Figures printed as 'name = number' by a model bench; each wanted name exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise MeasurementError(f"{name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{name} is printed as {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is printed as {match.group(2)!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the model's output")
    return found


def icarus(folder, bench, top, parameters, plusargs=()):
    """Compile the model with a bench of its own and run it; its output."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if not (iverilog and vvp):
        raise SimulationError("the model bench needs iverilog and vvp from Icarus Verilog")
    binary = pathlib.Path(folder) / f"{top}.vvp"
    sources = [str(ROOT / path) for path in MODEL_SOURCES] + [str(ROOT / bench)]
    compiled = subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(binary)] + sources,
                              capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise SimulationError(f"iverilog failed on {bench}: {compiled.stderr.strip()[-600:]}")
    ran = subprocess.run([vvp, "-N", str(binary), f"+bukcal_params={parameters}"] + list(plusargs),
                         capture_output=True, text=True, timeout=600)
    output = ran.stdout + ran.stderr
    (pathlib.Path(folder) / f"{top}.log").write_text(output)
    if ran.returncode != 0 or re.search(r"^(FATAL|ERROR)", output, re.MULTILINE):
        raise SimulationError(f"the model's {top} failed: {output.strip()[-600:]}")
    return output


# The bench

def main():
    env = offset.environment()
    draws_count = draw_count()
    vdd = env["vdd"]
    folder = pathlib.Path(env["dir"])
    netlist_text = pathlib.Path(env["netlist"]).read_text()
    view = offset.slice_view(netlist_text)
    print(f"model bench at {env['corner']} ({vdd:g} V, {env['temp']} C): column slice ({view}) in "
          f"{len(NOMINAL_CODES) + 1} copies without mismatch and {draws_count} copies with the kit's mismatch "
          f"section loaded here (seed {MISMATCH_SEED}), the bit cell, .noise of the slice, a read of the "
          "whole macro, and the SystemVerilog model in Icarus", flush=True)
    if env["sample"] != "no mismatch":
        raise SimulationError("the model bench draws its own mismatch, so it runs without samples")
    started = time.monotonic()
    cells = [pathlib.Path(env["netlist"])] + [ROOT / path for path in slices.cell_sources(netlist_text)]
    for path in cells:
        if not path.is_file():
            raise SimulationError(f"missing {path}; run make netlists")
    figures = {}
    phases = []

    def phase(name):
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        total = used.ru_utime + used.ru_stime
        phases.append((name, total - sum(cpu for _, cpu in phases)))

    # bit cell
    nominal_current, current_draws = cell_currents(env, folder / "cell", cells, vdd)
    current_sigma = statistics.stdev(current_draws)
    print(f"cell read current {nominal_current / UA:.2f} uA without mismatch; over {CELL_DRAWS} draws (seed "
          f"{CELL_SEED}) mean {statistics.mean(current_draws) / UA:.2f} uA, sigma {current_sigma / UA:.3f} uA, "
          f"lowest {min(current_draws) / UA:.2f} uA", flush=True)
    figures["cell_current_ua"] = nominal_current / UA
    figures["cell_current_sigma_ua"] = current_sigma / UA
    phase("bit cell")

    # slices without mismatch
    nominal = nominal_copies()
    result = slice_run(folder / "nominal", "model bench, slices without mismatch", env["header"], cells, env,
                       nominal, view)
    offsets = {copy.code: result["flips"][copy.name][0] for copy in nominal if not copy.calibrating}
    calibrating = result["flips"]["calibrating16"][0]
    table = offset_table(offsets)
    weights = bit_weights(offsets)
    carry_check = offsets[15] - weights_table(offsets)[15]
    print("flip points without mismatch (mV): " + ", ".join(f"code {code} {offsets[code] / MV:+.2f}"
                                                           for code in sorted(offsets))
          + f", code 16 calibrating {calibrating / MV:+.2f}", flush=True)
    print("bit weights (mV): " + ", ".join(f"bit {bit} {weights[bit] / MV:.2f}" for bit in range(5))
          + f"; code 15 measured less code 15 from the weights {carry_check / MV:+.2f} mV", flush=True)
    phase("slices without mismatch")

    # reads of the read copy
    reads = read_run(folder / "read", "model bench, read copy", env["header"], cells, env, view)
    split = statistics.mean(reads["split"])
    clock_to_fire = statistics.mean(reads["clock_to_fire"])
    phase("timed reads")

    # slices with mismatch
    header = folder / "mismatch" / "header_mismatch.spice"
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(slices.mismatch_header(pathlib.Path(env["header"]).read_text(), MISMATCH_SEED))
    if draws_count != DRAWS:
        print(f"{draws_count} mismatch draws from {DRAWS_VARIABLE}: a larger draw outside CI", flush=True)
    draws = mismatch_copies(draws_count)
    mismatch = slice_run(folder / "mismatch", "model bench, slices with mismatch", header, cells, env, draws, view)
    phase("slices with mismatch")
    untrimmed = [mismatch["flips"][copy.name][0] for copy in draws]
    mean, sigma = statistics.mean(untrimmed), statistics.stdev(untrimmed)
    low, high = sigma_interval(sigma, len(untrimmed))
    print("untrimmed flip points (mV): " + " ".join(f"{value / MV:+.1f}" for value in untrimmed), flush=True)
    print(f"untrimmed mean {mean / MV:+.2f} mV, sigma {sigma / MV:.2f} mV over {len(untrimmed)} draws; the 95% "
          f"interval of a {len(untrimmed)}-draw sigma is {low / MV:.2f} to {high / MV:.2f} mV", flush=True)
    cover, high_side, low_side = trim_cover(table, mean, sigma)
    print(f"trim reach {high_side:.2f} sigma above the mean and {low_side:.2f} below; with the interval's high "
          f"sigma, {trim_cover(table, mean, high)[0]:.2f}", flush=True)

    # noise
    window = result["timing"]["fall_c0"] - result["timing"]["fire_c0"]
    noise = model_noise.estimate(env["header"], env["netlist"], folder / "noise", vdd, float(env["temp"]), window)
    print(f"noise at the comparison {noise['noise_mv']:.3f} mV rms, an estimate from .noise", flush=True)
    phase("noise")

    # macro on transistors
    transistor_ns, each = macro_access(folder / "macro", env, cells)
    print("macro read access on transistors: " + ", ".join(f"{value / NS:.3f} ns" for value in each), flush=True)
    phase("macro read")

    # model parameters
    parameters = folder / "model_params.txt"
    values = {"corner": env["corner"], "vdd_v": vdd, "offset_code_mv": [value / MV for value in table],
              "calibration_shift_mv": (calibrating - offsets[16]) / MV,
              "offset_mean_mv": mean / MV, "offset_sigma_mv": sigma / MV,
              "cell_current_ua": nominal_current / UA, "cell_current_sigma_ua": current_sigma / UA,
              "split_per_ua_mv": split / MV / (nominal_current / UA), "noise_mv": noise["noise_mv"],
              "clock_to_fire_ns": clock_to_fire / NS,
              "fire_to_dout_rise_ns": reads["fire_to_dout"]["rise"] / NS,
              "fire_to_dout_fall_ns": reads["fire_to_dout"]["fall"] / NS}
    write_parameters(parameters, values, f"{env['corner']}, column slice ({view})")

    read = parse_figures(icarus(folder, "benches/model_read.sv", "model_read", parameters), ["access_ns"])
    yields = parse_figures(icarus(folder, "benches/model_yield.sv", "model_yield", parameters,
                                  [f"+macros={YIELD_MACROS}", f"+seed={YIELD_SEED}"]), ["read_yield"])
    print(f"model read access {read['access_ns']:.3f} ns against {transistor_ns / NS:.3f} ns on transistors", flush=True)
    phase("model in Icarus")

    figures["access_error_pct"] = access_error_pct(read["access_ns"], transistor_ns / NS)
    figures["model_access_ns"] = read["access_ns"]
    figures["transistor_access_ns"] = transistor_ns / NS
    figures["trim_cover_sigmas"] = cover
    figures["read_yield"] = yields["read_yield"]
    figures["untrimmed_sigma_mv"] = sigma / MV
    figures["untrimmed_mean_mv"] = mean / MV
    figures["carry_check_mv"] = carry_check / MV
    figures["noise_mv"] = noise["noise_mv"]
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)

    print("CPU by part: " + ", ".join(f"{name} {cpu:.1f} s" for name, cpu in phases), flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model bench took {used.ru_utime + used.ru_stime:.1f} s of CPU ({time.monotonic() - started:.1f} s of "
          f"wall time)", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
