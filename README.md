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

The column slice is drawn and extracted, and every bench of the macro simulates its extraction
(Magic, wiring capacitance to ground and between nets); the bit cells, row drivers, control and
predecoders are simulated from their schematics, with estimated wire loads. signoff prints such
rows as "met on the schematic", because those other cells have no layout. Runs named:

- **CI 268cf03**: `.ci/run` on a clean clone of commit 268cf03, HOME empty, on this machine's 8
  cores, nothing else running: SIGNOFF OPEN for bukcal and for column_slice, exit 0, 42.4 min of
  wall time and 277.2 min of user CPU. Its figures (`build/signoff/bukcal/spec/values.csv`) are
  those of CI 9450394, value for value.
- **CI 9450394**: the same on commit 9450394: exit 2 in 43.8 min, only because offset_trimmed, now
  met in every sample, was still on the pending list. Commit 268cf03 took it off the list and
  dropped the march's own time limit, and changed nothing that a bench simulates. Every figure
  below is from this run's `build/signoff/*/spec/table.md` and the benches' logs unless another
  run is named.
- **CI 292e5e8**: the same on commit 292e5e8, 70.5 min, before the sense amplifier's tail was cut
  to 0.5 by 0.13 um, the benches' numerical settings were changed and the offset bench's searches
  were shortened.

The amplifier's device count did not change between the two runs, but the drawn slice did, so
the extracted netlists of the two runs list their devices in another order (compared line by
line), and a seed draws a different slice in each run: the mismatch draws follow the order of
the devices in the netlist. Offset samples of
the two runs can't be compared one by one.

Binding rows of the specification, on the extracted slice:

| Row | Limit | Worst | Margin | Corner | Status |
|---|---|---|---|---|---|
| read_access | at most 3.2 ns | 2.721 ns | 0.479 ns | ss_cold | met |
| write_time | at most 1.0 ns | 0.253 ns | 0.747 ns | ss_cold | met |
| read_energy | at most 2.0 pJ | 2.834 pJ | -0.834 pJ | tt | not met, pending |
| offset_trimmed | at most 4.0 mV, 12 samples a corner | 3.509 mV | 0.491 mV | fs_hot sample 7 (code 16) | met in all 60 samples; 3.203 mV at fs_hot sample 6, 3.078 mV at ff_hot sample 2 and 3.062 mV at ss_cold sample 4 next |
| read_snm | at least 140 mV | 199.5 mV | 59.5 mV | fs_hot | met (bit cell, schematic) |
| function_typical | 0 errors | 0 | - | tt | met |
| function | 0 errors | 0 at every corner | - | all | met |
| function_words | at least 36 | 36 at every corner | - | all | met |
| slice_write_time (column_slice.toml) | at most 1.0 ns | 0.219 ns | 0.781 ns | ss_cold | met on the extracted slice; held open by signoff while its load has no layout, pending |
| trim_cover, model_agreement | at least 4 sigma; at most 10 % | none | - | - | pending: the model is not built |
| calibration_cycles, logic_bench, reset_unknowns | at most 16; 0; 0 | none | - | - | pending: the logic bench and reset test are not built |
| route_violations and the four slacks | 0; at least 0 ns | none | - | - | pending: the engine's flow is not built |

Stretch and reported rows:

| Row | Limit | Value | Corner | Status |
|---|---|---|---|---|
| read_access_stretch | at most 2.5 ns | 2.721 ns | ss_cold | not met |
| offset_trimmed_stretch | at most 2.0 mV | 3.509 mV | fs_hot sample 7 | not met, 19 of 60 samples above 2 mV |
| offset_untrimmed_sigma | reported | 14.19 (tt), 14.22 (ss_cold), 15.07 (ff_hot), 13.82 (sf_cold), 16.59 (fs_hot), 12 samples each | all | measured |
| read_snm_mismatch | reported, 30 samples a corner | 172.0 mV (worst of 150) | fs_hot sample 3 | reported |
| calibrated_yield | reported | none | - | pending: the model is not built |
| slice_area | reported | 444.86 um2 (5.2 x 85.55 um) | - | reported |

Rows of the project's own (signoff/bukcal.toml), extracted slice:

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| access_read_errors | 0 | 0 at every corner | all | met |
| weak_cell_split | at least 40 mV | 174.9 mV | sf_cold | met |
| codes_nominal | codes within 2 of 16 | all eight at 16 | tt | met |
| engine_unknowns | 0 | 0 | tt | met |

Access bench at each corner, no mismatch, extracted slice (CI 9450394):

| Corner | read_access_ns | write_ns | read_energy_pj | weak_split_mv |
|---|---|---|---|---|
| tt | 1.632 | 0.159 | 2.83 | 228 |
| ss_cold | 2.721 | 0.253 | 2.28 | 179 |
| ff_hot | 1.129 | 0.119 | 3.52 | 253 |
| sf_cold | 2.104 | 0.227 | 2.28 | 175 |
| fs_hot | 2.097 | 0.192 | 2.31 | 210 |

At tt, CI 292e5e8 gave 1.628 ns, 0.157 ns, 2.93 pJ and 232 mV, before the amplifier's tail was
cut (design notes, Attempts on the untrimmed spread), and CI 4185fb3 1.703 ns, 0.156 ns, 3.38 pJ
and 303 mV. The control's changes between those two runs (data latches clocked only in
writes, an earlier fire, and precharge held off until the latch enable falls) are in the design
notes (Read energy over the limit). Before the slice was
drawn, the schematic gave 1.640 ns, 0.139 ns, 2.74 pJ and 324 mV at tt (access bench at commit
0f5c09f).

The same circuit with the column slice from its schematic (`--schematic`, tree of commit
4185fb3) gave 1.591 ns, 0.138 ns, 3.01 pJ and 362 mV at tt against 1.703 ns, 0.156 ns, 3.38 pJ
and 303 mV extracted, and the offset bench without mismatch code 16, trimmed 2.406 mV,
untrimmed -2.420 mV, where the extraction gave code 16, 0.173 and -0.174 mV (tree of commit
e0e151c, design notes).

slice_write on the extracted slice (CI 9450394, signoff/column_slice.toml): write_ns 0.137 (tt),
0.219 (ss_cold), 0.100 (ff_hot), 0.183 (sf_cold), 0.171 (fs_hot).

## Simulation time

CPU time of each bench in one CI run, one ngspice thread a run, from CI 9450394: the offset bench
prints each sample's CPU time, and the march, access and slice_write decks print ngspice's
"Total analysis time". The targets are the specification's budget of 200 CPU minutes for all
benches and 25 for the longest run, and the plan's targets a run.

| Bench | Runs a CI | CPU a run | CPU in all | Target a run | Run |
|---|---|---|---|---|---|
| access | 5 | 4.3 to 4.6 min (256 to 276 s) | 22.0 min | 3 min | CI 9450394 |
| offset | 60 | 2.4 to 3.4 min (147 to 201 s) | 176.9 min | 0.8 min | CI 9450394 |
| march | 5 | 16.8 to 18.3 min (1005 to 1099 s) | 87.4 min | 20 min | CI 9450394 |
| snm | 155 | seconds (DC), not timed apart | about 2 min | - | CI 4185fb3 |
| slice_write | 5 | 7.1 to 8.4 s | 0.6 min | 1 min | CI 9450394 |
| all benches | 230 | | about 289 min | 200 min in all, 25 min a run | CI 9450394 |

The whole CI took 289.0 min of user CPU (`time` of `.ci/run`) and 43.8 min of wall time on 8
cores in CI 9450394, and 277.2 and 42.4 min in CI 268cf03, against the specification's aim of 30, so a 2-core machine would need about two and a
half hours against the 120-minute limit. The longest run, the march at ss_cold, took 18.3 min,
within the 25 minutes. In CI 292e5e8 the same benches took about 473 CPU minutes and CI 70.5 min.
The offset bench now holds its tight charge tolerance only around the cycles that fire and
starts its searches from the middle and from the predicted offset (design notes, Offset bench
CPU a sample); the march and access decks take the trapezoidal rule, the march a looser
truncation check for its XSPICE devices, and the access bench goes straight to gmin stepping
(design notes, March and access bench integration). In CI 9450394 the march started only after the
last offset sample, so the two set the wall time one after the other; signoff started the
benches in the order in which the specification's table lists their rows (access, offset, snm,
march), in that run and in the next one, where the march's own time limit of 60 minutes, kept
from when it took 40, was gone. The offset bench misses its target by three to four times and the
access bench by about half, so the 200-minute budget and the 30-minute aim stay open (pending
cpu_budget). The faults rerun read_snm for one bit-cell draw and the layout's LVS; the build,
the unit tests and DRC, LVS and extraction of the slice were not timed apart.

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

Its last run (doc/crossings.rst, commit 4185fb3, extracted column slice, the other cells from
their schematics) ended at all four crossings, and every binding row that signoff judged there
was met; read energy is reported there only, and read_access_stretch was missed at ss_cold_bcs
(2.837 ns). The access runs took 5.8 to 6.7 CPU min each, the offset runs 2.3 to 2.9, slice_write
0.2 and snm under 0.1, 35.7 CPU min in all, with five CI marches beside them. The offset bench ran
without mismatch, because `signoff sim` takes no single sample, so signoff judged none of its
rows there.

Two design runs stand outside CI. `benches/offset_modes.py` measures one amplifier's offset in
read and in calibration mode at codes that the bench sets, and prints the trim range
(`signoff sim benches/design/offset_modes.toml modes --corner tt --samples 0`; MODES, MODES_CODES
and MODES_SWITCH choose what it runs). `benches/slice_loads.py schematic|extracted` prints the
charge that one column slice takes from each control line over its swing, for the offset bench's
stand-in loads; the extracted view needs `signoff extract signoff/column_slice.toml column_slice`
first.

`make energy-split` splits the access bench's read energy by part at tt and ss_cold. It runs the
access deck through `signoff sim`, then runs its own copy of that deck with a 0 V source in the
supply of each block and of each group of devices on vdd in the extracted slice, and prints the
energy a read of each part (design notes, Read energy over the limit).

Run the tests as CI does (builds everything, runs the unit tests, then `signoff run` on every
configuration in `signoff/` and prints the pending list):

    make check

`.ci/run` installs what the build needs and then calls `make check`.

Draw the column slice and check it (DRC, LVS and extraction):

    make layout && signoff run signoff/column_slice.toml --only drc,lvs,pex

Our own measurement of LU.b and of the space beside wide metal lines runs on the drawn slice
(`build/layout/column_slice.gds`) with `make rules`, which `make check` runs too. It prints the
worst figure of each rule with its place in um, and exits 1 where a rule is broken and 2 where it
can't run, where N+ Activ has no substrate tie, or where no rule found anything to measure. It
needs KLayout's Python module, so the Makefile takes the first of `$PYTHON_EXE`, python3 and
/usr/bin/python3 whose module passes the script's probe (`tools/rules.py --probe`).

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

