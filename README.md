# BUKCAL

BUKCAL is a 256-bit synchronous SRAM macro for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C),
organised as 32 words of 8 bits in a 16 x 16 array of 6T cells, and meant as the scratchpad of a
DSP in a wearable medical monitor. Each of its eight sense amplifiers is a gated preamplifier,
fired by a short pulse and then switched off, followed by a separate latch that holds the result.
The preamplifier carries a 5-bit binary-weighted offset trim, and after reset a SystemVerilog
calibration engine searches all eight trim codes in parallel, so the macro can read a small,
trimmed bitline split.

```
 clk cen we cal addr[4:0] din[7:0]                  trim[39:0]   dout[7:0]
  |   |   |   |     |        |                          |            ^
  v   v   v   v     v        v                          |            |
 +------------------------+      +---------------------------------------+
 | input latches, control |----->| 8 x column_slice                      |
 | delay chains, predecode|      |  precharge x2, column_mux, write_driver|
 +------------------------+      |  sense_amp (trim), output_latch       |
        | 16 word lines          +---------------------------------------+
        v                               ^ 16 bitline pairs
 +------------------------+             |
 | row NAND3 + wl driver  |----> 16 x 16 bitcell array
 +------------------------+
 bukcal_calibration (RTL): clk rst_n dout[7:0] -> cal trim[39:0] done
```

RESULTS_TABLE

## Getting started

The project needs the tools of this machine on PATH: xschem, ngspice 45 with its d_cosim library,
Icarus Verilog 13, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

Run the calibrated checkerboard at tt (the engine calibrates the macro through d_cosim, then the
checkerboard is written and read in all 32 words):

    make && signoff sim signoff/bukcal.toml march --corner tt --samples 0

Run the tests as CI does (builds everything, runs the unit tests, then `signoff run` on every
configuration in `signoff/` and prints the pending list):

    make check

`.ci/run` installs what the build needs and then calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| spice/ | the levels above them: array, column_slice, control, bukcal_macro |
| rtl/ | the calibration engine |
| benches/ | ngspice decks, their cycle plans and measurement scripts |
| tools/ | waveform reading and measurements shared by the benches |
| tests/ | unit tests of the measurements, the engine's testbench, test inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes |

`spice/array.sp` and `spice/bukcal_macro.sp` are typed out by `spice/make_netlists.py`, and
`benches/access.sp` and `benches/march.sp` by `benches/make_decks.py`; rerun those scripts after
changing them.

CPU_TIMES
