Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the
plan. Each finding below was worked through as a concrete failing case, and the plan was
changed. The last column names the test or run that covers the fix in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The engine raised cal one edge after the macro latched it, so each decision read the
       previous fire and the first one read the unknown power-up dout. An amplifier at -9 mV
       ended at code 15 or 24 instead of 20.
     - serious
     - Trial bit and cal are launched together on even edges, the macro fires on odd edges and
       the decision is taken on the next even edge. done rises after edge 10.
     - tests/rtl/engine_testbench.sv (stand-in amplifiers that latch cal and keep dout unknown
       until the first fire); the offset bench with the engine in d_cosim
   * - R2
     - No transistor row saw the engine's codes, so an inverted keep rule or an unknown trim bus
       passed every row.
     - serious
     - The offset bench bisects at the code the engine left on the slice. The march prints the
       eight final codes and the count of unknown engine outputs.
     - offset.trimmed_mv at 5 corners x 12 samples; march codes, held at tt without mismatch
       within 2 of 16 by the project row codes_nominal
   * - R3
     - Complementary banks gave c against 31 - c units, so code 16 was half a step off, and the
       cold corners covered only 2.9 sigma.
     - serious
     - One fixed unit on side dl balances code 16. The step and sigma are budgeted per corner.
     - offset.untrimmed_mv sigma at 5 corners; trim_cover from the model bench, 4.80 at worst
       (ff_hot, CI of commit 3279cf6)
   * - R4
     - A comparator search stops on the last code below the flip, so the residual could reach a
       whole step.
     - serious
     - A half-step leg, on only while cal is high, shifts the offset by minus half a step during
       the search.
     - offset.trimmed_mv and its 2 mV stretch row
   * - R5
     - If cal gated the enable that also starts the delay chain, calibration cycles would never
       fire and every code would end at 00000 or 11111.
     - serious
     - cal gates only the row drivers' copy of the word-line enable.
     - offset bench (engine in the loop) and the march's printed codes
   * - R6
     - The march costs tens of minutes a corner and would time out at signoff's default 30.
     - serious
     - The march bench has minutes = 60 and is measured. The delay chain uses few loaded stages.
     - CPU time of each march run, recorded in the README
   * - R7
     - The first write of the far cell starts from a symmetric operating point, where any write
       looks fast, and the first read has no true crossing.
     - serious
     - The far cell is first written to the opposite value, write_ns is printed only if its nodes
       sit beyond 10% and 90% of vdd when the word line rises, and the first read is not timed.
     - access bench; tests/test_measure.py (a cell starting at mid-rail gives no figure)
   * - R8
     - A bisection whose decision never flips converges on a bracket end and prints a number.
     - minor
     - A bisection prints nothing unless its bracket ends decide opposite ways.
     - tests/test_measure.py (both bracket cases)
   * - R9
     - Faults aimed at the march would add five marches to CI.
     - minor
     - Circuit faults aim at the offset, access, snm or model rows.
     - [[fault]] bitcell_pass_gate_width and bitcell_pulldown_length, both caught by read_snm
   * - R10
     - At clock fall the sense latch resets while the output latch closes, so dout could capture
       the reset level.
     - minor
     - The output latch is a set/reset latch that holds while q and q_b sit at their reset level.
     - march and access benches
   * - R11
     - A write's word line and the next row's predecode race at clock fall.
     - minor
     - The input latches reopen four gate delays after the clock falls.
     - access bench, which writes row 15 and then reads row 0
   * - R12
     - The word line stayed up until the latch resolved, so all 16 columns swung far.
     - minor
     - The word line falls as fire rises.
     - read_energy
   * - R13
     - The last comparison of the search sees noise that the transient does not show.
     - minor
     - The residual's noise spread is estimated from .noise and stated beside offset.trimmed_mv.
     - datasheet (Noise at the last comparison), 0.52 to 0.66 mV rms over the corners

A second reading of the plan found one more case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The plan asks for a 40 mV split at fire from the 4-sigma-weak cell at sf_cold, where slow
       NMOS and fast PMOS let the delay chain run early against the cell, but no bench measured
       it. The march and access benches used only nominal cells, and the yield model's draws
       covered only the sense amplifier.
     - serious
     - The access bench holds a 4-sigma-weak cell (both pass gates 106 mV high) in row 0 of bit 7
       and measures bit 7's data-line split when fire rises on its reads. read_access_ns is not
       printed unless that split is at least 40 mV. The first design fired only 52 ps after the
       word line's 50% point and gave 43.5 mV at tt for a nominal cell, so the delay chain was
       lengthened.
     - the project row weak_cell_split at every corner; the model's yield estimate draws the
       cell's read current too (calibrated_yield)

Review of the first circuit
---------------------------

The first circuit was reviewed by reading its netlists, benches and waveforms and by running its
benches again on a clean clone, and the changed plan was then read once more against the
specification and the design. Each finding is listed with where it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - CI took 89 minutes on 8 cores against the specification's 30-minute aim, about 560 CPU
       minutes of benches, so a 2-core machine would need over four hours.
     - serious
     - The offset bench simulates only the control's timing part, runs with KLU at a relative
       tolerance of 3e-4, holds a charge tolerance of 1e-16 C only around the cycles that fire
       (without it near-balanced decisions stopped the run), and starts its searches from the
       middle and from the predicted offset: 2.4 to 3.4 CPU minutes a sample in CI of commit
       9450394. The march takes KLU, no step cap below the print step, the trapezoidal rule and
       a looser truncation check for its XSPICE devices: 16.8 to 18.3 CPU minutes a corner,
       within the 25 minutes of one run. The access bench takes KLU and the trapezoidal rule:
       4.3 to 4.6 minutes. Open: CI took 43.8 min and about 289 CPU minutes against 30 and 200
       (pending cpu_budget, with the figures in the README).
     - CPU table in the README; design notes, Simulation economy
   * - V2
     - Trimmed residuals beyond half a step (-3.00 mV at tt where the step is about 4.3 mV,
       +2.46 mV at sf_cold), so the calibration decision differs from a read decision.
     - serious
     - Measured causes: the common source floated between fires, so its level at fire depended
       on the time since the last fire and on the code of the last fire (0.10 and 0.15 mV at tt
       without mismatch), fixed by precharging it to vdd with the other amplifier nodes. On the
       extracted slice the modes bench, rerunning the two worst draws of the offset bench,
       measured local steps of 7.39 mV (sf_cold seed 3) and 6.50 mV (tt seed 10), with the
       half-step leg at 3.0 to 3.4 mV and calibration fires within 0.05 mV of one another with
       and without a code switch before them, so the residuals come from the size of the step
       (V3), not from the calibration fire. With the amplifier's gain restored (V3), CI of
       commit 9450394 left every one of its 60 samples within 4 mV, the worst at 3.509 mV, and
       19 over the 2 mV stretch, which waits for a smaller step.
     - offset modes design bench (read, spaced, calibration and switched modes); design notes;
       offset_trimmed
   * - V3
     - The code step is 3.1 to 5.8 mV from ss_cold to ff_hot, not the 2.9 mV of the design's
       comment, and the untrimmed sigma reaches 13.2 mV at ff_hot.
     - serious
     - Cause of the spread, measured: at ss_cold the 1 by 0.5 um tail pulled the common source
       down 0.76 V in the long fire pulse, na and nb followed it into the pair's linear region,
       and the PMOS isolation switches, near their threshold there, passed only a small part of
       the preamplifier's output to the latch, so the latch's and the switches' offsets reached
       the input nearly undivided (design notes, Gain before the latch at ss_cold). Fix: a tail
       0.5 um wide at minimum length, whose current tracks the inverters that time the pulse.
       On the schematic the untrimmed sigma at ss_cold fell from 21.1 to 7.8 mV and stayed at
       9.9 mV at ff_hot (12 seeds); on the extracted slice it is 13.8 to 16.6 mV at the five
       corners (CI of commit 9450394). Open: the mean step grew to 5.2 to 6.1 mV without
       mismatch, and the legs' gates droop and their units spread by 40 to 47% at the cold
       corners, so weaker, stiffly held trim legs are the next step; the range now covers more
       than eight sigma.
     - offset modes design bench; offset_untrimmed_sigma; trim_cover with the model
   * - V4
     - The access bench stopped with "timestep too small" in its supply ramp at ss, 1.32 V and
       -20 C.
     - serious
     - The access bench starts from .ic like the march, with supplies at vdd from time 0.
     - doc/crossings.rst (make crossings)
   * - V5
     - The 4-sigma-weak cell has 257 mV at fire at ss_cold against the 40 mV needed, so fire
       is late and read access and bitline energy are spent.
     - minor
     - The first delay chain, which ends the read's word line and starts the fire chain, is
       four inverters, so fire comes about 80 ps earlier at tt. On the extracted slice the weak
       cell's split is 182 mV at ss_cold and 177 mV at sf_cold, and read access at ss_cold
       2.756 ns against 2.896 ns before (access bench, signoff sim of commit bf2cb7c). With
       the latch overlap fixed beside it, read energy fell from 3.38 to 2.93 pJ at tt (pending).
     - weak_cell_split; read_access_stretch
   * - V6
     - The first CPU budget added up to about 290 minutes with faults, not 200.
     - serious
     - Targets totalled with faults and build in the plan.
     - CPU table in the README
   * - V7
     - A model bench on a stand-alone amplifier would measure a spread that no offset row
       judges, and 40 searched draws on the slice cost about 24 CPU minutes a corner.
     - serious
     - The model runs 12 draws of the slice in one run a corner, with its own mismatch
       section and seed. Not built yet.
     - model bench (pending)
   * - V8
     - Once column_slice has a layout, a deck bringing its own copy of the slice would still
       simulate the schematic while its figures are called extracted.
     - serious
     - The benches take column_slice only from signoff's netlist (a test checks that no deck
       includes its own copy), and the offset bench prints which view it simulated. The
       offset without mismatch moved between the views (code 16 to 14 at tt). The first
       access run on the extraction failed its reads: the fire driver and the amplifier's tail
       were sized for the schematic's loads; both were resized for the drawn wiring.
     - tests/test_decks.py; offset runs on both views and access runs on the extraction,
       design notes (Extracted slice in the macro)
   * - V9
     - A circuit fault inside the drawn slice changes the schematic but not the extraction.
     - serious
     - Circuit faults sit outside the slice: a bit-cell pass gate drawn 2 um wide instead of
       0.2 um, caught by read_snm.
     - [[fault]] bitcell_pass_gate_width
   * - V10
     - An untrimmed sigma of 6 mV at ff_hot needs three times the preamplifier gain, which a
       longer pulse can't give and a larger pair can't fit in the 15 fF input budget.
     - serious
     - The sigma budget is 10 mV at ff_hot.
     - offset_untrimmed_sigma; trim_cover

Review of the drawn slice
-------------------------

The drawn and extracted slice was reviewed on a clean clone with `signoff sim` at commit
541538c, and the changed plan once more against the specification. Findings W1 to W6 come from
the circuit, X1 to X6 from the plan's budgets, which the plan now carries (Sense amplifier
budget, and its energy paragraph).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - On mismatch draws outside CI's seeds, one draw's trimmed offset was 4.94 mV at tt and
       6.94 mV at fs_hot. Its untrimmed offset lay just above zero, the engine ended at code 15,
       and its step from code 15 to 16 was 10.5 to 12.5 mV against 3.2 mV without mismatch: at
       the major carry all 62 near-threshold units switch.
     - serious
     - Open, listed in pending with the figure of the slice as drawn. Sign-and-magnitude legs
       raise the gain and move the major carry away from zero, but none of the nine recorded
       leg designs gives a matched step small enough; the best reached 4.71 mV at ss_cold (design
       notes, Trim leg attempts against the carry step).
     - make offset-draws; the carry-step design run; offset_trimmed at 5 corners
   * - W2
     - Read energy is 2.834 pJ at tt against 2.0 pJ after three attempts; the control takes
       about 1.27 pJ and the amplifiers' own gates and node precharge about 1.07 pJ, the bitlines
       only 0.14 pJ.
     - serious
     - Open. A budget by part that closes at 1.8 pJ or less, then the changes it names.
     - read_energy (pending); the energy split design run (design notes, Read energy over the
       limit)
   * - W3
     - The rule script measured nothing under KLayout 0.30.8, whose merged() of a one-polygon
       layer returned a view into a freed layout, and passed a layout with no substrate tie.
     - serious
     - Layers are copied out of the layout. Where N+ Activ has no tie, or no rule measured
       anything, the script exits 2. make rules takes the first Python whose klayout passes the
       script's probe.
     - tests/test_rules.py under every Python here with klayout
   * - W4
     - Read access is 2.721 ns at ss_cold against the 2.5 ns stretch, and fire to dout takes
       0.73 to 0.79 ns at tt.
     - minor
     - Open, with the slice's redesign.
     - read_access_stretch
   * - W5
     - The untrimmed mean of +5 to +9 mV at every corner looked systematic, but signoff draws the
       same twelve draws at every corner.
     - minor
     - 40 draws at tt gave a mean of +2.34 mV, 1.3 standard errors from zero. The carry-step
       run's 24 draws, twelve of them the model bench's, gave +3.9 to +4.5 mV at three corners,
       about 1.5 standard errors. No systematic offset shows.
     - make model-draws and make carry-steps (design notes, Untrimmed spread over 40 draws;
       Carry steps under mismatch, before the redesign)
   * - W6
     - The README opened with run history and quoted four runs.
     - minor
     - The README gives the macro, its results with margins from one CI run, the CPU table and
       the commands; the history is in the design notes (Run history).
     - README
   * - X1
     - The trim step is largest at tt and sf_cold and smallest at ff_hot, the reverse of what the
       plan said.
     - serious
     - One step band must hold at every corner.
     - model bench's offset against code at each corner
   * - X2
     - With an untrimmed sigma of 13.8 to 16.6 mV, no step under 4 mV reaches four sigma.
     - serious
     - Open. The sigma must come down first.
     - offset_untrimmed_sigma, trim_cover
   * - X3
     - The carry step's sigma is about 3.9 times the unit's spread times the step whatever the
       gain, and today's units spread 19 to 47%.
     - serious
     - Open. Units of about 1 um2 in strong inversion, to about 3%.
     - the carry-step design run
   * - X4
     - The smallest cap_cmim moves the offset about 44 mV a step on these nodes.
     - minor
     - No capacitor trim.
     - design notes (Attempts on the untrimmed spread)
   * - X5
     - Removing the amplifiers' timing gates and the fire net entirely still leaves 1.89 pJ.
     - serious
     - Open. The energy needs a budget by part that closes.
     - the energy split design run
   * - X6
     - Releasing the integration nodes' pull-ups from a distributed phase would race fire.
     - minor
     - That order stays self-timed in each slice.
     - offset and access benches
