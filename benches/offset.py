#!/usr/bin/env python3
"""Sense amplifier offset at the engine's code and at code 16, one mismatch sample per run."""

import os
import pathlib
import re
import resource
import sys
import time
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tools.measure import BracketError, MeasurementError  # noqa: E402
from tools.ngspice import (Ngspice, SimulationError, check_stopped, logic_level, nano,  # noqa: E402
                           parse_measures, write_spiceinit)

NS = 1e-9
MV = 1e-3

# Clock plan
PERIOD = 10 * NS
FIRST_EDGE = 5 * NS
EDGE = 50e-12
SETUP = 3 * NS
RESET_EDGES = 2
DONE_EDGE = RESET_EDGES + 10
READ_DELAY = 8 * NS

# Split source
# The step starts this long after precharge_b reaches 90% in a calibration cycle, and must
# settle (five time constants of the source resistor on both caps) before fire rises.
STEP_MARGIN = 50e-12
STEP_WIDTH = 6 * NS
SPLIT_RESISTOR = 2e3
SPLIT_FILTER = ("w=2.6u l=2.6u", 10e-15)
SPLIT_COUPLING = ("w=1.15u l=1.15u", 2e-15)
SPLIT_SETTLE = 5 * SPLIT_RESISTOR * (SPLIT_FILTER[1] + SPLIT_COUPLING[1])
SPLIT_GAIN = 0.07

# Searches
# The trimmed bracket ends within 0.05 mV after 11 trials. The untrimmed one reaches beyond the trim
# range (about 65 mV each way) and ends within 0.2 mV after 12, since its figure spreads with a
# sigma of 12 to 27 mV. At 51 mV it lost two ss_cold draws, which biased the sigma low.
TRIMMED_RESOLUTION = 0.1 * MV
UNTRIMMED_RESOLUTION = 0.4 * MV
TRIMMED_BRACKET = (-12.7 * MV, 12.7 * MV)
UNTRIMMED_BRACKET = (-102.2 * MV, 102.2 * MV)
UNTRIMMED_CODE = 16
# The untrimmed search starts on 25.6 mV about the offset that the code and the trimmed figure
# predict, 5.6 mV a code, and goes on beyond it only if the flip lies outside. In CI of commit
# 292e5e8 the step was 5.3 to 5.8 mV a code and no untrimmed figure lay more than 6.4 mV from
# that line. With the 0.5 um tail (CI of commit 268cf03) the farthest lay 9.1 mV from it, and no
# search had to go beyond the window.
CODE_STEP = 5.6 * MV
UNTRIMMED_WINDOW = 12.8 * MV

# Circuit
ROWS = 16
LEAF_CELLS = ["bitcell", "precharge", "column_mux", "write_driver", "sense_amp", "output_latch",
              "delay_chain", "inverter", "inverter_x4", "nand2", "nor2", "input_latch", "predecoder"]
LEVELS = {"control_timing": "spice/control.sp", "column_slice": "spice/column_slice.sp"}
ENGINE_BUFFERS = ["cal", "done", "trim0", "trim1", "trim2", "trim3", "trim4"]
OUTPUT_LOAD = "w=3.65u l=3.65u"     # 20 fF of cap_cmim
BITLINE_WIRE = "5.6f"
# The macro's other seven slices load the control's outputs: seven times one slice's charge
# over the swing at tt, from benches/slice_loads.py, for the view of the slice simulated.
OTHER_SLICES = {
    "schematic": {"precharge_b": "37f", "select0": "10f", "select0_b": "9.8f", "select1": "10f",
                  "select1_b": "9.8f", "write_enable": "44f", "fire": "69f", "latch": "15f",
                  "calibrate": "6.3f"},
    "extracted layout": {"precharge_b": "61f", "select0": "22f", "select0_b": "20f", "select1": "21f",
                         "select1_b": "26f", "write_enable": "63f", "fire": "141f", "latch": "31f",
                         "calibrate": "8.6f"}}


def other_slices(view):
    """Loads of the other seven slices for a view that slice_view names."""
    return OTHER_SLICES["extracted layout" if view == "extracted layout" else "schematic"]


# The bench leaves out the control's address latches and the data latches' write gate, which sit
# idle here, and puts their load on hold in their place: 2.9 fC per latch over the swing at tt,
# six latches (five address bits and the copy of we) and one NAND input.
ADDRESS_LATCHES = "16f"

OPTIONS = ".options klu reltol=3e-4 rshunt=1e9"

# Charge tolerance
# ngspice's default charge tolerance of 1e-14 C is more than a latch node of a few fF holds, so
# the truncation error of those nodes never limited the step. In a decision near the flip the
# step then grew past the regeneration time constant of the amplifier's latch, and ngspice
# stopped with "timestep too small" (design notes, Offset bench stopped in near-balanced
# decisions). A cycle that fires runs at 1e-16 C from just before its clock edge until just
# before the clock falls, which covers the control's timing of fire and the latch's decision at
# every corner. The supply ramp runs at 1e-16 C as well, since ff_hot sample 6 stopped 1.22 ns
# into it at the default. The rest of the run, with the precharge after each fire, runs at the
# default (design notes, Offset bench CPU a sample).
TIGHT = "chgtol=1e-16"
LOOSE = "chgtol=1e-14"
TIGHT_FROM = -0.5 * NS
TIGHT_TO = 4.5 * NS

class NoFlip(BracketError):
    """Both ends of a bracket decide one way."""

    def __init__(self, decision, low, high):
        super().__init__(f"both bracket ends decide {decision} ({low:.6g} and {high:.6g})")
        self.decision = decision


@dataclass
class Trial:
    edge: int
    request: float
    source: float
    split: float
    decision: bool


def edge_time(k):
    return FIRST_EDGE + k * PERIOD


def fires(edge):
    """Whether the amplifier fires after a clock edge: every other calibration cycle, then every cycle."""
    return edge >= DONE_EDGE or (edge > RESET_EDGES and (edge - RESET_EDGES) % 2 == 1)


def charge_plan(start, stop, firing=fires):
    """Pieces of a run from start to stop, each as (end, whether its tolerance is tight).

    The tolerance is tight through the supply ramp up to the first clock edge's window, and from
    TIGHT_FROM to TIGHT_TO about each clock source edge whose cycle fires."""
    if not stop > start:
        raise SimulationError(f"a run from {start / NS:.2f} to {stop / NS:.2f} ns goes nowhere")
    windows = [(edge_time(edge) + TIGHT_FROM, edge_time(edge) + TIGHT_TO)
               for edge in range(int((start - FIRST_EDGE - TIGHT_TO) // PERIOD), int((stop - FIRST_EDGE) // PERIOD) + 2)
               if firing(edge)]
    windows.append((-PERIOD, FIRST_EDGE + TIGHT_FROM))
    # to the femtosecond, so that a window that ends where the next opens leaves no sliver between
    bounds = sorted({round(bound, 15) for window in windows for bound in window if start < bound < stop} - {stop})
    bounds.append(stop)
    pieces, begin = [], start
    for end in bounds:
        middle = 0.5 * (begin + end)
        pieces.append((end, any(opening < middle < closing for opening, closing in windows)))
        begin = end
    return pieces


def trials_needed(low, high, resolution):
    """Trials of a search at most: halvings until the bracket is within resolution, then both ends."""
    width = abs(high - low)
    count = 2
    while width > resolution:
        width /= 2
        count += 1
    return count


def last_edge():
    return (DONE_EDGE + trials_needed(*TRIMMED_BRACKET, TRIMMED_RESOLUTION / 2) + 1
            + trials_needed(0, 2 * UNTRIMMED_WINDOW, UNTRIMMED_RESOLUTION / 2)
            + trials_needed(*UNTRIMMED_BRACKET, UNTRIMMED_RESOLUTION / 2))


def untrimmed_window(code, trimmed):
    """Bracket of the untrimmed search about the offset that the code and the trimmed figure predict."""
    center = (trimmed or 0.0) + CODE_STEP * (UNTRIMMED_CODE - code)
    return (max(UNTRIMMED_BRACKET[0], center - UNTRIMMED_WINDOW), min(UNTRIMMED_BRACKET[1], center + UNTRIMMED_WINDOW))


# Deck

def deck(env, engine_path, cells):
    stdcells = pathlib.Path(env["pdk_root"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    cen_on = edge_time(DONE_EDGE) - SETUP
    lines = ["* BUKCAL offset bench: access timing, one column slice on two 16-cell columns, engine in d_cosim",
             f".include {env['header']}",
             f".include {env['netlist']}"]
    lines += [f".include {path}" for path in cells]
    lines += [f".include {stdcells}", f".include {engine_path}", ""]

    lines += ["* supplies: the circuit on vdd, bench drivers and engine buffers on vbench",
              "* a 3 ns ramp: with 1 ns, three extracted samples at sf_cold stopped 0.32 ns in",
              "vmacro vdd 0 pwl(0 0 3n {vdd})",
              "vbench vbench 0 pwl(0 0 3n {vdd})", ""]

    lines += ["* bench drivers",
              f"vsource_clk source_clk 0 pulse(0 {{vdd}} {nano(FIRST_EDGE - EDGE / 2)} {nano(EDGE)} "
              f"{nano(EDGE)} {nano(PERIOD / 2 - EDGE)} {nano(PERIOD)})",
              "rsource_clk source_clk in_clk 1k",
              "xdrive_clk clk in_clk vbench 0 sg13g2_buf_4",
              f"vsource_cen source_cen 0 pwl(0 0 {nano(cen_on)} 0 {nano(cen_on + EDGE)} {{vdd}})",
              "rsource_cen source_cen in_cen 1k",
              "xdrive_cen cen in_cen vbench 0 sg13g2_buf_2",
              "vsource_rst_n source_rst_n 0 dc 0",
              "rsource_rst_n source_rst_n in_rst_n 1k",
              "xdrive_rst_n rst_n in_rst_n vbench 0 sg13g2_buf_2",
              "* we, addr[4:0] and din[7:0] stay low, so one driver holds them all",
              "vsource_low source_low 0 dc 0",
              "rsource_low source_low in_low 1k",
              "xdrive_low low in_low vbench 0 sg13g2_buf_2", ""]

    lines += ["* access timing and the slice of bit 0, column 0 selected",
              "xcontrol clk cen low cal low precharge_b select0 select0_b select1 select1_b write_enable fire",
              "+ latch calibrate hold wl_enable vdd 0 control_timing",
              f"xother_latches hold 0 cparasitic c={ADDRESS_LATCHES}",
              "xslice bl0 blb0 bl1 blb1 precharge_b select0 select0_b select1 select1_b low",
              "+ write_enable fire latch calibrate trim4 trim3 trim2 trim1 trim0 dout0 vdd 0 column_slice", ""]
    lines += ["* the other seven slices' inputs"]
    view = slice_view(pathlib.Path(env["netlist"]).read_text())
    lines += [f"xother_{node} {node} 0 cparasitic c={load}" for node, load in other_slices(view).items()]

    lines += ["", "* two columns of 16 cells, word lines held low"]
    for column in (0, 1):
        for row in range(ROWS):
            lines.append(f"xcell_r{row}_c{column} bl{column} blb{column} 0 vdd 0 bitcell")
    for column in (0, 1):
        lines.append(f"xwire_bl{column} bl{column} 0 cparasitic c={BITLINE_WIRE}")
        lines.append(f"xwire_blb{column} blb{column} 0 cparasitic c={BITLINE_WIRE}")
    lines += ["", "* dout load: 20 fF and the next stage's input",
              f"xload_cap dout0 0 cap_cmim {OUTPUT_LOAD}",
              "xload_gate next0 dout0 vbench 0 sg13g2_inv_1", ""]

    lines += ["* engine, the other seven amplifiers' dout held low",
              "xtie_low engine_low_tie vbench 0 sg13g2_tielo",
              "xdrive_dout_low dout_low engine_low_tie vbench 0 sg13g2_buf_1",
              "xengine clk rst_n dout0 dout_low dout_low dout_low dout_low dout_low dout_low dout_low cal done",
              "+ " + " ".join(f"trim{k}" for k in range(40)),
              "+ vbench 0 engine_cosim", ""]

    lines += ["* split: one node steps up and the other down, each onto its bitline through a small cap"]
    for side, bitline in (("p", "bl0"), ("n", "blb0")):
        lines += [f"vsplit_{side} split_source_{side} 0 pulse({split_vector(0.0, STEP_MARGIN)})",
                  f"rsplit_{side} split_source_{side} split_{side} {SPLIT_RESISTOR:g}",
                  f"xsplit_filter_{side} split_{side} 0 cap_cmim {SPLIT_FILTER[0]}",
                  f"xsplit_coupling_{side} split_{side} {bitline} cap_cmim {SPLIT_COUPLING[0]}"]

    # KLU and a relative tolerance of 3e-4 took 42% off the CPU time at tt. 1 Gohm from every node
    # to ground (a 15 us time constant on the integration nodes) got six extracted samples through
    # the supply ramp.
    stop = edge_time(last_edge()) + PERIOD
    lines += ["", OPTIONS, f".tran 0.5n {nano(stop)}",
              ".save v(clk) v(precharge_b) v(fire) v(latch) v(dout0) v(cal) v(done) v(split_p)",
              "+ v(xslice.dl) v(xslice.dlb) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)",
              ".end"]
    return "\n".join(lines) + "\n"


def split_vector(level, delay):
    """PULSE parameters of a split source: a step of level every cycle, delay after the clock source."""
    return (f"0 {level:.6g} {nano(FIRST_EDGE + delay)} {nano(EDGE)} {nano(EDGE)} "
            f"{nano(STEP_WIDTH)} {nano(PERIOD)}")


def engine_text(text, root):
    """engine.inc for this bench, with the project root filled in."""
    if "$ROOT" not in text:
        raise SimulationError("engine.inc does not name the engine binary under $ROOT")

    # The other amplifiers' trim buffers drive nothing here, so they are left out to save CPU time.
    kept, buffers = [], set()
    for line in text.splitlines():
        match = re.match(r"^\s*xbuffer_(\w+)\s", line, re.IGNORECASE)
        if match:
            if match.group(1).lower() not in ENGINE_BUFFERS:
                continue
            buffers.add(match.group(1).lower())
        kept.append(line)
    absent = [name for name in ENGINE_BUFFERS if name not in buffers]
    if absent:
        raise SimulationError(f"engine.inc has no buffer for {', '.join(absent)}")
    return "\n".join(kept).replace("$ROOT", str(root)) + "\n"


def code_of(voltages, vdd):
    """Trim code from the voltages of trim[0] to trim[4]."""
    if len(voltages) != 5:
        raise MeasurementError(f"a trim code needs five bits, got {len(voltages)}")
    return sum(logic_level(v, vdd, f"trim[{bit}]") << bit for bit, v in enumerate(voltages))


def offset_of(trials, resolution):
    """Split at the flip, from the last trial on each side, and the width of that bracket."""
    ones = [trial for trial in trials if trial.decision]
    zeros = [trial for trial in trials if not trial.decision]
    if not ones or not zeros:
        raise MeasurementError("the trials never decided both ways")
    highest_zero = max(trial.split for trial in zeros)
    lowest_one = min(trial.split for trial in ones)
    if highest_zero - lowest_one > resolution:
        raise MeasurementError(
            f"dout is not monotonic in the split: 0 at {highest_zero / MV:+.3f} mV, "
            f"1 at {lowest_one / MV:+.3f} mV")
    one, zero = ones[-1], zeros[-1]
    return 0.5 * (one.split + zero.split), abs(one.split - zero.split)


def fit_gain(trials, guess):
    """Split per source volt and split at zero source, a straight line through the trials so far."""
    points = [(trial.source, trial.split) for trial in trials]
    if len({u for u, _ in points}) < 2:
        if points and points[-1][0]:
            gain, offset = points[-1][1] / points[-1][0], 0.0
        else:
            gain, offset = guess, 0.0
    else:
        mean_u = sum(u for u, _ in points) / len(points)
        mean_s = sum(s for _, s in points) / len(points)
        spread = sum((u - mean_u) ** 2 for u, _ in points)
        gain = sum((u - mean_u) * (s - mean_s) for u, s in points) / spread
        offset = mean_s - gain * mean_u
    if not gain > 0:
        raise MeasurementError(f"the split does not follow the source (gain {gain:.4g})")
    return gain, offset


# The bench

class Bench:
    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.started = False
        self.time = 0.0
        self.fires = fires
        self.measures = 0
        self.step_delay = STEP_MARGIN
        self.next_edge = DONE_EDGE + 1
        self.trials = []

    def run_to(self, when, changes=()):
        for end, tight in charge_plan(self.time, when, self.fires):
            commands = ["delete all"] + list(changes) + [f"option {TIGHT if tight else LOOSE}",
                                                         f"stop when time > {nano(end)}"]
            changes = ()
            if not self.started:
                # With any XSPICE device ngspice cuts trtol from 7 to 1, which nearly doubles the time
                # points here, so we set it back to 7. Under 3 and 7 the trials split within 2 uV.
                commands += ["set xtrtol=7", "run"]
            else:
                commands.append("resume")
            reply = self.spice.send("\n".join(commands))
            check_stopped(reply, end)
            self.started = True
            self.time = end

    def measure(self, requests):
        """requests: name -> text after 'meas tran NAME'; values by name."""
        self.measures += 1
        unique = {name: f"{name}_{self.measures}" for name in requests}
        reply = self.spice.send("\n".join(f"meas tran {unique[name]} {text}" for name, text in requests.items()))
        values = parse_measures(reply, list(unique.values()))
        return {name: values[unique[name]] for name in requests}

    def code(self, when):
        """The trim code at an instant, with a check that cal is low for the next edge."""
        requests = {f"trim{bit}": f"find v(trim{bit}) at={nano(when)}" for bit in range(5)}
        requests["cal"] = f"find v(cal) at={nano(when)}"
        values = self.measure(requests)
        self.check_cal(values["cal"], when)
        return code_of([values[f"trim{bit}"] for bit in range(5)], self.vdd)

    def check_cal(self, voltage, when):
        if logic_level(voltage, self.vdd, "cal"):
            raise MeasurementError(f"cal is high at {when / NS:.2f} ns, outside calibration")

    def events(self, edge, events):
        """Times of events in one cycle after the clock pin's rising edge, and that edge's own time."""
        window = f"from={nano(edge_time(edge) - 0.5 * NS)} to={nano(edge_time(edge) + READ_DELAY)}"
        requests = {name: f"when v({node})={level:.6g} {sense}=1 {window}"
                    for name, (node, level, sense) in events.items()}
        requests["clk"] = f"when v(clk)={0.5 * self.vdd:.6g} rise=1 {window}"
        values = self.measure(requests)
        return {name: values[name] - values["clk"] for name in events}, values["clk"]

    def calibrate(self):
        """Reset, release, and the code that the engine leaves."""
        self.run_to(edge_time(RESET_EDGES - 1) + READ_DELAY)
        read = edge_time(DONE_EDGE) + READ_DELAY
        self.run_to(read, [f"alter vsource_rst_n dc = {self.vdd:.6g}"])
        done = self.measure({"done": f"find v(done) at={nano(read)}"})["done"]
        if not logic_level(done, self.vdd, "done"):
            raise MeasurementError(f"done is low {READ_DELAY / NS:g} ns after the engine's edge 10")
        return self.code(read)

    def place_split(self, edge=DONE_EDGE - 1):
        """Time the split step from a calibration fire, and check that it settles before fire."""
        try:
            times, clock_pin = self.events(edge, {"released": ("precharge_b", 0.9 * self.vdd, "rise"),
                                                  "fire": ("fire", 0.5 * self.vdd, "rise")})
        except MeasurementError as error:
            raise MeasurementError(f"no precharge release or no fire in the calibration cycle of edge {edge}: "
                                   f"{error}") from None
        print(f"calibration fire at edge {edge}: precharge_b at 90% {times['released'] / NS:.3f} ns "
              f"and fire {times['fire'] / NS:.3f} ns after the clock pin", flush=True)

        # The split sources count from the clock source, which leads the pin by the driver's delay.
        lead = clock_pin - edge_time(edge)
        self.step_delay = lead + times["released"] + STEP_MARGIN
        settled = times["released"] + STEP_MARGIN + EDGE + SPLIT_SETTLE
        if settled >= times["fire"]:
            raise MeasurementError(
                f"the split step can't settle between precharge release and fire "
                f"({settled / NS:.3f} ns against {times['fire'] / NS:.3f} ns after the clock pin)")

    def trial(self, request, gain, offset):
        edge = self.next_edge
        self.next_edge += 1
        source = (request - offset) / gain
        read = edge_time(edge) + READ_DELAY
        self.run_to(read, [f"alter @vsplit_p[pulse] = [ {split_vector(source / 2, self.step_delay)} ]",
                           f"alter @vsplit_n[pulse] = [ {split_vector(-source / 2, self.step_delay)} ]"])
        half = 0.5 * self.vdd
        fire = f"when v(fire)={half:.6g} rise=1 from={nano(edge_time(edge))} to={nano(read)}"
        values = self.measure({"dl": f"find v(xslice.dl) {fire}", "dlb": f"find v(xslice.dlb) {fire}",
                               "dout": f"find v(dout0) at={nano(read)}", "cal": f"find v(cal) at={nano(read)}"})
        self.check_cal(values["cal"], read)
        decision = bool(logic_level(values["dout"], self.vdd, "dout[0]"))
        trial = Trial(edge, request, source, values["dl"] - values["dlb"], decision)
        self.trials.append(trial)
        return trial

    def hold_reset(self):
        """Hold the engine in reset from the next edge on, and check the code it then drives."""
        edge = self.next_edge
        self.next_edge += 1
        read = edge_time(edge) + READ_DELAY
        self.run_to(read, ["alter vsource_rst_n dc = 0",
                           f"alter @vsplit_p[pulse] = [ {split_vector(0.0, self.step_delay)} ]",
                           f"alter @vsplit_n[pulse] = [ {split_vector(0.0, self.step_delay)} ]"])
        code = self.code(read)
        if code != UNTRIMMED_CODE:
            raise MeasurementError(f"the engine in reset drives code {code}, not {UNTRIMMED_CODE}")

    def timing(self, trial):
        half = 0.5 * self.vdd
        step = "rise" if trial.source > 0 else "fall"
        events = {"precharge_b": ("precharge_b", half, "rise"), "split": ("split_p", trial.source / 4, step),
                  "fire_rise": ("fire", half, "rise"), "fire_fall": ("fire", half, "fall"),
                  "latch": ("latch", half, "rise")}
        times, _ = self.events(trial.edge, events)
        print(f"edge {trial.edge}, after the clock pin: precharge_b rises {times['precharge_b'] / NS:.3f} ns, "
              f"split steps {times['split'] / NS:.3f} ns, fire rises {times['fire_rise'] / NS:.3f} ns "
              f"and falls {times['fire_fall'] / NS:.3f} ns, latch rises {times['latch'] / NS:.3f} ns", flush=True)


def bisect_within(decide, low, high, width):
    """Bisection on measured splits until a split that decided 1 and one that decided 0 lie within width.

    decide(request) gives the decision and the split measured. The bracket's ends are tried only
    where every decision inside went one way."""
    below, above = low, high
    zero = one = False
    limit = trials_needed(low, high, width) + 2
    for _ in range(limit):
        if above - below > width:
            decision, split = decide(0.5 * (below + above))
        elif one and zero:
            return
        else:
            end, other = (high, low) if zero else (low, high)
            decision, split = decide(end)
            if decision == one:
                if decide(other)[0] == decision:
                    raise NoFlip(decision, low, high)
                raise MeasurementError("dout falls as the split rises, so the amplifier's sense is inverted")
        if decision:
            above, one = split, True
        else:
            below, zero = split, True
    raise MeasurementError(f"no bracket within {width / MV:.3f} mV after {limit} trials")


def search(bench, name, bracket, guess, resolution, whole=None):
    """Bisect the split at fire to resolution; the offset, or None if the bracket holds no flip.

    Where the bracket holds no flip, the search goes on over the part of the whole bracket beyond it."""
    print(f"{name} search from {bracket[0] / MV:+.1f} to {bracket[1] / MV:+.1f} mV of split at fire", flush=True)
    start = len(bench.trials)

    def decide(request):
        gain, offset = fit_gain(bench.trials, guess)
        trial = bench.trial(request, gain, offset)
        print(f"  edge {trial.edge}: source {trial.source / MV:+9.3f} mV, split at fire "
              f"{trial.split / MV:+8.3f} mV, dout {int(trial.decision)}", flush=True)
        return trial.decision, trial.split

    try:
        # The bisection ends within three quarters of the resolution, which takes as many halvings
        # of these brackets as half the resolution but lets a split miss its request by tens of uV.
        bisect_within(decide, bracket[0], bracket[1], 0.75 * resolution)
    except NoFlip as error:
        if whole:
            # Every decision 1 puts the flip below the bracket, every decision 0 above it.
            beyond = (whole[0], bracket[0]) if error.decision else (bracket[1], whole[1])
            if beyond[1] > beyond[0]:
                print(f"{name}: no flip in this bracket, {error}", flush=True)
                return search(bench, name, beyond, guess, resolution)
        print(f"{name}: no figure, {error}", flush=True)
        return None
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None
    offset, width = offset_of(bench.trials[start:], resolution)
    if width > resolution:
        raise MeasurementError(f"{name}: the last bracket spans {width / MV:.3f} mV of split at fire")
    print(f"{name}: dout flips between {(offset - width / 2) / MV:+.3f} and {(offset + width / 2) / MV:+.3f} mV",
          flush=True)
    return offset


def environment():
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    env = {name.removeprefix("SIGNOFF_").lower(): os.environ[name] for name in names}
    env["sample"] = f"seed {os.environ['SIGNOFF_SEED']}" if os.environ.get("SIGNOFF_SEED") else "no mismatch"
    try:
        env["vdd"] = float(env["vdd"])
    except ValueError:
        raise SimulationError(f"SIGNOFF_VDD is {env['vdd']!r}, not a number") from None
    for name in ("header", "netlist", "dir"):
        if not pathlib.Path(env[name]).exists():
            raise SimulationError(f"{env[name]} ({name}) does not exist")
    return env


def cell_sources(netlist_text):
    """Leaf netlists and SPICE levels, relative to the project, that signoff's netlist does not define."""
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text,
                                                    re.IGNORECASE | re.MULTILINE)}
    sources = [f"build/cells/{cell}.spice" for cell in LEAF_CELLS if cell not in defined]
    return sources + [path for cell, path in LEVELS.items() if cell not in defined]


def slice_view(netlist_text):
    """Which column slice signoff's netlist holds: its extraction, its schematic, or none."""
    if not re.search(r"^\s*\.subckt\s+column_slice\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        return "schematic of spice/column_slice.sp"
    if re.search(r"^\*\s*column_slice, extracted", netlist_text, re.IGNORECASE | re.MULTILINE):
        return "extracted layout"
    return "schematic"


def cell_files(netlist):
    files = [ROOT / source for source in cell_sources(pathlib.Path(netlist).read_text())]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimulationError(f"missing {', '.join(missing)}; run make netlists")
    for path in files:
        if path.suffix == ".spice":
            check_built(path, [ROOT / "cells" / f"{path.stem}.sch", ROOT / "cells" / f"{path.stem}.sym"])
    return files


def check_built(product, sources):
    """A build product that is missing or older than one of its sources would simulate old circuits."""
    if not product.is_file():
        raise SimulationError(f"{product} does not exist; run make")
    stale = [str(source) for source in sources if source.is_file()
             and source.stat().st_mtime > product.stat().st_mtime]
    if stale:
        raise SimulationError(f"{product} is older than {', '.join(stale)}; run make")


def write_run_files(env):
    folder = pathlib.Path(env["dir"])
    check_built(ROOT / "build/rtl/bukcal_calibration.vvp", [ROOT / "rtl/bukcal_calibration.sv"])
    engine = folder / "engine.inc"
    engine.write_text(engine_text((ROOT / "benches/engine.inc").read_text(), ROOT))

    write_spiceinit(folder, env["pdk_root"])
    (folder / "offset.sp").write_text(deck(env, engine, cell_files(env["netlist"])))


def measure_sample(env, log):
    """Code, trimmed and untrimmed offset of one sample; figures in print order, and what is missing."""
    figures, missing = [], []
    spice = Ngspice(env["dir"], "offset.sp", log)
    try:
        bench = Bench(spice, env["vdd"])
        code = bench.calibrate()
        figures.append(f"code = {code}")
        bench.place_split()

        trimmed = search(bench, "trimmed", TRIMMED_BRACKET, SPLIT_GAIN, TRIMMED_RESOLUTION)
        bench.timing(max(bench.trials, key=lambda trial: abs(trial.source)))
        if trimmed is None:
            missing.append("trimmed_mv")
        else:
            figures.append(f"trimmed_mv = {abs(trimmed) / MV:.3f}")

        # untrimmed, with the engine held in reset
        bench.hold_reset()
        guess = fit_gain(bench.trials, SPLIT_GAIN)[0]
        untrimmed = search(bench, "untrimmed", untrimmed_window(code, trimmed), guess, UNTRIMMED_RESOLUTION,
                           UNTRIMMED_BRACKET)
        if untrimmed is None:
            missing.append("untrimmed_mv")
        else:
            figures.append(f"untrimmed_mv = {untrimmed / MV:.3f}")
    finally:
        spice.close()
    return figures, missing, bench.next_edge


def main():
    env = environment()
    vdd = env["vdd"]
    view = slice_view(pathlib.Path(env["netlist"]).read_text())
    print(f"offset bench at {env['corner']} ({vdd:g} V, {env['temp']} C), {env['sample']}: access timing, "
          f"column slice of bit 0 ({view}) on two 16-cell columns, engine RTL in d_cosim", flush=True)

    started = time.monotonic()
    write_run_files(env)
    with open(pathlib.Path(env["dir"]) / "ngspice.log", "w") as log:
        figures, missing, cycles = measure_sample(env, log)
    for line in figures:
        print(line, flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulated {cycles} clock cycles in {used.ru_utime + used.ru_stime:.1f} s of CPU "
          f"({time.monotonic() - started:.1f} s of wall time)", flush=True)
    if missing:
        print(f"offset bench: no {' and no '.join(missing)} in this sample", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
