"""Copies of the extracted column slice on the control's timing, with a split search on each copy."""

import math
import pathlib
import re
from dataclasses import dataclass, field

from benches import offset
from benches.offset import PERIOD, FIRST_EDGE, EDGE, READ_DELAY, edge_time
from tools.measure import MeasurementError
from tools.ngspice import Ngspice, check_stopped, logic_level, nano, parse_measures

MV = 1e-3
NS = 1e-9

SLICES_A_CONTROL = 8
CODE_BITS = 5

# Bitline load of a copy without cells: 16 cells with their word lines low add 2.9 fF to a bitline
# at tt (hand run, charge over a 0.1 V step), and the offset bench's wire estimate is 5.6 fF.
BITLINE_LOAD = "8.5f"

OPTIONS = ".options klu reltol=3e-4 rshunt=1e9"


@dataclass
class Copy:
    """One slice copy: its trim code, whether its half-step leg is on, and its search bracket.

    A driven copy takes its trim bits from bench drivers of its own, so that a run can change its code."""
    name: str
    code: int
    calibrating: bool = False
    driven: bool = False
    bracket: tuple = (-48 * MV, 48 * MV)
    width: float = 2 * MV
    whole: tuple = (-150 * MV, 150 * MV)
    cells: bool = False
    trials: list = field(default_factory=list)


@dataclass
class Trial:
    edge: int
    request: float
    source: float
    split: float
    decision: bool


class Search:
    """Bisection on measured splits: middle first, the bracket's ends only if every decision went one way.

    A decision of 1 puts the flip below that split, a decision of 0 above it. Where the ends decide
    the same way too, the bracket steps outward by its own width until it meets the whole range."""

    def __init__(self, low, high, width, whole=None):
        if not (math.isfinite(low) and math.isfinite(high) and high > low):
            raise MeasurementError(f"a search needs a bracket with low < high, got {low!r} and {high!r}")
        if not width > 0:
            raise MeasurementError(f"a search needs a positive width, got {width!r}")
        self.low, self.high, self.width = low, high, width
        self.whole = whole or (low, high)
        self.below, self.above = low, high
        self.zeros, self.ones = [], []
        self.steps = 0
        self.end = 0

    def request(self):
        """The next split to try, or None once a 0 and a 1 lie within the width."""
        if self.ones and self.zeros and min(self.ones) - max(self.zeros) <= self.width:
            return None
        if self.above - self.below > self.width:
            self.end = 0
            return 0.5 * (self.below + self.above)
        # the bracket has closed on one side only
        self.end = -1 if not self.zeros else +1
        return self.low if self.end < 0 else self.high

    def record(self, split, decision):
        self.steps += 1
        if decision:
            self.ones.append(split)
            self.above = min(self.above, split)
        else:
            self.zeros.append(split)
            self.below = max(self.below, split)
        if self.ones and self.zeros and max(self.zeros) - min(self.ones) > self.width:
            raise MeasurementError(f"dout is not monotonic in the split: 0 at {max(self.zeros) / MV:+.3f} mV, "
                                   f"1 at {min(self.ones) / MV:+.3f} mV")
        if (self.end < 0 and decision) or (self.end > 0 and not decision):
            self._step_out(self.end)
        self.end = 0

    def _step_out(self, sign):
        span = self.high - self.low
        if sign < 0:
            if self.low <= self.whole[0]:
                raise MeasurementError(f"dout is 1 down to {self.low / MV:+.1f} mV, the end of the range")
            self.low, self.high = max(self.whole[0], self.low - span), self.low
        else:
            if self.high >= self.whole[1]:
                raise MeasurementError(f"dout is 0 up to {self.high / MV:+.1f} mV, the end of the range")
            self.low, self.high = self.high, min(self.whole[1], self.high + span)
        self.below, self.above = self.low, self.high

    def result(self):
        """Split at the flip and the width of the last bracket."""
        if not (self.ones and self.zeros):
            raise MeasurementError("the trials never decided both ways")
        one, zero = min(self.ones), max(self.zeros)
        return 0.5 * (one + zero), one - zero


def mismatch_header(header_text, seed):
    """The corner's header with the MOS mismatch section and a seed of the bench's own."""
    lines, swapped = [], 0
    for line in header_text.splitlines():
        match = re.match(r"^(\.lib\s+\S*cornerMOSlv\.lib\s+)(mos_\w+?)(_mismatch)?\s*$", line, re.IGNORECASE)
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            swapped += 1
        elif re.match(r"^\.option\s", line, re.IGNORECASE):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
            if f"seed={seed}" not in line:
                line += f" seed={seed}"
        lines.append(line)
    if swapped != 1:
        raise MeasurementError(f"the header loads cornerMOSlv.lib {swapped} times, not once")
    if not any(re.match(rf"^\.option\s.*\bseed={seed}\b", line, re.IGNORECASE) for line in lines):
        raise MeasurementError("the header has no .option line to carry the seed")
    return "\n".join(lines) + "\n"


def code_bits(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise MeasurementError(f"trim code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def deck(title, header, cells, stdcells, copies, view, read_rows=(), options=OPTIONS):
    """A deck of the copies, eight a control_timing, the last control's empty places loaded as slices.

    read_rows lists the cell values of the rows that a copy with cells can read, from row 0 up."""
    groups = [copies[k:k + SLICES_A_CONTROL] for k in range(0, len(copies), SLICES_A_CONTROL)]
    loads = offset.other_slices(view)
    lines = [f"* {title}", f".include {header}"] + [f".include {path}" for path in cells]
    lines += [f".include {stdcells}", ""]

    lines += ["* supplies: the circuit on vdd, bench drivers on vbench",
              "vmacro vdd 0 pwl(0 0 3n {vdd})",
              "vbench vbench 0 pwl(0 0 3n {vdd})"]
    if any(copy.cells for copy in copies):
        # The cells hold their .ic values only on a supply that is up from the start.
        lines.append("vcells vdd_cells 0 {vdd}")
    lines += ["", "* bench drivers",
              f"vsource_clk source_clk 0 pulse(0 {{vdd}} {nano(FIRST_EDGE - EDGE / 2)} {nano(EDGE)} "
              f"{nano(EDGE)} {nano(PERIOD / 2 - EDGE)} {nano(PERIOD)})",
              "rsource_clk source_clk in_clk 1k",
              "xdrive_clk clk in_clk vbench 0 sg13g2_buf_4",
              "xtie_high high vbench 0 sg13g2_tiehi",
              "xtie_low low vbench 0 sg13g2_tielo",
              "xdrive_cen cen high vbench 0 sg13g2_buf_2",
              "xdrive_low low_driven low vbench 0 sg13g2_buf_2", ""]

    for index, group in enumerate(groups):
        control = f"c{index}"
        lines += [f"* control {index}: copies {', '.join(copy.name for copy in group)}",
                  f"xcontrol{index} clk cen low_driven low_driven low_driven precharge_b_{control} "
                  f"select0_{control} select0_b_{control} select1_{control} select1_b_{control} "
                  f"write_enable_{control} fire_{control}",
                  f"+ latch_{control} calibrate_{control} hold_{control} wl_enable_{control} vdd 0 control_timing",
                  f"xother_latches{index} hold_{control} 0 cparasitic c={offset.ADDRESS_LATCHES}"]
        empty = SLICES_A_CONTROL - len(group)
        if empty:
            for node, load in loads.items():
                value = float(load.rstrip("f")) * empty / (SLICES_A_CONTROL - 1)
                lines.append(f"xempty_{node}_{control} {node}_{control} 0 cparasitic c={value:.4g}f")
        for copy in group:
            lines += copy_lines(copy, control, read_rows)
        lines.append("")

    driven = [copy for copy in copies if copy.driven]
    if driven:
        # The mismatch draws follow the order of the devices, so the trim drivers come after every
        # copy and each copy keeps the draw of its place in a deck without them.
        lines.append("* trim drivers")
        for copy in driven:
            lines += trim_drivers(copy)
        lines.append("")

    lines += ["", options, ".tran 0.5n 1u",
              ".save " + " ".join(saved_nodes(copies, len(groups))), ".end"]
    return "\n".join(lines) + "\n"


def copy_lines(copy, control, read_rows):
    name = copy.name
    if copy.driven:
        trim = " ".join(f"trim{bit}_{name}" for bit in reversed(range(CODE_BITS)))
    else:
        trim = " ".join("high" if bit else "low" for bit in reversed(code_bits(copy.code)))
    calibrate = "high" if copy.calibrating else f"calibrate_{control}"
    lines = [f"x{name} bl0_{name} blb0_{name} bl1_{name} blb1_{name} precharge_b_{control} select0_{control} "
             f"select0_b_{control} select1_{control} select1_b_{control} low",
             f"+ write_enable_{control} fire_{control} latch_{control} {calibrate} {trim} dout_{name} vdd 0 "
             "column_slice",
             f"xload_cap_{name} dout_{name} 0 cap_cmim {offset.OUTPUT_LOAD}",
             f"xload_gate_{name} next_{name} dout_{name} vbench 0 sg13g2_inv_1"]
    if copy.cells:
        # one column of 16 cells on side 0, rows 0 to len(read_rows) - 1 on row drivers of their own
        for row in range(offset.ROWS):
            word_line = f"wl{row}_{name}" if row < len(read_rows) else "0"
            lines.append(f"xcell_{name}_r{row} bl0_{name} blb0_{name} {word_line} vdd_cells 0 bitcell")
            value = read_rows[row] if row < len(read_rows) else row % 2
            high, low = ("q", "q_b") if value else ("q_b", "q")
            lines.append(f".ic v(xcell_{name}_r{row}.{high})={{vdd}} v(xcell_{name}_r{row}.{low})=0")
        for row in range(len(read_rows)):
            lines += [f"vsource_row{row}_{name} source_row{row}_{name} 0 dc 0",
                      f"rsource_row{row}_{name} source_row{row}_{name} in_row{row}_{name} 1k",
                      f"xdrive_row{row}_{name} row{row}_{name} in_row{row}_{name} vbench 0 sg13g2_buf_2",
                      f"xrow{row}_{name} row{row}_{name} high wl_enable_{control} wl{row}_{name} vdd 0 row_driver"]
        lines += [f"xwire_bl0_{name} bl0_{name} 0 cparasitic c={offset.BITLINE_WIRE}",
                  f"xwire_blb0_{name} blb0_{name} 0 cparasitic c={offset.BITLINE_WIRE}"]
    else:
        lines += [f"xload_bl0_{name} bl0_{name} 0 cparasitic c={BITLINE_LOAD}",
                  f"xload_blb0_{name} blb0_{name} 0 cparasitic c={BITLINE_LOAD}"]
    lines += [f"xload_bl1_{name} bl1_{name} 0 cparasitic c={BITLINE_LOAD}",
              f"xload_blb1_{name} blb1_{name} 0 cparasitic c={BITLINE_LOAD}"]
    for side, bitline in (("p", f"bl0_{name}"), ("n", f"blb0_{name}")):
        lines += [f"vsplit_{side}_{name} split_source_{side}_{name} 0 pulse({split_vector(0.0, offset.STEP_MARGIN)})",
                  f"rsplit_{side}_{name} split_source_{side}_{name} split_{side}_{name} {offset.SPLIT_RESISTOR:g}",
                  f"xsplit_filter_{side}_{name} split_{side}_{name} 0 cap_cmim {offset.SPLIT_FILTER[0]}",
                  f"xsplit_coupling_{side}_{name} split_{side}_{name} {bitline} cap_cmim {offset.SPLIT_COUPLING[0]}"]
    return lines


def trim_drivers(copy):
    lines = []
    for bit, level in enumerate(code_bits(copy.code)):
        node = f"trim{bit}_{copy.name}"
        lines += [f"vsource_{node} source_{node} 0 dc {'{vdd}' if level else '0'}",
                  f"rsource_{node} source_{node} in_{node} 1k",
                  f"xdrive_{node} {node} in_{node} vbench 0 sg13g2_buf_2"]
    return lines


def trim_changes(name, code, vdd):
    """alter commands that set a driven copy's trim drivers to a code."""
    return [f"alter vsource_trim{bit}_{name} dc = {vdd * level:.6g}" for bit, level in enumerate(code_bits(code))]


def saved_nodes(copies, controls):
    nodes = ["v(clk)"] + [f"v({node}_c{index})" for index in range(controls)
                          for node in ("precharge_b", "fire", "latch", "wl_enable")]
    for copy in copies:
        nodes += [f"v(x{copy.name}.dl)", f"v(x{copy.name}.dlb)", f"v(dout_{copy.name})"]
    return nodes


def split_vector(level, delay):
    return offset.split_vector(level, delay)


class SliceRun:
    """One ngspice run of the copies, driven a clock cycle at a time; every cycle fires."""

    def __init__(self, folder, deck_name, log, copies, vdd):
        self.spice = Ngspice(folder, deck_name, log)
        self.copies = copies
        self.controls = (len(copies) + SLICES_A_CONTROL - 1) // SLICES_A_CONTROL
        self.vdd = vdd
        self.time = 0.0
        self.started = False
        self.measures = 0
        self.next_edge = 0
        self.step_delay = offset.STEP_MARGIN
        self.raised = set()
        self.firing = lambda edge: edge >= 0

    def control_of(self, index):
        return f"c{index // SLICES_A_CONTROL}"

    def close(self):
        self.spice.close()

    def run_to(self, when, changes=()):
        for end, tight in offset.charge_plan(self.time, when, firing=self.firing):
            commands = ["delete all"] + list(changes) + [f"option {offset.TIGHT if tight else offset.LOOSE}",
                                                         f"stop when time > {nano(end)}"]
            changes = ()
            if not self.started:
                commands += ["set xtrtol=7", "run"]
            else:
                commands.append("resume")
            check_stopped(self.spice.send("\n".join(commands)), end)
            self.started = True
            self.time = end

    def measure(self, requests):
        self.measures += 1
        unique = {name: f"{name}_{self.measures}" for name in requests}
        reply = self.spice.send("\n".join(f"meas tran {unique[name]} {text}" for name, text in requests.items()))
        values = parse_measures(reply, list(unique.values()))
        return {name: values[unique[name]] for name in requests}

    def window(self, edge):
        return f"from={nano(edge_time(edge) - 0.5 * NS)} to={nano(edge_time(edge) + READ_DELAY)}"

    def timing(self, edge):
        """Clock pin to precharge release (90%) and to fire (50%) for each control, in one cycle."""
        half = 0.5 * self.vdd
        requests = {"clk": f"when v(clk)={half:.6g} rise=1 {self.window(edge)}"}
        for index in range(self.controls):
            control = f"c{index}"
            requests[f"released_{control}"] = (f"when v(precharge_b_{control})={0.9 * self.vdd:.6g} rise=1 "
                                               f"{self.window(edge)}")
            requests[f"fire_{control}"] = f"when v(fire_{control})={half:.6g} rise=1 {self.window(edge)}"
            requests[f"fall_{control}"] = f"when v(fire_{control})={half:.6g} fall=1 {self.window(edge)}"
        values = self.measure(requests)
        clock = values.pop("clk")
        return clock, {name: value - clock for name, value in values.items()}

    def place_split(self, edge):
        """Time the split step from the first cycle, and check that it settles before fire."""
        self.run_to(edge_time(edge) + READ_DELAY)
        clock, times = self.timing(edge)
        released = max(times[f"released_c{index}"] for index in range(self.controls))
        fire = min(times[f"fire_c{index}"] for index in range(self.controls))
        self.step_delay = (clock - edge_time(edge)) + released + offset.STEP_MARGIN
        settled = released + offset.STEP_MARGIN + EDGE + offset.SPLIT_SETTLE
        if settled >= fire:
            raise MeasurementError(f"the split step can't settle between precharge release and fire "
                                   f"({settled / NS:.3f} ns against {fire / NS:.3f} ns after the clock pin)")
        self.next_edge = edge + 1
        return times

    def cycle(self, sources, rows=(), codes=None):
        """One cycle with the given split source per copy (volts, None for 0) and rows raised; decisions.

        codes sets driven copies to new trim codes at the read time of the cycle before."""
        edge = self.next_edge
        self.next_edge += 1
        read = edge_time(edge) + READ_DELAY
        changes = []
        for copy in self.copies:
            source = sources.get(copy.name) or 0.0
            changes += [f"alter @vsplit_p_{copy.name}[pulse] = [ {split_vector(source / 2, self.step_delay)} ]",
                        f"alter @vsplit_n_{copy.name}[pulse] = [ {split_vector(-source / 2, self.step_delay)} ]"]
        # a row's driver input changes while the clock is low, like the macro's latched address
        wanted = set(rows)
        for key in sorted(wanted | self.raised):
            if (key in wanted) != (key in self.raised):
                name, row = key
                level = f"{self.vdd:.6g}" if key in wanted else "0"
                changes.append(f"alter vsource_row{row}_{name} dc = {level}")
        self.raised = wanted
        named = {copy.name: copy for copy in self.copies}
        for name, code in (codes or {}).items():
            if not (name in named and named[name].driven):
                raise MeasurementError(f"{name} is no copy with trim drivers, so its code can't change")
            changes += trim_changes(name, code, self.vdd)
            named[name].code = code
        self.run_to(read, changes)

        half = 0.5 * self.vdd
        requests = {}
        for index, copy in enumerate(self.copies):
            control = self.control_of(index)
            fire = f"when v(fire_{control})={half:.6g} rise=1 from={nano(edge_time(edge))} to={nano(read)}"
            requests[f"dl_{copy.name}"] = f"find v(x{copy.name}.dl) {fire}"
            requests[f"dlb_{copy.name}"] = f"find v(x{copy.name}.dlb) {fire}"
            requests[f"dout_{copy.name}"] = f"find v(dout_{copy.name}) at={nano(read)}"
        values = self.measure(requests)
        result = {}
        for copy in self.copies:
            split = values[f"dl_{copy.name}"] - values[f"dlb_{copy.name}"]
            decision = bool(logic_level(values[f"dout_{copy.name}"], self.vdd, f"dout of {copy.name}"))
            result[copy.name] = (edge, split, decision)
        return result

    def dout_delay(self, edge, name, sense):
        """Fire rising to a copy's dout crossing half the supply, in one cycle."""
        index = [copy.name for copy in self.copies].index(name)
        control = self.control_of(index)
        half = 0.5 * self.vdd
        window = self.window(edge)
        values = self.measure({"fire": f"when v(fire_{control})={half:.6g} rise=1 {window}",
                               "dout": f"when v(dout_{name})={half:.6g} {sense}=1 {window}",
                               "clk": f"when v(clk)={half:.6g} rise=1 {window}"})
        return values["fire"] - values["clk"], values["dout"] - values["fire"]


def search_all(run, copies, guess_gain=offset.SPLIT_GAIN, limit=16, report=print):
    """Searches on every copy at once, a trial each cycle, until each has its flip within its width."""
    searches = {copy.name: Search(*copy.bracket, copy.width, copy.whole) for copy in copies}
    for _ in range(limit):
        sources = {}
        for copy in copies:
            request = searches[copy.name].request()
            if request is None:
                continue
            gain, intercept = offset.fit_gain(copy.trials, guess_gain)
            sources[copy.name] = (request - intercept) / gain
        if not sources:
            break
        decisions = run.cycle(sources)
        for copy in copies:
            edge, split, decision = decisions[copy.name]
            if copy.name in sources:
                copy.trials.append(offset.Trial(edge, split, sources[copy.name], split, decision))
                searches[copy.name].record(split, decision)
        report(f"edge {edge}: " + " ".join(
            f"{name} {decisions[name][1] / MV:+.2f}/{int(decisions[name][2])}" for name in sources))
    else:
        pending = [name for name, search in searches.items() if search.request() is not None]
        if pending:
            raise MeasurementError(f"no flip within the width after {limit} cycles on {', '.join(pending)}")
    return {name: search.result() for name, search in searches.items()}


def cell_sources(netlist_text):
    sources = offset.cell_sources(netlist_text)
    if not any(path.endswith("row_driver.spice") for path in sources) and not re.search(
            r"^\s*\.subckt\s+row_driver\s", netlist_text, re.IGNORECASE | re.MULTILINE):
        sources.insert(0, "build/cells/row_driver.spice")
    return sources


def stdcells(pdk_root):
    return pathlib.Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
