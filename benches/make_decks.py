#!/usr/bin/env python3
"""Type out the macro benches' decks from the cycle plans in benches/plan.py."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from benches import plan  # noqa: E402

NS = 1e9
OUTPUT_LOAD = "w=3.65u l=3.65u"  # 20 fF of cap_cmim


def pwl(values, times):
    """PWL points for a logic input that takes values[k] from times[k] on."""
    points = [(0.0, values[0])]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            points.append((times[k], values[k - 1]))
            points.append((times[k] + plan.EDGE, values[k]))
    text = " ".join(f"{t * NS:.4f}n {'{vdd}' if v else '0'}" for t, v in points)
    return f"pwl({text})"


def clock(edges):
    points = ["0 0"]
    for k in range(edges):
        rise = plan.edge_time(k)
        fall = rise + plan.PERIOD / 2
        points.append(f"{rise * NS:.4f}n 0 {(rise + plan.EDGE) * NS:.4f}n {{vdd}}")
        points.append(f"{fall * NS:.4f}n {{vdd}} {(fall + plan.EDGE) * NS:.4f}n 0")
    return "pwl(" + " ".join(points) + ")"


def driver(name, source, buffer="sg13g2_buf_2"):
    """A bench source through 1 kOhm into a kit buffer on the bench supply."""
    return [f"vsource_{name} source_{name} 0 {source}",
            f"rsource_{name} source_{name} in_{name} 1k",
            f"xdrive_{name} {name} in_{name} vbench 0 {buffer}"]


def inputs(cycles, with_cal, with_reset=False):
    times = [plan.edge_time(k) - plan.SETUP for k in range(len(cycles))]
    lines = ["* bench drivers"]
    lines += driver("clk", clock(len(cycles)), "sg13g2_buf_4")
    if with_reset:
        lines += driver("rst_n", pwl([c.rst_n for c in cycles], times))
    lines += driver("cen", pwl([c.cen for c in cycles], times))
    lines += driver("we", pwl([c.we for c in cycles], times))
    if with_cal:
        lines += driver("cal", pwl([0] * len(cycles), times))
    for bit in range(5):
        lines += driver(f"addr{bit}", pwl([(c.addr >> bit) & 1 for c in cycles], times))
    for bit in range(plan.BITS):
        lines += driver(f"din{bit}", pwl([(c.din >> bit) & 1 for c in cycles], times))
    return lines


def supplies(ramp="1n"):
    """Supplies that ramp from 0 V, or stand at vdd from the start when ramp is None."""
    level = "{vdd}" if ramp is None else f"pwl(0 0 {ramp} {{vdd}})"
    return ["* supplies: the macro alone on vmacro, bench drivers and engine on vbench",
            f"vmacro vdd 0 {level}", f"vbench vbench 0 {level}"]


def cell_start():
    """.ic lines that start every bit cell at the inverse of the checkerboard bit it is written to
    first, so that each first write must flip its cell. Cell (r, c) holds bit c // 2 of word
    2r + c % 2, since a slice takes columns 2b and 2b + 1 and address bit 0 picks between them."""
    lines = []
    for r in range(16):
        for c in range(16):
            word = 2 * r + c % 2
            high = (plan.checkerboard(word, inverse=True) >> (c // 2)) & 1
            cell = f"xmacro.xarray.xcell_r{r}_c{c}"
            q, q_b = ("{vdd}", "0") if high else ("0", "{vdd}")
            lines.append(f".ic v({cell}.q)={q} v({cell}.q_b)={q_b}")
    return lines


def macro_and_loads():
    pins = (["clk", "cen", "we", "cal"] + [f"addr{i}" for i in range(5)]
            + [f"din{i}" for i in range(plan.BITS)] + [f"trim{i}" for i in range(5 * plan.BITS)]
            + [f"dout{i}" for i in range(plan.BITS)] + ["vdd", "0"])
    lines = ["* macro", "xmacro " + " ".join(pins) + " bukcal_macro", "",
             "* output loads: 20 fF and the next stage's input"]
    for bit in range(plan.BITS):
        lines.append(f"xload_cap{bit} dout{bit} 0 cap_cmim {OUTPUT_LOAD}")
        lines.append(f"xload_gate{bit} next{bit} dout{bit} vbench 0 sg13g2_inv_1")
    return lines


def access():
    cycles = plan.ACCESS
    stop = plan.edge_time(len(cycles))
    far = plan.ACCESS_FAR_CELL
    dout = " ".join(f"v(dout{i})" for i in range(plan.BITS))
    lines = ["* BUKCAL access bench: whole macro, writes and reads at 100 MHz, code 16 on every amplifier",
             "* typed out by benches/make_decks.py from the cycle plans of benches/plan.py",
             ".include $ROOT/spice/bukcal_macro.sp",
             ".include $ROOT/spice/control.sp",
             ".include $ROOT/spice/array.sp",
             "* column_slice comes from the configuration, drawn and extracted or as its schematic", ""]
    # The same .ic start as the march: supplies at vdd from the start, every cell resolved. A 1 ns
    # supply ramp stopped the access bench at ss_cold and 1.32 V with "timestep too small" 0.32 ns
    # in, at a bench driver's input. Rows 0 and 15 are written before they are read, and the far
    # cell is written 0 at edge 1, so the timed writes still start from the opposite value.
    lines += supplies(None) + [""] + ["* bit cells start resolved"] + cell_start() + [""]
    lines += ["* trim code 16 from two bench drivers"]
    lines += driver("trim_high", "{vdd}")
    lines += driver("trim_low", "0")
    for bit in range(plan.BITS):
        for k in range(5):
            level = "trim_high" if k == 4 else "trim_low"
            lines.append(f"rtrim{5 * bit + k} {level} trim{5 * bit + k} 10")
    lines += [""] + inputs(cycles, with_cal=True) + [""] + macro_and_loads() + [""]
    weak = plan.ACCESS_WEAK_CELL
    sense = plan.ACCESS_WEAK_SLICE
    vectors = (f"v(clk) {dout} v({plan.ACCESS_FAR_WORDLINE}) v({far}.q) v({far}.q_b) i(vmacro) "
               f"v(xmacro.fire) v({sense}.dl) v({sense}.dlb)")
    # KLU gave every figure to the printed digit at tt; reltol 1e-3 moved write_ns by 11%. The
    # trapezoidal rule takes about a third fewer time points than Gear at the same tolerance and
    # moved read access and write time by 3 ps at most at every corner (design notes, March and
    # access bench integration). The operating point's plain Newton start fails on this deck and
    # cost 101 of 323 iterations at ss_cold; noopiter goes straight to gmin stepping, which ends
    # at the same solution.
    lines += [".options method=trap reltol=1e-4 klu noopiter",
              f".tran 0.5n {stop * NS:.1f}n",
              f".save {vectors}",
              ".control",
              "* 4-sigma-weak cell",
              f"alter @n.{weak}.xmpass_q.nsg13_lv_nmos[delvto] = {plan.ACCESS_WEAK_SHIFT}",
              f"alter @n.{weak}.xmpass_q_b.nsg13_lv_nmos[delvto] = {plan.ACCESS_WEAK_SHIFT}",
              "run",
              "* the run's time, for the CPU budget",
              "rusage time",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata access.dat {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def march():
    cycles = plan.march()
    stop = plan.edge_time(len(cycles))
    dout = " ".join(f"v(dout{i})" for i in range(plan.BITS))
    trim = " ".join(f"v(trim{i})" for i in range(5 * plan.BITS))
    logic = " ".join(f"v(xengine.trim_logic{i})" for i in range(5 * plan.BITS))
    vectors = f"v(clk) v(done) {dout} {trim} v(xengine.cal_logic) v(xengine.done_logic) {logic}"
    lines = ["* BUKCAL march bench: reset, calibration by the engine in d_cosim, checkerboard in all words",
             "* typed out by benches/make_decks.py from the cycle plans of benches/plan.py",
             ".include $ROOT/spice/bukcal_macro.sp",
             ".include $ROOT/spice/control.sp",
             ".include $ROOT/spice/array.sp",
             ".include $ROOT/benches/engine.inc",
             "* column_slice comes from the configuration, drawn and extracted or as its schematic", ""]
    # An .ic start: the supplies stand at vdd from the start and every bit cell starts resolved.
    # With a 3 ns supply ramp every cell powered up at its balance point, since nothing tells
    # identical cells apart, and the cells tipped over together a few ns after the ramp: at
    # ss_cold and sf_cold the storage nodes rang and the run stopped with "timestep too small"
    # (6.7 ns and 4.0 ns in). The macro has no power-up state to check, since the march writes
    # every word before it reads it.
    lines += supplies(None) + [""] + ["* bit cells start resolved"] + cell_start() + [""]
    lines += inputs(cycles, with_cal=False, with_reset=True) + [""]
    lines += ["* calibration engine, clocked from the macro's clock pin",
              "xengine clk rst_n " + " ".join(f"dout{i}" for i in range(plan.BITS)) + " cal done "
              + " ".join(f"trim{i}" for i in range(5 * plan.BITS)) + " vbench 0 engine_cosim", ""]
    lines += macro_and_loads() + [""]
    # The march judges function, so it takes ngspice's default relative tolerance, which halves
    # its CPU time. KLU and ngspice's own largest step, the 0.5 ns print step, cut the window
    # runs' CPU by a third with the same codes, done time and read edges (design notes, March
    # solver and step cap). The 0.1 ns cap that the supply ramp once needed went with the ramp.
    # The trapezoidal rule and trtol 5 took a quarter of the CPU off at ss_cold with the same
    # codes, errors and words (design notes, March and access bench integration).
    lines += [".options method=trap reltol=1e-3 klu",
              f".tran 0.5n {stop * NS:.1f}n",
              f".save {vectors}",
              ".control",
              "* ngspice cuts trtol to 1 where XSPICE devices are present, which doubles the time points",
              "set xtrtol=5",
              "run",
              "* the run's time, for the CPU times recorded in the README",
              "rusage time",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata march.dat {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def pulses(rises, falls):
    """PWL of a signal that is high from each rise to the fall with the same index."""
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points.append(f"{rise * NS:.4f}n 0 {(rise + plan.EDGE) * NS:.4f}n {{vdd}}")
        points.append(f"{fall * NS:.4f}n {{vdd}} {(fall + plan.EDGE) * NS:.4f}n 0")
    return "pwl(" + " ".join(points) + ")"


def slice_write():
    writes = plan.SLICE_WRITES
    edges = [plan.slice_edge(k) for k in range(len(writes))]
    ends = [edge + plan.PERIOD / 2 for edge in edges]
    stop = plan.slice_edge(len(writes))
    far = plan.SLICE_FAR_CELL
    vectors = (f"v({plan.SLICE_WORDLINE}) v({far}.q) v({far}.q_b) v(bl0) v(blb0) "
               "v(write_enable) v(precharge_b)")
    lines = ["* BUKCAL slice_write bench: column slice on two 16-cell columns, writes through a row driver",
             "* typed out by benches/make_decks.py from the cycle plans of benches/plan.py",
             "* column_slice and the leaf cells come from the configuration, so the deck includes none", ""]
    lines += ["* supplies: slice, cells and row driver on vmacro, bench drivers on vbench",
              "vmacro vdd 0 {vdd}", "vbench vbench 0 {vdd}", ""]

    lines += ["* bench drivers"]
    lines += driver("high", "{vdd}")
    lines += driver("low", "0")
    setup = [max(edge - plan.SETUP, 0.0) for edge in edges]
    lines += driver("data", pwl(writes, setup))
    lines += driver("precharge_b", pulses(edges, [end + plan.SLICE_RELEASE_DELAY for end in ends]))
    selects = ([edge + plan.SLICE_SELECT_DELAY for edge in edges],
               [end + plan.SLICE_RELEASE_DELAY / 2 for end in ends])
    lines += driver("select0", pulses(*selects))
    # select0_b is the same pulse through a kit inverter
    lines += driver("select0_b", pulses(*selects), "sg13g2_inv_2")
    lines += driver("write_enable", pulses(*selects))
    lines += driver("enable", pulses([edge + plan.SLICE_WORDLINE_DELAY for edge in edges], ends))
    lines += [""]

    lines += ["* slice: column 0 selected, no fire, trim code 16",
              "xslice bl0 blb0 bl1 blb1 precharge_b select0 select0_b low high data write_enable low low low",
              "+ high low low low low dout vdd 0 column_slice", "",
              "* dout load: 20 fF and the next stage's input",
              f"xload_cap dout 0 cap_cmim {OUTPUT_LOAD}",
              "xload_gate next dout vbench 0 sg13g2_inv_1", ""]

    lines += ["* row driver of the far row, x and y selected",
              f"xrow high high enable {plan.SLICE_WORDLINE} vdd 0 row_driver", ""]

    # Word lines of the other rows are held low, as their row drivers hold them in the macro.
    lines += ["* two columns of 16 cells, the other word lines low"]
    cells = []
    for column in (0, 1):
        for row in range(plan.SLICE_ROWS):
            wordline = plan.SLICE_WORDLINE if row == plan.SLICE_FAR_ROW else "0"
            cells.append((row, column))
            lines.append(f"xcell_r{row}_c{column} bl{column} blb{column} {wordline} vdd 0 bitcell")
    # The rest of the far row loads the word line. Their bitlines stand at vdd, the precharge level.
    lines += ["* the other cells of the far row"]
    for column in range(2, plan.SLICE_ROW_CELLS):
        cells.append((plan.SLICE_FAR_ROW, column))
        lines.append(f"xcell_r{plan.SLICE_FAR_ROW}_c{column} vdd vdd {plan.SLICE_WORDLINE} vdd 0 bitcell")
    lines += ["* wire loads, as in the array"]
    for column in (0, 1):
        lines.append(f"xwire_bl{column} bl{column} 0 cparasitic c=5.60f")
        lines.append(f"xwire_blb{column} blb{column} 0 cparasitic c=5.60f")
    lines.append(f"xwire_{plan.SLICE_WORDLINE} {plan.SLICE_WORDLINE} 0 cparasitic c=8.00f")
    lines += [""]

    # The far cell starts at the opposite of its first write, the others in a checkerboard.
    lines += ["* bit cells start resolved"]
    for row, column in cells:
        high = (1 - writes[0]) if (row, column) == (plan.SLICE_FAR_ROW, 0) else (row + column) % 2
        q, q_b = ("{vdd}", "0") if high else ("0", "{vdd}")
        lines.append(f".ic v(xcell_r{row}_c{column}.q)={q} v(xcell_r{row}_c{column}.q_b)={q_b}")
    lines += [""]

    lines += [".options method=gear reltol=1e-4",
              f".tran 0.5n {stop * NS:.1f}n",
              f".save {vectors}",
              ".control",
              "run",
              "* the run's time, for the CPU budget",
              "rusage time",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata slice_write.dat {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "access.sp").write_text(access())
    (HERE / "march.sp").write_text(march())
    (HERE / "slice_write.sp").write_text(slice_write())
