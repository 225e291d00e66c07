# BUKCAL

BUKCAL is a 256-bit synchronous SRAM macro for IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C),
organised as 32 words of 8 bits in a 16 x 16 array of 6T cells, and meant as the scratchpad of a
DSP in a wearable medical monitor. Each of its eight sense amplifiers is a gated preamplifier,
fired by a short pulse and then switched off, followed by a separate latch that holds the result.
The preamplifier carries a 5-bit binary-weighted offset trim, and after reset a SystemVerilog
calibration engine searches all eight trim codes in parallel, so the macro can read a small,
trimmed bitline split. The datasheet (doc/datasheet.rst) gives its pins, timing and curves.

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

Every figure below but those of sample 70001 is from **CI 318442c**: `.ci/run` on a clean clone of
commit 318442c, HOME empty, on this machine's 8 cores, SIGNOFF OPEN for bukcal and for
column_slice, exit 0, 48.3 min of wall time and 316.8 min of user CPU. CI 3279cf6, CI 510485b and
CI fa4c262 gave the same figures, value for value. The column slice is drawn and extracted (Magic,
wiring capacitance to ground and between nets), and every bench of the macro simulates its
extraction. The bit cells, row drivers, control and predecoders are simulated from their schematics
with estimated wire loads, which is why signoff prints those rows as "met on the schematic". The
offset rows are over 12 mismatch samples a corner and read_snm_mismatch over 30, with fixed seeds.
"From" names the view: the extracted slice in the macro, the bit cell's schematic, the behavioural
model, or the engine's RTL and its routed netlist.

| Row | Limit | Worst | Margin | Corner | From | Status |
|---|---|---|---|---|---|---|
| read_access | at most 3.2 ns | 2.721 ns | 0.479 ns | ss_cold | extracted slice | met |
| write_time | at most 1.0 ns | 0.253 ns | 0.747 ns | ss_cold | extracted slice | met |
| read_energy | at most 2.0 pJ | 2.834 pJ | -0.834 pJ | tt | extracted slice | not met, pending |
| offset_trimmed | at most 4.0 mV | 3.509 mV on CI's samples, 6.939 mV on sample 70001 | -2.939 mV | fs_hot | extracted slice | not met, pending: met in CI's 60 samples, each at the condition of its calibration, missed on sample 70001 at tt (4.939 mV) and fs_hot |
| trim_cover | at least 4 sigma | 4.80 | 0.80 | ff_hot | model, from the extracted slice | met |
| read_snm | at least 140 mV | 199.5 mV | 59.5 mV | fs_hot | bit cell schematic | met |
| function_typical, function | 0 errors | 0 | - | every corner | extracted slice, engine RTL | met |
| function_words | at least 36 | 36 | 0 | every corner | extracted slice, engine RTL | met |
| model_agreement | at most 10 % | 0.99 % | 9.01 % | fs_hot | model against the extracted slice | met |
| calibration_cycles | at most 16 | 11 | 5 | no corner | engine RTL around the model | met |
| logic_bench | 0 failures | 0 | - | no corner | engine RTL around the model | met |
| reset_unknowns | 0 | 0 | - | no corner | engine RTL | met |
| route_violations | 0 | 0 | - | stock flow | engine, routed | met |
| setup_slack_slow, hold_slack_slow | at least 0 ns | 5.797, 0.349 ns | same | slow Liberty, 5% derate | engine, routed | met |
| setup_slack_fast, hold_slack_fast | at least 0 ns | 6.340, 0.090 ns | same | fast Liberty, 5% derate | engine, routed | met |
| slice_write_time (column_slice.toml) | at most 1.0 ns | 0.219 ns | 0.781 ns | ss_cold | extracted slice, 16-cell columns | met, held open by signoff while its load has no layout |

Stretch and reported rows:

| Row | Limit | Value | Corner | From | Status |
|---|---|---|---|---|---|
| read_access_stretch | at most 2.5 ns | 2.721 ns | ss_cold | extracted slice | not met |
| offset_trimmed_stretch | at most 2.0 mV | 3.509 mV | fs_hot sample 7 | extracted slice | not met, 19 of 60 samples above 2 mV |
| offset_untrimmed_sigma | reported | 14.19 (tt), 14.22 (ss_cold), 15.07 (ff_hot), 13.82 (sf_cold), 16.59 (fs_hot) mV | all | extracted slice | measured |
| read_snm_mismatch | reported | 172.0 mV, worst of 150 | fs_hot sample 3 | bit cell schematic | reported |
| calibrated_yield | reported | 1 at every corner, 400 drawn macros | all | model, an estimate | reported |
| slice_area | reported | 444.86 um2 (5.2 x 85.55 um) | - | drawn slice | reported |

The project's own rows (signoff/bukcal.toml) were met on the extracted slice at every corner
where they run: no wrong bit in any read of the access bench, a split of at least 174.9 mV at
fire for a 4-sigma-weak cell (sf_cold) against 40 mV, all eight final codes at 16 without
mismatch at tt, and no engine output unknown after done.

The model bench measures the model's parameters on the extracted slice at each corner:

| Corner | Untrimmed mean, sigma (mV), 12 draws | trim_cover | Model read access (ns) | Transistors (ns) | access_error_pct | Noise (mV rms) |
|---|---|---|---|---|---|---|
| tt | +3.87, 17.10 | 5.44 | 1.648 | 1.636 | 0.74 | 0.583 |
| ss_cold | +3.23, 14.66 | 5.22 | 2.768 | 2.748 | 0.72 | 0.518 |
| ff_hot | +4.32, 19.69 | 4.80 | 1.130 | 1.127 | 0.22 | 0.662 |
| sf_cold | +3.42, 15.08 | 5.83 | 2.117 | 2.109 | 0.37 | 0.531 |
| fs_hot | +3.88, 20.69 | 4.88 | 2.116 | 2.095 | 0.99 | 0.660 |

The 95% interval of a 12-draw sigma runs from 0.71 to 1.70 times the figure. The noise at the
last comparison is an estimate from .noise (datasheet, Noise at the last comparison). Outside CI,
`make model-draws` gave an untrimmed sigma of 11.58 mV (interval 9.49 to 14.88 mV) and a mean of
+2.34 mV over 40 draws at tt, on commit 5336fac (design notes, Untrimmed spread over 40 draws).

The offset_trimmed row is also run on two draws outside CI's seeds (`make offset-draws`, seed 7,
samples 70001 and 70002 at tt and fs_hot, on commit 28341c1). Sample 70001 ends at 4.939 mV at tt
and 6.939 mV at fs_hot, because its untrimmed offset (+5.56 and +3.56 mV) falls inside a major
carry step of about 10.5 mV. `make check` runs the same and passes while signoff/pending lists the
miss.

Open items (signoff/pending): offset_trimmed on those draws; read energy, whose three recorded
attempts leave it at 2.83 pJ against 2.0 pJ; slice_write_time, met but held open until its load is
drawn; and the CPU budget below.

## Simulation time

CPU time of each bench in CI fa4c262 (`.ci/run` on a clean clone of commit fa4c262, HOME empty,
8 cores, exit 0: 63.9 min of wall time), one ngspice thread a run. The offset and model benches
print their own CPU time, and the march and access decks print ngspice's "Total analysis time".

| Bench | Runs a CI | CPU a run | CPU in all | Target a run |
|---|---|---|---|---|
| offset | 60 | 3.2 to 4.4 min | 220.1 min | 0.8 min |
| march | 5 | 19.6 to 22.3 min | 105.2 min | 20 min |
| access | 5 | 4.8 to 5.2 min | 25.3 min | 3 min |
| model | 5 | 7.0 to 8.3 min | 38.0 min | 5 min |
| flow | 1 | 1.3 min | 1.3 min | - |
| snm, slice_write, logic, reset | 162 | seconds each | about 2 min | - |
| offset draws (samples 70001 and 70002) | 4 | 3.6 to 3.8 min | 14.8 min | - |
| all benches | 242 | | about 407 min | 200 min in all, 25 min a run |

The longest run, the march at ss_cold, took 22.3 min, within the 25 minutes; in CI 510485b, on
slower cores, it took 25.9 min. The benches took about 407 CPU minutes against 200, so a 2-core
machine would need about three and a half hours against the 120-minute limit, and CI took
63.9 min of wall time on 8 cores against the aim of 30. Both stay open (pending cpu_budget); the
levers tried and kept are in the design notes (Simulation economy).

## Getting started

The project needs the tools of this machine on PATH: xschem, ngspice 45 with its d_cosim library,
Icarus Verilog 13, Magic, KLayout's Python module, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, Python 3 with NumPy and matplotlib, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command. Only a run whose last line reads `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the tests as CI does (build, unit tests, the rule script, then `signoff run` on every
configuration in `signoff/`, and the pending list):

    make check

`.ci/run` installs what the build needs and then calls `make check`. Run the calibrated
checkerboard at tt (the engine calibrates the macro through d_cosim, then the checkerboard is
written and read in all 32 words):

    make && signoff sim signoff/bukcal.toml march --corner tt --samples 0

Other commands:

| Command | What it does |
|---|---|
| `make layout` and `signoff run signoff/column_slice.toml --only drc,lvs,pex` | draw the column slice and check it |
| `make rules` | the project's own LU.b and wide-metal space check on the drawn slice; exits 1 on a broken rule and 2 where it can't run, N+ Activ has no tie, or nothing was measured |
| `make logic`, `make flow` | the engine's logic bench and reset test, and its run through the stock OpenROAD flow |
| `make model-draws` | the model bench at tt on 40 mismatch draws, outside CI (about ten CPU minutes) |
| `make energy-split` | the access bench's read energy by part at tt and ss_cold, with a 0 V source in the supply of each block and each group of devices on vdd in the extracted slice, outside CI |
| `make offset-draws` | the offset bench on samples 70001 and 70002 at tt and fs_hot, judged by signoff on offset_trimmed; fails while the row is missed (about 15 CPU minutes) |
| `make carry-steps` | the trim's steps at the carries into codes 8, 16 and 24 over 24 mismatch draws at tt, ss_cold and fs_hot, outside CI (about 45 CPU minutes a corner) |
| `signoff sim benches/design/offset_modes.toml modes --corner tt --samples 0` | one amplifier's offset in read and calibration mode at chosen codes, and the trim range |
| `python3 benches/slice_loads.py schematic` (or `extracted`) | the charge one column slice takes from each control line, for the offset bench's stand-in loads |
| `make plots RUN=build/signoff/bukcal LABEL="CI ..."` | the datasheet's curves from a signoff run folder |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (about an hour of CPU), into doc/crossings.rst |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| spice/ | the levels above them: array, column_slice, control, bukcal_macro |
| rtl/ | the calibration engine and the macro's behavioural model |
| benches/ | ngspice decks, their cycle plans, measurement scripts, and the logic bench |
| flow/ | the engine's OpenROAD flow configuration, constraints and script |
| tools/ | the ngspice driver, waveform reading, measurements and the rule script |
| tests/ | unit tests, the engine's testbench, planted faults, test inputs in tests/cases/ |
| layout/ | the Magic script that draws the column slice, and the script that pictures it |
| signoff/ | the sign-off configurations, the limits and the pending list |
| doc/ | datasheet with its plots and their generator, design review, design notes, crossings results |

`spice/array.sp` and `spice/bukcal_macro.sp` are typed out by `spice/make_netlists.py`,
`benches/access.sp`, `benches/march.sp` and `benches/slice_write.sp` by `benches/make_decks.py`,
and `cells/sense_amp.sch` with its symbol by `cells/gen/sense_amp.py`; rerun those scripts after
changing them.
