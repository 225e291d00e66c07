#!/usr/bin/env python3
"""Type out the regular netlists: the 16 x 16 array and the macro's instance lists."""
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
ROWS = 16
COLUMNS = 16
BITS = 8

# Estimated wire loads for a logic-rule bitcell of about 2.6 x 1.8 um
BITLINE_FF_PER_CELL = 0.35
WORDLINE_FF_PER_CELL = 0.5


def array():
    lines = [
        "* 16 x 16 bitcell array, typed out by spice/make_netlists.py",
        "* row 0 sits next to the column periphery, row 15 is the far end",
        ".subckt array " + " ".join(f"bl{c} blb{c}" for c in range(COLUMNS))
        + " " + " ".join(f"wl{r}" for r in range(ROWS)) + " vdd vss",
    ]
    for r in range(ROWS):
        for c in range(COLUMNS):
            lines.append(f"xcell_r{r}_c{c} bl{c} blb{c} wl{r} vdd vss bitcell")

    lines.append("")
    lines.append("* wire loads")
    for c in range(COLUMNS):
        load = f"{BITLINE_FF_PER_CELL * ROWS:.2f}f"
        lines.append(f"xwire_bl{c} bl{c} vss cparasitic c={load}")
        lines.append(f"xwire_blb{c} blb{c} vss cparasitic c={load}")
    for r in range(ROWS):
        lines.append(f"xwire_wl{r} wl{r} vss cparasitic c={WORDLINE_FF_PER_CELL * COLUMNS:.2f}f")
    lines.append(".ends array")
    return "\n".join(lines) + "\n"


def macro():
    ports = (["clk", "cen", "we", "cal"] + [f"addr[{i}]" for i in range(5)]
             + [f"din[{i}]" for i in range(BITS)] + [f"trim[{i}]" for i in range(5 * BITS)]
             + [f"dout[{i}]" for i in range(BITS)] + ["vdd", "vss"])
    lines = [
        "* BUKCAL macro: control, row drivers, array and eight column slices,",
        "* typed out by spice/make_netlists.py",
        ".subckt bukcal_macro " + " ".join(ports),
        "",
        "* control",
        "xcontrol clk cen we cal " + " ".join(f"addr[{i}]" for i in range(5)) + " "
        + " ".join(f"din[{i}]" for i in range(BITS))
        + " precharge_b select0 select0_b select1 select1_b write_enable fire latch calibrate "
        + " ".join(f"data{i}" for i in range(BITS)) + " "
        + " ".join(f"x{i}" for i in range(4)) + " " + " ".join(f"y{i}" for i in range(4))
        + " wl_enable vdd vss control",
        "",
        "* row drivers",
    ]
    for r in range(ROWS):
        lines.append(f"xrow{r} x{r % 4} y{r // 4} wl_enable wl{r} vdd vss row_driver")

    lines += ["", "* array",
              "xarray " + " ".join(f"bl{c} blb{c}" for c in range(COLUMNS)) + " "
              + " ".join(f"wl{r}" for r in range(ROWS)) + " vdd vss array",
              "", "* column slices, bit b on columns 2b and 2b+1"]
    for b in range(BITS):
        trim = " ".join(f"trim[{5 * b + k}]" for k in (4, 3, 2, 1, 0))
        lines.append(
            f"xslice{b} bl{2 * b} blb{2 * b} bl{2 * b + 1} blb{2 * b + 1} precharge_b "
            f"select0 select0_b select1 select1_b data{b} write_enable fire latch calibrate "
            f"{trim} dout[{b}] vdd vss column_slice")
    lines.append(".ends bukcal_macro")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "array.sp").write_text(array())
    (HERE / "bukcal_macro.sp").write_text(macro())
