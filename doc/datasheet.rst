BUKCAL datasheet
================

BUKCAL is a 256-bit synchronous SRAM macro for IHP SG13G2 at 1.2 V, organised as 32 words of 8
bits in a 16 x 16 array of 6T cells and built from sg13_lv devices. It is meant as the scratchpad
of a DSP in a wearable medical monitor, where a small bitline split saves read energy. Each of
its eight sense amplifiers is a gated preamplifier, fired by a short pulse and then switched off,
followed by a separate latch that holds the result. A 5-bit binary-weighted trim on each
preamplifier is set after reset by a calibration engine in SystemVerilog (bukcal_calibration),
which lets the macro read a small, trimmed split.

::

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

Self-trimming sense amplifiers
------------------------------

The preamplifier's dlb side carries five binary-weighted trim legs (1, 2, 4, 8 and 16 units)
switched by the code, and its dl side the same legs switched by the complement plus one fixed
unit. Code 16 is therefore balanced, one code step moves two units, and raising the code moves
the input-referred offset positive. The reach is 16 steps down and 15 up.

After reset the engine searches all eight codes in parallel by successive approximation, MSB
first, two clock cycles a bit. For each trial the macro fires its amplifiers on equal,
precharged data lines with every word line held off, and the engine keeps the trial bit where
dout is 1, because the offset is then still negative. While cal is high a half-step leg moves
each amplifier's offset by minus half a step, and the search ends on the nearest code. done
rises after the eleventh clock edge, and the codes then hold until the next reset.
The trimmed offset holds at the supply and temperature of the calibration. With the codes
held, a later change of supply or temperature moves the offset, and across the operating range
it can exceed the 4 mV limit, so the engine must be reset to calibrate again after such a
change.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - clock, a rising edge starts an access
   * - cen
     - in
     - access enable, high active, latched at the rising edge
   * - we
     - in
     - write when high together with cen
   * - cal
     - in
     - calibration fire, word lines off and writes blocked
   * - addr[4:0]
     - in
     - word address, addr[4:1] selects the row and addr[0] the column
   * - din[7:0]
     - in
     - write data
   * - trim[39:0]
     - in
     - trim code of bit b on trim[5b+4:5b], offset binary
   * - dout[7:0]
     - out
     - read data, held until the next read resolves
   * - vdd, vss
     -
     - supply and ground

Bit b is stored in columns 2b and 2b+1 and one column slice serves one bit. Word data 0xFF where
addr[4:1] + addr[0] is odd and 0x00 where it is even puts a physical checkerboard into the
array.

The calibration engine has the pins below. Its cal and trim[39:0] drive the macro's pins of the
same names and its dout[7:0] comes from the macro's dout. In the transistor benches the engine
runs in Icarus through d_cosim, and its outputs reach the macro through the PDK's buffers.

.. list-table::
   :header-rows: 1
   :widths: 14 8 78

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - the macro's clock
   * - rst_n
     - in
     - reset, synchronous, low active
   * - dout[7:0]
     - in
     - the macro's read data, which carries the amplifiers' decisions during calibration
   * - cal
     - out
     - calibration fire request, launched one cycle ahead of the edge that latches it
   * - trim[39:0]
     - out
     - the eight trim codes, 10000 in reset
   * - done
     - out
     - calibration finished, high until the next reset

Operating conditions
--------------------

The macro runs from one supply of 1.08 to 1.32 V over -20 to 85 C with a 100 MHz clock. Its benches run
at the five corners below. The slow corner is cold because sg13_lv devices at 1.08 V
are at least as slow cold as hot and have the least headroom there, and the skewed corners load
the cell's ratios. Each block's shortest bench also ran once, outside CI, at four crossings of
process, supply and temperature (doc/crossings.rst).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 38

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.2
     - 25
     - typical
   * - ss_cold
     - ss
     - 1.08
     - -20
     - wcs
   * - ff_hot
     - ff
     - 1.32
     - 85
     - bcs
   * - sf_cold
     - sf
     - 1.08
     - -20
     - typical
   * - fs_hot
     - fs
     - 1.08
     - 85
     - typical

Timing
------

Every input passes through a latch that is transparent while clk is low and closes at the
rising edge, and the address is decoded before the edge. An access starts at a rising edge where
cen or cal is high. The benches change every input 3 ns before the rising edge. Setup and hold
times are not characterised.

In a read, precharge releases, the selected word line rises, and the delay chain fires the
preamplifiers. The word line falls as fire rises, which freezes the split, and the latch
resolves after fire ends. dout is valid after the read access time and holds until the next
read resolves. A write does not fire the amplifiers and leaves dout unchanged. The diagrams are
not to scale.

::

    Read
                           |                                               |
    clk      ______________/-----------------------\_______________________/-----
    cen      ____/---------------------------------------------------------------
    we       ____________________________________________________________________
    addr     ====X====================== A ======================X==== next =====
    wl       _________________/-----\____________________________________________
    fire     _______________________/--\_________________________________________
    dout     ======= previous word ========X============== word A ===============
                           |---------------|  read access

In a write, the write driver pulls one data line low from the rising edge, the word line rises
after the edge and falls with the clock, and the cell is written while the word line is high.
The write time is counted from the word line's rise. The input latches open again only after
the word line has fallen, so a waiting address can't pulse the next row while the bitlines still
carry the write.

::

    Write
                           |                                               |
    clk      ______________/-----------------------\_______________________/-----
    cen      ____/---------------------------------------------------------------
    we       ____/-----------------------------------------------\_______________
    addr     ====X====================== A ======================X==== next =====
    din      ====X====================== D ======================X==== next =====
    wl       _________________/----------------------\___________________________
    cell     ======= old ========X====================== D ======================
    dout     ============================ unchanged =============================
                              |--|  write time, from word-line rise

Calibration starts at the first rising edge with rst_n high (edge 0). Like every input, cal is
latched at a rising edge, and the engine launches it one cycle ahead. Trim bits change only on
even edges and the amplifiers fire only on odd ones. The legs thus settle for a whole cycle
before every fire, and each decision reads the fire of the cycle before. In the diagram t3 to t0
stand for the code with the higher bits decided and bit 3 to 0 on trial.

::

    edge         0    1    2    3    4    5    6    7    8    9    10
    rst_n    __/-------------------------------------------------------------
    cal      _____/----\____/----\____/----\____/----\____/----\_____________
    trim     ==== 10000 ====X== t3 ===X== t2 ===X== t1 ===X== t0 ===X final =
    fire     __________/\________/\________/\________/\________/\____________
    decide                 ^         ^         ^         ^         ^
    done     _______________________________________________________/--------

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Rising edge
     - Engine, just after the edge
     - Macro at the edge
   * - 0
     - trial code 10000 out, cal high
     - nothing
   * - 1
     - cal low
     - latches cal high and fires with the code of edge 0
   * - 2
     - samples dout, keeps or clears the bit, next trial bit out, cal high
     - latches cal low, no access
   * - 3, 5, 7, 9
     - cal low
     - fires
   * - 4, 6, 8
     - as at edge 2
     - no access
   * - 10
     - last decision, final code out, done high
     - no access

dout carries the amplifiers' decisions while the engine calibrates. The march bench holds cen
low through reset and calibration and starts its first write on the edge after done rises.
Accesses during calibration are not simulated.

Results
-------

Every figure below but the offset_trimmed row's is from CI 318442c (`.ci/run` on a clean clone,
signoff run on signoff/bukcal.toml and signoff/column_slice.toml), and CI 3279cf6 gave the same
figures. Each bench of the macro simulates the extracted column slice (Magic, wiring capacitance
to ground and between nets), and the bit cells, row drivers, control and predecoders from their
schematics with estimated wire loads. The offset rows are over 12 mismatch samples a corner and
read_snm_mismatch over 30, with fixed seeds. Stretch and reported rows gate nothing.

==================  ====================  ========  =========  =============  ===========================
Row                 Limit                 Worst     Margin     Corner         From
==================  ====================  ========  =========  =============  ===========================
read_access         at most 3.2 ns        2.721 ns  0.479 ns   ss_cold        extracted slice
write_time          at most 1.0 ns        0.253 ns  0.747 ns   ss_cold        extracted slice
read_energy         at most 2.0 pJ at tt  2.834 pJ  -0.834 pJ  tt             extracted slice, not met
offset_trimmed      at most 4.0 mV        6.939 mV  -2.939 mV  fs_hot, 70001  extracted slice, not met
trim_cover          at least 4 sigma      4.80      0.80       ff_hot         model
read_snm            at least 140 mV       199.5 mV  59.5 mV    fs_hot         bit cell schematic
function            0 errors              0                    every          extracted slice, engine RTL
function_words      at least 36 words     36        0          every          extracted slice, engine RTL
model_agreement     at most 10 %          0.99 %    9.01 %     fs_hot         model against the slice
calibration_cycles  at most 16            11        5          no corner      engine RTL, model
logic_bench         0 failures            0                    no corner      engine RTL, model
reset_unknowns      0                     0                    no corner      engine RTL
route_violations    0                     0                    stock flow     engine, routed
setup_slack_slow    at least 0 ns         5.797 ns  5.797 ns   slow, derated  engine, routed
hold_slack_slow     at least 0 ns         0.349 ns  0.349 ns   slow, derated  engine, routed
setup_slack_fast    at least 0 ns         6.340 ns  6.340 ns   fast, derated  engine, routed
hold_slack_fast     at least 0 ns         0.090 ns  0.090 ns   fast, derated  engine, routed
slice_write_time    at most 1.0 ns        0.219 ns  0.781 ns   ss_cold        extracted slice
==================  ====================  ========  =========  =============  ===========================

The offset_trimmed figure is that of sample 70001 at fs_hot, a draw outside CI's seeds (make
offset-draws, seed 7, commit 28341c1; see Not met). CI's 60 samples end at 3.509 mV at worst
(sample 7 at fs_hot). Each sample is measured at the supply and temperature of its own
calibration. The slacks are those of the engine through the kit's stock flow at its slow and
fast Liberty corners with a 5% derate. The project's own rows hold too: no wrong bit in any read
of the access bench, a split of at least 174.9 mV at fire for a 4-sigma-weak cell (sf_cold)
against 40 mV, all eight final codes at 16 without mismatch at tt, and no engine output unknown
after done.

Stretch and reported rows:

======================  ==============  ====================================  ==================
Row                     Limit           Value                                 From
======================  ==============  ====================================  ==================
read_access_stretch     at most 2.5 ns  2.721 ns at ss_cold, not met          extracted slice
offset_trimmed_stretch  at most 2.0 mV  3.509 mV, 19 of 60 samples above      extracted slice
offset_untrimmed_sigma  reported        13.82 (sf_cold) to 16.59 mV (fs_hot)  extracted slice
read_snm_mismatch       reported        172.0 mV, worst of 150, fs_hot        bit cell schematic
calibrated_yield        reported        1 at every corner, an estimate        model
slice_area              reported        444.86 um2                            drawn slice
======================  ==============  ====================================  ==================

The behavioural model (rtl/bukcal_model.sv) takes its parameters from the model bench, which
measures them on the extracted slice at each corner:

=======  =========  ==========  ==========  ==========  ================  =========  ==========
Corner   Mean (mV)  Sigma (mV)  trim_cover  Model (ns)  Transistors (ns)  Error (%)  Noise (mV)
=======  =========  ==========  ==========  ==========  ================  =========  ==========
tt       +3.87      17.10       5.44        1.648       1.636             0.74       0.583
ss_cold  +3.23      14.66       5.22        2.768       2.748             0.72       0.518
ff_hot   +4.32      19.69       4.80        1.130       1.127             0.22       0.662
sf_cold  +3.42      15.08       5.83        2.117       2.109             0.37       0.531
fs_hot   +3.88      20.69       4.88        2.116       2.095             0.99       0.660
=======  =========  ==========  ==========  ==========  ================  =========  ==========

Mean and sigma are those of the untrimmed offset, model and transistors give the read access,
the error is access_error_pct, and the noise is the estimate at the last comparison (Noise at the
last comparison, below). The sigma is over 12 draws, whose 95% interval runs from 0.71 to 1.70
times the figure. Outside CI, 40 draws at tt gave 11.58 mV (9.49 to 14.88 mV) and a mean of +2.34 mV (make model-draws,
commit 5336fac). calibrated_yield is the share of 400 drawn macros, with amplifier offsets
and cell read currents drawn from the measured spreads and the noise below, that calibrate
through the engine's search and then read every cell right.

Curves
------

The curves are drawn by doc/plots.py from the run folder of CI 3279cf6
(``make plots RUN=build/signoff/bukcal LABEL="CI 3279cf6"``), and each names its run and source
file in its bottom line.

.. image:: offset_vs_code.png

The amplifier's flip point against trim code at each corner without mismatch, from the model
bench on the extracted slice, which measures codes 0, 15, 16, 17, 18, 20 and 24 and builds the
other codes from the weights of their bits.

.. image:: untrimmed_offset.png

The offset of each mismatch sample at code 16 and after the engine's search, with the
specification's limit and stretch, from the offset bench on the extracted slice.

.. image:: read_waveform.png

One read at tt (word 30, every bit from 0 to 1) with clk, the word line, fire, bit 7's data lines
and dout, from the access bench on the macro with the extracted slice.

.. image:: butterfly.png

The bit cell's read butterfly at tt with word line and both bitlines at vdd, from the schematic.

.. image:: column_slice_layout.png

The drawn column slice in three pieces, bottom piece on the left, made by layout/plot_layout.py.

Noise at the last comparison
----------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise at
the amplifier's decision is an estimate from .noise, made by benches/model_noise.py on the
extracted slice in the model bench of CI 318442c. The slice is held at one DC point from the middle
of fire, the split's input-referred density is averaged over the fire window, and the kT/C that
precharge leaves on the data lines is added. The figures are in the last column of the model's
table above, 0.518 to 0.662 mV rms over the five corners. The bench prints the total only, so
no split between the devices and the data lines' kT/C is given here.

The estimate leaves out the reset noise of the integration nodes, the latch's own noise and the
cell's read current noise. The transient benches carry no noise, so offset_trimmed does not
include it. Every calibration decision and every read sees it in addition, about 0.6 mV rms
beside the 4 mV limit.

Layout and matching
-------------------

One column slice is drawn in Magic (layout/column_slice.tcl) and holds both precharges, the
column mux, the write driver, the sense amplifier and the output latch. It is 5.2 um wide, the
pitch of two bit-cell columns, and 85.55 um tall (444.86 um2). Eight
slices placed mirrored side by side span 41.6 um. The array, row drivers, control and predecoders
have no layout, and no area is given for the whole macro. The slice is clean in DRC and LVS in
CI 318442c.

The amplifier is drawn as mirror images about the slice's vertical axis, with the common
source, the tail and the source precharge on the axis. The input pair is one strip of eight
1.5 by 0.25 um fingers in the order A A B B B B A A, so both devices share one centroid, with a
dummy at each end. The trim legs are four strips of 0.15 by 0.8 um units a side, each side the
mirror image of the other, and the latch pair is mirrored. dl, dlb, the integration nodes and
the latch inputs run on the same layers on both sides. Without mismatch at tt the eight final
codes are all 16 (row codes_nominal), and the untrimmed
offset's sigma over mismatch is the row offset_untrimmed_sigma above.

Stability and start-up
----------------------

The macro contains no feedback amplifier, bias generator, reference or self-biased block. No
stability or start-up row applies to it.

Not met
-------

Read energy is 2.834 pJ at tt against the specification's 2.0 pJ. Three attempts are recorded in
the design notes (Read energy over the limit): smaller drivers, a smaller control share and an
earlier fire, with the fix of a failure they showed, precharge held off until the latch enable
falls. The amplifier's tail, later cut to 0.5 by 0.13 um for gain, brought the figure to 2.83
pJ. Of that the eight slices take 1.54 pJ and the control 1.24 pJ (make energy-split on the tree
of commit aef5da2, extracted slice), so meeting the limit needs the drawn slice redesigned.

The trimmed offset is not met on every mismatch draw. Sample 70001 ends at 4.939 mV at tt and
6.939 mV at fs_hot against the specification's 4.0 mV (make offset-draws, extracted slice),
because its untrimmed offset falls inside a major carry step of about 10.5 mV. None of the nine
trim leg designs in the design notes (Trim leg attempts against the carry step) meets the row.
A macro has eight amplifiers, so such draws cost yield.

The other items open in signoff/pending are slice_write_time, met but held open by signoff
while its load (the bit cells and the row driver) has no layout, and the CI time budget.
