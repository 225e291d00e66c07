#!/usr/bin/env python3
"""Offset of one amplifier in read and in calibration mode at codes set by the bench (design run)."""

import os
import pathlib
import resource
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import offset  # noqa: E402
from benches.offset import MV, NS, PERIOD, READ_DELAY, edge_time  # noqa: E402
from tools.measure import BracketError, MeasurementError, bisect  # noqa: E402
from tools.ngspice import Ngspice, SimulationError, logic_level, nano, write_spiceinit  # noqa: E402

# the code of the fire before a switched trial: the LSB trial of a search that ends on code
# c follows the trial of c with bit 1 flipped and bit 0 cleared, or a larger jump
SWITCH = int(os.environ.get("MODES_SWITCH", "1"))


def previous_code(code):
    return code ^ SWITCH


BRACKET_MV = float(os.environ.get("MODES_BRACKET_MV", "12.7"))
BRACKET = (-BRACKET_MV * MV, BRACKET_MV * MV)
RESOLUTION = 0.1 * MV


def driver(name):
    return [f"vsource_{name} source_{name} 0 dc 0",
            f"rsource_{name} source_{name} in_{name} 1k",
            f"xdrive_{name} {name} in_{name} vbench 0 sg13g2_buf_2"]


def deck(env, cells):
    """The offset bench's circuit, with cal, cen and the trim code from bench drivers."""
    stdcells = pathlib.Path(env["pdk_root"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    lines = ["* BUKCAL offset in read and calibration mode: control, one column slice, bench-driven code",
             f".include {env['header']}",
             f".include {env['netlist']}"]
    lines += [f".include {path}" for path in cells]
    lines += [f".include {stdcells}", ""]
    lines += ["vmacro vdd 0 pwl(0 0 3n {vdd})", "vbench vbench 0 pwl(0 0 3n {vdd})", ""]

    lines += ["* bench drivers",
              f"vsource_clk source_clk 0 pulse(0 {{vdd}} {nano(offset.FIRST_EDGE - offset.EDGE / 2)} "
              f"{nano(offset.EDGE)} {nano(offset.EDGE)} {nano(PERIOD / 2 - offset.EDGE)} {nano(PERIOD)})",
              "rsource_clk source_clk in_clk 1k",
              "xdrive_clk clk in_clk vbench 0 sg13g2_buf_4"]
    for name in ["cen", "cal", "low"]:
        lines += driver(name)

    lines += ["", "xcontrol clk cen low cal low precharge_b select0 select0_b select1 select1_b write_enable fire",
              "+ latch calibrate hold wl_enable vdd 0 control_timing",
              f"xother_latches hold 0 cparasitic c={offset.ADDRESS_LATCHES}",
              "xslice bl0 blb0 bl1 blb1 precharge_b select0 select0_b select1 select1_b low",
              "+ write_enable fire latch calibrate trim4 trim3 trim2 trim1 trim0 dout0 vdd 0 column_slice"]
    # The trim drivers come after the slice, so that the slice's devices take the same mismatch
    # draws as in the offset bench of the same seed, whose cal driver is rst_n's here.
    for bit in range(5):
        lines += driver(f"trim{bit}")
    view = offset.slice_view(pathlib.Path(env["netlist"]).read_text())
    lines += [f"xother_{node} {node} 0 cparasitic c={load}" for node, load in offset.other_slices(view).items()]
    for column in (0, 1):
        for row in range(offset.ROWS):
            lines.append(f"xcell_r{row}_c{column} bl{column} blb{column} 0 vdd 0 bitcell")
        lines.append(f"xwire_bl{column} bl{column} 0 cparasitic c={offset.BITLINE_WIRE}")
        lines.append(f"xwire_blb{column} blb{column} 0 cparasitic c={offset.BITLINE_WIRE}")
    lines += [f"xload_cap dout0 0 cap_cmim {offset.OUTPUT_LOAD}", "xload_gate next0 dout0 vbench 0 sg13g2_inv_1"]
    for side, bitline in (("p", "bl0"), ("n", "blb0")):
        lines += [f"vsplit_{side} split_source_{side} 0 pulse({offset.split_vector(0.0, offset.STEP_MARGIN)})",
                  f"rsplit_{side} split_source_{side} split_{side} {offset.SPLIT_RESISTOR:g}",
                  f"xsplit_filter_{side} split_{side} 0 cap_cmim {offset.SPLIT_FILTER[0]}",
                  f"xsplit_coupling_{side} split_{side} {bitline} cap_cmim {offset.SPLIT_COUPLING[0]}"]
    options = os.environ.get("MODES_OPTIONS")
    lines.append(f".options {options}" if options else offset.OPTIONS)
    lines += ["", f".tran 0.5n {nano(edge_time(400))}",
              ".save v(clk) v(precharge_b) v(fire) v(latch) v(dout0) v(cal) v(split_p)",
              "+ v(xslice.dl) v(xslice.dlb)", ".end"]
    return "\n".join(lines) + "\n"


class ModeBench(offset.Bench):
    """Trials in one of three modes: reads every cycle, reads every other cycle, calibration fires."""

    def __init__(self, spice, vdd):
        super().__init__(spice, vdd)
        self.next_edge = 0
        self.code = None
        self.fires = lambda edge: True

    def levels(self, cen, cal, code):
        changes = [f"alter vsource_cen dc = {self.vdd * cen:.6g}", f"alter vsource_cal dc = {self.vdd * cal:.6g}"]
        changes += [f"alter vsource_trim{bit} dc = {self.vdd * ((code >> bit) & 1):.6g}" for bit in range(5)]
        return changes

    def idle(self, code):
        edge = self.next_edge
        self.next_edge += 1
        self.run_to(edge_time(edge) + READ_DELAY, self.levels(0, 0, code))

    def mode_trial(self, mode, code, request, gain, guess_offset):
        if mode == "spaced":
            self.idle(code)
        if mode == "switched":
            # As in the engine's search: the last fire used another code, and the trial code
            # arrives one cycle before its own fire.
            self.fire_only(previous_code(code))
            self.idle(code)
        cen, cal = (0, 1) if mode in ("cal", "switched") else (1, 0)
        edge = self.next_edge
        source = (request - guess_offset) / gain
        changes = self.levels(cen, cal, code)
        changes += [f"alter @vsplit_p[pulse] = [ {offset.split_vector(source / 2, self.step_delay)} ]",
                    f"alter @vsplit_n[pulse] = [ {offset.split_vector(-source / 2, self.step_delay)} ]"]
        # Levels set at one edge's read time are latched at the next edge.
        self.next_edge = edge + 1
        read = edge_time(edge) + READ_DELAY
        self.run_to(read, changes)
        half = 0.5 * self.vdd
        fire = f"when v(fire)={half:.6g} rise=1 from={nano(edge_time(edge))} to={nano(read)}"
        values = self.measure({"dl": f"find v(xslice.dl) {fire}", "dlb": f"find v(xslice.dlb) {fire}",
                               "dout": f"find v(dout0) at={nano(read)}"})
        decision = bool(logic_level(values["dout"], self.vdd, "dout[0]"))
        trial = offset.Trial(edge, request, source, values["dl"] - values["dlb"], decision)
        self.trials.append(trial)
        if mode == "cal":
            self.idle(code)
        return trial

    def fire_only(self, code):
        """One calibration fire on equal data lines at a code, with no decision taken."""
        edge = self.next_edge
        self.next_edge = edge + 1
        self.run_to(edge_time(edge) + READ_DELAY,
                    self.levels(0, 1, code) + [f"alter @vsplit_p[pulse] = [ {offset.split_vector(0.0, self.step_delay)} ]",
                                               f"alter @vsplit_n[pulse] = [ {offset.split_vector(0.0, self.step_delay)} ]"])


def search(bench, mode, code):
    start = len(bench.trials)

    def decide(request):
        gain, guess = offset.fit_gain(bench.trials, offset.SPLIT_GAIN)
        trial = bench.mode_trial(mode, code, request, gain, guess)
        return trial.decision

    try:
        bisect(decide, BRACKET[0], BRACKET[1], RESOLUTION / 2)
    except BracketError as error:
        print(f"{mode} code {code}: no flip in the bracket ({error})", flush=True)
        return None
    value, width = offset.offset_of(bench.trials[start:], RESOLUTION)
    print(f"{mode}_code{code}_mv = {value / MV:.3f}", flush=True)
    return value


def main():
    env = offset.environment()
    folder = pathlib.Path(env["dir"])
    write_spiceinit(folder, env["pdk_root"])
    (folder / "modes.sp").write_text(deck(env, offset.cell_files(env["netlist"])))
    codes = [int(code) for code in os.environ.get("MODES_CODES", "15 16 17").split()]
    modes = os.environ.get("MODES", "read cal spaced").split()
    print(f"offset modes at {env['corner']} ({env['vdd']} V, {env['temp']} C), {env['sample']}, "
          f"codes {codes}, modes {modes}, bracket +-{BRACKET_MV:g} mV", flush=True)
    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        spice = Ngspice(folder, "modes.sp", log)
        try:
            bench = ModeBench(spice, env["vdd"])
            bench.idle(codes[0])
            bench.idle(codes[0])
            first = bench.mode_trial("cal", codes[0], 0.0, offset.SPLIT_GAIN, 0.0)
            bench.place_split(first.edge)
            bench.trials.clear()
            results = {}
            for code in codes:
                for mode in modes:
                    if mode == "spaced" and code != codes[len(codes) // 2]:
                        continue
                    results[(mode, code)] = search(bench, mode, code)
        finally:
            spice.close()
    for code in codes:
        read, cal = results.get(("read", code)), results.get(("cal", code))
        if read is not None and cal is not None:
            print(f"cal_minus_read_code{code}_mv = {(cal - read) / MV:.3f}")
    steps = [results.get(("read", code)) for code in codes]
    if len(codes) >= 2 and None not in steps:
        print(f"read_step_mv = {(steps[0] - steps[-1]) / (codes[-1] - codes[0]) / MV:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulated {bench.next_edge} clock cycles in {used.ru_utime + used.ru_stime:.1f} s of CPU "
          f"({time.monotonic() - started:.1f} s of wall time)", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, OSError) as error:
        print(f"offset modes failed: {error}", file=sys.stderr)
        sys.exit(1)
