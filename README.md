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

## Results

Every figure below comes from the schematic: the leaf cells' xschem netlists with estimated wire
loads, no layout drawn or extracted. Runs named:

- **CI ec0a257**: `.ci/run` on a clean clone of commit ec0a257 (march from an .ic start), HOME
  empty: SIGNOFF OPEN, exit 0, 89 min; every failure was on the pending list. Its access, offset
  and snm figures, read from its table.md and values.csv, are the ones this README quotes from
  CI 994ffd3; the march met at all five corners (0 errors, 36 words, all eight codes 16, no
  unknown engine outputs).
- **CI 994ffd3**: `signoff run signoff/bukcal.toml` on a clean clone of commit 994ffd3 (CI set-up,
  HOME empty). Its access, offset and snm benches ran to the end; it was stopped during the march.
- **march tt 994ffd3**: `signoff sim signoff/bukcal.toml march --corner tt --samples 0` on commit
  994ffd3 (largest time step 0.5 ns).

| Row | Limit | Value | Corner | Status | Run |
|---|---|---|---|---|---|
| read_access | at most 3.2 ns | 2.657 ns (worst) | ss_cold | met on the schematic; the specification asks for the extracted slice | CI 994ffd3 |
| read_access_stretch | at most 2.5 ns | 2.657 ns | ss_cold | stretch, not met | CI 994ffd3 |
| write_time | at most 1.0 ns | 0.221 ns (worst) | ss_cold | met | CI 994ffd3 |
| read_energy | at most 2.0 pJ | 2.70 pJ | tt | pending (split by block in the design notes) | CI 994ffd3; CI ec0a257 |
| offset_trimmed | at most 4.0 mV, 12 samples a corner | 3.897 mV (worst of 60) | tt sample 10 | met on the schematic; the specification asks for the extracted slice | CI 994ffd3 |
| offset_trimmed_stretch | at most 2.0 mV | 3.897 mV | tt sample 10 | stretch, not met | CI 994ffd3 |
| offset_untrimmed_sigma | reported | 6.7 (ss_cold) to 13.2 mV (ff_hot) | all | reported | CI 994ffd3 |
| trim_cover | at least 4 sigma | none | - | pending: the model is not built | - |
| read_snm | at least 140 mV | 199.5 mV (worst) | fs_hot | met | CI 994ffd3 |
| read_snm_mismatch | reported, 30 samples a corner | 172.0 mV (worst of 150) | fs_hot sample 3 | reported | CI 994ffd3 |
| function_typical | 0 errors | 0 | tt | met | CI ec0a257 |
| function | 0 errors | 0 at every corner | all | met | CI ec0a257 |
| function_words | at least 36 | 36 at every corner | all | met | CI ec0a257 |
| model_agreement | at most 10 % | none | - | pending: the model is not built | - |
| calibrated_yield | reported | none | - | pending: the model is not built | - |
| calibration_cycles | at most 16 | none | - | pending: the logic bench is not built | - |
| logic_bench | 0 failures | none | - | pending: the logic bench is not built | - |
| reset_unknowns | 0 | none | - | pending: the reset test is not built | - |
| route_violations | 0 | none | - | pending: the engine's flow is not built | - |
| setup_slack_slow, hold_slack_slow, setup_slack_fast, hold_slack_fast | at least 0 ns | none | - | pending: the engine's flow is not built | - |
| slice_area | reported | none | - | stretch: the column slice is not drawn | - |

Rows of the column slice's configuration (signoff/column_slice.toml, kind analog), run on the
schematic because the slice is not drawn yet (`signoff run signoff/column_slice.toml` at commit
1018fe6, SIGNOFF OPEN; the five figures below are from the same command at commit 933743e, which
has the same deck):

| Row | Limit | Value | Corner | Status | Run |
|---|---|---|---|---|---|
| slice_write_time | at most 1.0 ns | 0.222 ns (worst) | ss_cold | met on the schematic; pending until the slice is drawn and extracted | signoff run column_slice |

slice_write at each corner, with the analysis time from each run's ngspice log (about 12 s of
CPU per run with signoff's own work):

| Corner | write_ns | Analysis time |
|---|---|---|
| tt | 0.135 | 9.1 s |
| ss_cold | 0.222 | 7.8 s |
| ff_hot | 0.099 | 12.7 s |
| sf_cold | 0.184 | 11.3 s |
| fs_hot | 0.170 | 8.3 s |

Rows of the project's own (signoff/bukcal.toml):

| Row | Limit | Value | Corner | Status | Run |
|---|---|---|---|---|---|
| access_read_errors | 0 | 0 at every corner | all | met | CI 994ffd3; CI ec0a257 |
| weak_cell_split | at least 40 mV | 256.7 mV (worst) | ss_cold | met | CI 994ffd3 |
| codes_nominal | codes within 2 of 16 | all eight at 16 | tt | met | CI ec0a257 |
| engine_unknowns | 0 | 0 at every corner | all | met | CI ec0a257 |

Access figures at each corner (CI 994ffd3, access bench, no mismatch). The access bench has
since moved to the march's .ic start; at tt it gives the same figures (design notes):

| Corner | read_access_ns | write_ns | read_energy_pj | weak_split_mv |
|---|---|---|---|---|
| tt | 1.615 | 0.139 | 2.70 | 323 |
| ss_cold | 2.657 | 0.221 | 2.16 | 257 |
| ff_hot | 1.133 | 0.105 | 3.38 | 376 |
| sf_cold | 2.079 | 0.187 | 2.22 | 268 |
| fs_hot | 2.068 | 0.173 | 2.15 | 292 |

## Getting started

The project needs the tools of this machine on PATH: xschem, ngspice 45 with its d_cosim library,
Icarus Verilog 13, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed is listed in `signoff/pending`.

Run the calibrated checkerboard at tt (the engine calibrates the macro through d_cosim, then the
checkerboard is written and read in all 32 words):

    make && signoff sim signoff/bukcal.toml march --corner tt --samples 0

Run each block's shortest bench at the crossings of the specification's ranges (slow and cold
at 1.32 V, fast and hot at 1.08 V, passives against devices), outside CI; it takes about an hour
of CPU on two workers and writes `doc/crossings.rst`, failures too:

    make crossings

Its last run (doc/crossings.rst) ended at all four crossings, and every binding row that signoff
judged there was met. The access runs took 7.3 to 9.6 CPU min each, the offset runs 4.9 to 6.7,
slice_write 0.2 and snm under 0.1, about 58 CPU min in all. The offset bench ran without mismatch,
because `signoff sim` takes no single sample, so signoff judged none of its rows there.

Run the tests as CI does (builds everything, runs the unit tests, then `signoff run` on every
configuration in `signoff/` and prints the pending list):

    make check

`.ci/run` installs what the build needs and then calls `make check`.

Draw the column slice and check it (DRC, LVS and extraction):

    make layout && signoff run signoff/column_slice.toml --only drc,lvs,pex

Our own measurement of LU.b and of the space beside wide metal lines runs on the drawn slice
(`build/layout/column_slice.gds`) with `make rules`, which `make check` runs too. It prints the
worst figure of each rule with its place in um, and exits 1 where a rule is broken and 2 where it
can't run. It needs KLayout's Python module, so the Makefile takes python3 or `$PYTHON_EXE`,
whichever has it.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| spice/ | the levels above them: array, column_slice, control, bukcal_macro |
| rtl/ | the calibration engine |
| benches/ | ngspice decks, their cycle plans and measurement scripts |
| tools/ | waveform reading and measurements shared by the benches |
| tests/ | unit tests of the measurements, the engine's testbench, test inputs in tests/cases/ |
| layout/ | the Magic script that draws the column slice, and the script that pictures it |
| signoff/ | the sign-off configurations (macro and column slice), the locked limits and the pending list |
| doc/ | design review, design notes, crossings results (written by `make crossings`), layout picture |

`spice/array.sp` and `spice/bukcal_macro.sp` are typed out by `spice/make_netlists.py`,
`benches/access.sp`, `benches/march.sp` and `benches/slice_write.sp` by `benches/make_decks.py`,
and `cells/sense_amp.sch` with its symbol by `cells/gen/sense_amp.py`; rerun those scripts after
changing them.

## March CPU time

One march run (reset, calibration, checkerboard and its inverse, 860 ns) on one ngspice thread,
from "Total analysis time" in each run's log of CI ec0a257 (five marches side by side on the
machine's 8 workers):

| Corner | CPU time |
|---|---|
| tt | 39.5 min (2373 s) |
| ff_hot | 37.2 min (2231 s) |
| sf_cold | 39.6 min (2376 s) |
| fs_hot | 37.0 min (2221 s) |
| ss_cold | 39.5 min (2372 s) |

The sf_cold march deck that signoff wrote for commit 4e6c1a0, with the supplies and .ic lines of
commit ec0a257 put in and run by hand alone with ngspice, took 36.6 min (2198 s).

A whole `.ci/run` on a clean clone of commit ec0a257 took 89 min (19:29:40 to 20:58:48) on this
machine's 8 workers, with one other ngspice run of the access bench beside it for about 9 of
those minutes. The plan estimated about 45 minutes and the specification aims at 30: the 60
offset samples take about 5.9 CPU min each (354 CPU min in all, from the "simulated ... of CPU"
line of each sample's log) and the five marches then run side by side for about 40 min. Bringing CI time down is open work.
