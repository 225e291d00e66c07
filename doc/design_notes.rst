Design notes
============

Each note records a design failure met while building the macro, with its cause and the fix.
Figures are from plain ngspice runs of the block on the schematic at tt unless a corner is named.

Sense amplifier
---------------

Shared source shorted the integration nodes
   The first preamplifier had one tail under both input devices. After fire fell, the two input
   devices (gates at the precharged data lines) still joined d and d_b through the common source,
   so the latch sat at 0.59 and 0.49 V and never resolved. Fix: PMOS isolation switches between
   the input drains and d, d_b, open outside precharge and fire.

Separate sources lost the differential gain
   With one current-limited tail per side, each input device became a source follower and the
   split hardly changed the currents. The gate-drain coupling of the split then set the decision,
   with the wrong sign. Fix: one common tail, so the split steers the tail current, with the
   isolation on the drain side.

Charge sharing at the start of fire
   The input drains sat low before fire, and d dropped about 0.2 V when the isolation switch
   closed, before any signal was integrated. Fix: the isolation switches are also on while
   precharging, so the drains are precharged with d.

Trim legs starved by their switches
   Legs with an NMOS switch between the leg and the side node could only pass vdd minus a
   threshold, which left the leg device with almost no drain-source voltage. Codes 0 and 31 moved
   the offset by under 2 mV. Fix: gate-switched legs.

Kickback cancelled the trim
   Legs with their gates on dl and dlb coupled the falling common source back into the floating
   data lines, and the coupling grew with the number of legs on, so it worked against the trim and
   reversed its sign near code 16. Fix: the legs' gates are driven from the trim bits, not from
   the data lines.

MSB leg weaker than the sum of the others
   Minimum-size trim buffers could not hold the 16-unit leg's gate while the common source fell
   0.5 V, so code 15 to 16 moved the offset 23 mV the wrong way. Fix: each leg's gate driver is
   sized with the leg.

Code-dependent drain capacitance
   With PMOS switches between the legs and the side nodes, an enabled leg added its drain
   capacitance to that side. For the 1-unit leg the capacitance outweighed the current, so bit 0
   moved the offset 1 mV the wrong way. Fix: every leg's drain sits on its side node at all codes,
   and two dummy units on side dlb give both sides 33 units of drain.

Latch offset
   With 0.4 and 0.6 um latch devices at minimum length, ten mismatch samples at tt gave a sigma of
   8.8 mV, because the preamplifier gain is only about 1.5. Fix: 0.6 and 1 um latch devices at
   0.2 um length, which gave 6.4 mV over ten samples.

Calibration decisions that differ from read decisions (open in part)
   Residuals beyond half a step turned up in mismatch draws outside CI's seeds (-3.00 mV at tt
   with a step near 4.3 mV). The offset modes design bench (benches/offset_modes.py, run by
   benches/design/offset_modes.toml, not in CI) bisects one amplifier's offset at codes set by
   bench drivers, in four modes: reads every cycle, reads after an idle cycle (spaced),
   calibration fires every other cycle, and calibration fires that follow a fire at another code
   (switched, as in the engine's search). Without mismatch at tt it found three effects.

   The common source floated between fires and recharged through the pair and the legs that
   were on, in subthreshold, so its level at fire remembered the last fire. A spaced read sat
   0.10 mV from a read every cycle at code 16 (commit 7fc2201), and a calibration fire at code
   17 after one at code 18 sat 0.15 mV from one after code 17, and the same the other way at
   code 16 after code 8 (commit 981fa78). Fix: the common source is precharged to vdd with the
   integration nodes, through a PMOS on hold_b. With it both differences were 0.001 mV or less.
   It cost 0.044 pJ a read and 24 ps of read access at tt (access bench, 2.7414 against
   2.6975 pJ and 1.6397 against 1.6153 ns).

   The half-step leg moved the offset by 2.43 mV at codes 15 and 16 (2.63 mV before the fix),
   where the steps below and above code 16 are 3.38 and 4.96 mV, so the leg does not track the
   local step. In one mismatch draw of the modes bench at tt (seed 1, commit 9f608c9) the read
   offsets at codes 15 to 19 were -12.48, -4.79, -0.03, 4.64 and 9.45 mV, steps of 7.69, 4.76,
   4.66 and 4.81 mV, and the leg moved them by 2.86 to 3.58 mV. So the residuals beyond half a
   step come from the size and spread of the step near code 16 and from a half-step leg that
   does not follow it. Both belong to the trim legs and stay open with the step of V3.

   Legs of 1.2 um instead of 0.8 um length, tried for a smaller step, gave read offsets of
   -1.02, -1.22 and +0.32 mV at codes 15, 16 and 17, a step under 1 mV that is not monotonic,
   because the legs run near threshold with their gates at vdd and their sources at the common
   source. They were not kept.

Worst trimmed draws on the extracted slice
   The two worst samples of CI of commit 4185fb3 were rerun in the offset modes design bench
   (benches/offset_modes.py on commit b13db60 with CI's extracted netlist and header, KLU, reltol
   3e-4 and the 1 Gohm shunts). The bench places its trim drivers after the slice, so the slice
   takes the same mismatch draws as in the offset bench of that seed. The read offsets agree
   with the offset bench's to 0.07 to 0.3 mV (sf_cold seed 3 at code 11, -4.390 against
   -4.688 mV; tt seed 10 at code 16, -2.706 against -2.771 mV).

   ===============  ====  ==========  ============  ==========  ==============
   Sample           Code  Read (mV)   Calibration   Switched    Local step
                                      (mV)          (mV)        (mV)
   ===============  ====  ==========  ============  ==========  ==============
   sf_cold seed 3   11    -4.390      -7.566                    7.39 (11 to 12)
   sf_cold seed 3   12    +3.003      -0.024,       -0.025
                                      +0.024
   tt seed 10       16    -2.706      -5.833                    6.50 (16 to 17)
   tt seed 10       17    +3.795      +0.418        +0.469      6.50 (17 to 18)
   tt seed 10       18    +10.295     +7.020
   ===============  ====  ==========  ============  ==========  ==============

   The engine ended on code 11 (sf_cold seed 3) and 17 (tt seed 10). The half-step leg moves the
   offset by 3.0 to 3.4 mV in both draws, close to half of the local step, and a calibration
   fire that follows a fire at the search's previous code (switched) sits within 0.05 mV of one
   that does not. At sf_cold the calibration offset at code 12 lies within 0.03 mV of zero, so
   the choice between codes 11 and 12 is a tie, and even the better code leaves 3.0 mV. At tt
   seed 10 the engine kept code 17 although the bench puts its calibration offset at +0.42 mV,
   which would reject it; that 0.4 mV difference between the engine's fire and the bench's is
   not explained yet. So V2 on the extracted slice comes from the step, 6.5 to 7.4 mV here,
   whose half alone is 3.3 to 3.7 mV, and not from the calibration fire.

   Without mismatch at tt the steps from code 15 to 16 and from 16 to 17 are 3.18 and 6.60 mV on
   the extraction and 3.72 and 6.20 mV on the schematic (same bench, commit b13db60), so the
   extracted wiring is not what makes the step large. The 1 um tail and the leg gate drivers
   are. Two probes of the drivers on the schematic (same bench and corner, not kept):

   ============================================  ==========  ==========
   Gate drivers of the legs                      15 to 16    16 to 17
   ============================================  ==========  ==========
   as built (bit 0 PMOS 0.3 um, others 0.15 um   3.72 mV     6.20 mV
   a unit)
   0.15 um of PMOS a unit for every bit          3.97 mV     5.95 mV
   0.6 um of PMOS a unit for every bit           5.90 mV     6.35 mV
   ============================================  ==========  ==========

   src falls by 0.3 to 0.5 V in the first part of fire and pulls the on legs' gates down through
   their gate-source capacitance. The legs run in subthreshold, so a few millivolts of droop
   change their current by tens of percent, and the bits whose drivers are weaker per unit
   carry less current per unit. With stiff drivers the steps are even but about 6.1 mV. This is
   also why the 1.2 um legs above looked non-monotonic: their larger gates drooped more.

   The units are poorly matched as well. A DC operating point of 150 seeded draws of each
   device at the leg's bias (gate at vdd, source at 0.66 vdd, drain at 0.83 vdd, seed 7, each
   corner's supply and temperature) gives the unit's current as a share of one pair device's:

   ==================  =======  =======  =======  =======  =======
   Device (W x L, um)  tt       ss_cold  ff_hot   sf_cold  fs_hot
   ==================  =======  =======  =======  =======  =======
   unit, 0.15 x 0.8    4.48%    4.46%    2.73%    7.29%    2.68%
   unit's sigma        18.6%    46.7%    8.7%     39.4%    10.2%
   0.15 x 0.5          4.52%    2.60%    3.57%    4.84%    3.36%
   2 units in series   2.18%    1.11%    1.80%    2.10%    1.69%
   0.3 x 1.6           5.3%     not run  2.5%     14.4%    not run
   ==================  =======  =======  =======  =======  =======

   Longer legs have a lower threshold than the 0.25 um pair, so they grow stronger against the
   pair at the cold corners, and at the cold corners a unit's current varies by 40 to 47%. The
   transition from code 15 to 16 moves 62 units, so its step has a spread of about 1.5 steps at
   sf_cold and ss_cold from the units alone, and the 33 units a side add roughly as much to the
   untrimmed spread there as the pair does. A 4 mV residual in every sample needs a local step
   under about 6 mV, while at ss_cold, where the untrimmed sigma is 26.8 mV (CI of commit
   4185fb3), covering four sigma with 15.5 codes each way needs a step of 6.9 mV. Both hold only
   once the untrimmed sigma at the cold corners comes down, so the next design step is the gain
   before the latch decides together with trim units that are matched and held stiffly (V3).

Where the untrimmed spread comes from at ss_cold
   The untrimmed offset at code 16 was bisected in the offset modes design bench on the
   schematic slice at ss_cold (commit 63521f1, res and cap typical, seeds 1 to 12, bracket
   60 mV), with the kit's mismatch switched off (mm_ok=0) on one group of the amplifier's devices
   at a time in a scratch copy of its netlist. Switching a device off also shifts the draws of
   the devices after it, so each line is a sigma over its own draws, with a standard error of
   about 20%, and not a paired difference. Runs that stopped with "timestep too small" (up to 4
   of 12 in a line, in the supply ramp at the bench's clock driver or between trials) are left
   out, and so is one run in each of the lines without the isolation switches' and without the
   precharge devices' mismatch, whose offset lay beyond the 60 mV bracket, so those two sigmas
   read low.

   =========================================  =======  ===========
   Mismatch on                                Runs     Sigma (mV)
   =========================================  =======  ===========
   every device                               10       30.0
   every device but the trim legs             11       35.1
   every device but the input pair            10       29.2
   every device but the latch                 12       24.0
   every device but the isolation switches    11       21.9
   every device but the trim gate drivers     8        38.1
   every device but the precharge devices     8        39.4
   the input pair and the trim legs only      12       3.6
   the input pair only                        9        3.3
   =========================================  =======  ===========

   The pair and the legs give only 3.6 mV at ss_cold. Nearly all of the 30 mV comes after the
   preamplifier, mostly from the latch and the isolation switches between na, nb and d, d_b.
   At ss_cold the preamplifier gives almost no gain before the latch decides, so the latch's own
   offset and the switches' mismatch reach the input nearly undivided. The spread is therefore
   fixed by gain before the latch at the cold corners, or by a latch and switches that match
   much better, and not by the size of the pair. Two probes with every device mismatched, same
   bench and seeds: latch devices twice as wide and 0.4 um long with 0.4 um isolation switches
   gave 22.6 mV over the 9 runs that ended, within the error of the 30 mV; a 2 um tail left 6 of
   12 offsets beyond 60 mV. Neither was kept. Rerun on the control of commit 303c4a4 with the
   offset bench's numerical setting, the same bench gave 20.8 mV over 9 runs as built (3 stopped,
   two in the supply ramp), while a fire pulse twice as long (a second delay chain in the pulse
   chain) left 5 of 12 offsets beyond 60 mV and 35.5 mV over the rest, and the 2 um tail left 6
   of 12 beyond 60 mV. More integration at ss_cold widens the spread rather than narrowing it,
   as V10 found for the pulse, so the gain has to come from the amplifier's topology.

   The same spread now leaves draws beyond the trim range on the extracted slice. In CI of
   commit 292e5e8, ss_cold sample 6 ended at code 0 and its read offset lay outside the
   12.7 mV bracket at that code and outside 51.1 mV at code 16, and sample 12 ended at code 30
   with 4.49 mV left and an untrimmed offset beyond 51.1 mV. The untrimmed bracket is now
   102.2 mV each way (one more trial), so that the sigma keeps such draws. Rerun by hand with it
   on CI's header and extracted netlist (tree of commit 6f28de6), sample 6 still read 0 at code 16
   for splits of -102.2 and +102.2 mV at fire, as it did at code 0 for -12.6 and +12.7 mV. Trials
   beyond the bracket on the same files (a scratch copy of the bench that saves every node) read
   0 at +101.5 mV and 1 at +124.1, +148.9, +173.7 and +198.5 mV, so the amplifier resolves and
   this draw's offset lies between +101.5 and +124.1 mV, about four sigma.

   The saved nodes show why the latch's offset reaches the input nearly undivided at ss_cold. At
   +101.5 mV the preamplifier drives na to 0.545 V and nb to 0.700 V by the end of fire, 155 mV
   apart, but d and d_b stop at 0.828 and 0.842 V, only 14 mV apart. The PMOS isolation
   switches, gates at 0 V and bodies at vdd, stop conducting once their drain side falls to
   about 0.8 V at ss_cold, so d and d_b can't follow na and nb below it, and the gain from the
   split to d is about 0.14 where the preamplifier's own is 1.5. As fire falls, the switches'
   gate edge lifts d and d_b by about 60 mV together, and the latch then decides on the 14 mV
   against its own offset and the switches' mismatch. At tt (sample 1, +17.8 mV at code 16) na
   falls only to 0.82 V, d follows to 0.88 V, and 10 mV between na and nb arrive as 9 mV
   between d and d_b. The fire pulse is longest at ss_cold, which is why a longer pulse or a
   wider tail, which pull na further down, widened the spread there. The gain before the latch
   therefore needs a path from na and nb to the latch that passes the whole fall of the
   integration nodes at the cold corners.

   A probe of that path, not kept: NMOS switches of 1 um beside the PMOS ones (transmission
   gates, with an inverter for their gate) on the schematic at ss_cold, offset modes design
   bench with the offset bench's numerical setting, a 150 mV bracket, seeds 1 to 12 (tree of
   commit 65a0d5d with the netlist edited in a scratch copy). The untrimmed sigma was 19.2 mV
   against 21.1 mV as built, within the 20% error of twelve draws, and two draws sat at -31 and
   +42 mV. The NMOS switch needs its drain side below about vdd less its threshold, 0.55 V at
   ss_cold, so the two switches leave a band of weak conduction across the levels where na and nb
   end, and the transmission gate does not restore the gain.

   A second probe, not kept, took the switches out of the signal path: the latch sat on na and
   nb, and each side's pair device and legs had their own source node, joined to the tail by an
   NMOS switch on fire, so that the pair could not join na and nb once fire fell. At ss_cold
   seed 1 read +128.9 mV and seed 2 held no flip within 150 mV. The saved nodes (seed 2, -50 and
   +50 mV at fire) show why: na and nb end fire near 0.5 V, where the latch's NMOS devices sit
   at their threshold, so the latch, loaded by the pair's and the legs' drains, had barely moved
   0.04 V apart 0.5 ns after latch rose. A latch on the integration nodes needs devices that
   regenerate from that low common level, PMOS ones, or a second stage whose inputs are gates.

Trim range and step
   Read offsets without mismatch at codes 0, 15, 16, 17 and 31, with the common-source
   precharge (offset modes design bench, KLU and reltol 3e-4, signoff sim at each corner). A
   bracket of 70 mV each way held no flip at codes 0 and 31 at sf_cold and fs_hot.

   ========  =========  =========  =========  =========  =========
   Corner    code 0     code 15    code 16    code 17    code 31
   ========  =========  =========  =========  =========  =========
   tt        -72.13     -4.63      -1.25      3.71       65.23
   ss_cold   -67.49     -4.43      -0.63      3.91       62.91
   ff_hot    -67.83     -4.71      -1.80      2.99       61.47
   sf_cold   below -70  -5.52      -0.84      4.50       above 70
   fs_hot    below -70  -5.46      -1.08      4.49       above 70
   ========  =========  =========  =========  =========  =========

   The mean step is 4.43 mV at tt and 4.17 mV at ff_hot, and 3.4 to 5.6 mV around code 16 at
   every corner, so half a step alone is over the 2 mV stretch. The range covers at least
   61 mV each way, 4.6 times the worst untrimmed sigma of the first cut (13.2 mV at ff_hot). A
   step near 3.7 mV at ff_hot keeps four sigma only once that sigma is down to 10 mV.

Gain before the latch at ss_cold
   The preamplifier saturated before fire ended at ss_cold. The 1 um by 0.5 um tail pulled the
   common source down by 0.76 V in the 391 ps pulse, and na and nb, which carry little
   capacitance of their own, followed it to within 12 mV of src. The pair then sat in its linear
   region and no longer steered the tail current by the split. From there d and d_b were pulled
   through the PMOS isolation switches, whose gates are at vss and whose sources are at d, so at
   d near 0.6 V the switches were close to their threshold and their mismatch set how far each
   side fell, while the split already on d shrank as both sides converged. The latch saw a small
   differential, so its own offset and the switches' reached the input nearly undivided. A tail
   that moves less charge per fire at ss_cold, switches that keep na close to d, or a tail that
   stops after a fixed charge should each keep the pair saturated until fire ends.

   A transient at code 16 without mismatch confirmed it (schematic, the offset modes design
   bench's deck with cen held high and split sources of 0.2 V, third read, tree of commit
   e824828). Gain here is d - d_b at the rise of latch over dl - dlb at the rise of fire.

   ========  ======  =========  =========  =========  ============  ==========  =====
   Corner    Fire    src at     na at      d at       d - d_b at    dl - dlb    Gain
             (ps)    fire's     fire's     fire's     latch (mV)    at fire
                     fall (V)   fall (V)   fall (V)                 (mV)
   ========  ======  =========  =========  =========  ============  ==========  =====
   ss_cold   391     0.335      0.347      0.607      -6.59         17.50       0.38
   tt        233     0.550      0.623      0.706      -18.72        16.54       1.13
   ff_hot    167     0.738      0.898      0.946      -17.55        15.32       1.15
   ========  ======  =========  =========  =========  ============  ==========  =====

   The data lines also fall 0.20 to 0.26 V during fire as src pulls on the pair's gates, and the
   split at the fall of fire is 9.9 to 13.5 mV of the 15.3 to 17.5 mV at its rise.

Attempts on the untrimmed spread
   Each change was first judged by the gain of the transient above, then the kept candidates by
   the untrimmed read offset at code 16 over seeds 1 to 12 at ss_cold and ff_hot (offset modes
   design bench on the schematic, reads, bracket 102.2 mV, each corner's resistor and capacitor
   sections, the offset bench's numerical options). A change in the device count shifts the
   kit's draws, so seeds are paired only between the tree as built and attempts 2 and 4. A dash
   marks a corner that was not run.

   ===================================================  =======  =====  =======
   Change from the tree of commit e824828               ss_cold  tt     ff_hot
   ===================================================  =======  =====  =======
   none                                                 0.38     1.13   1.15
   NMOS isolation switches on fire, as cascodes         1.22     -      0.00
   the same, na and nb held a threshold below vdd       1.10     -      0.02
   the same, and src held a threshold below vdd         3.35     -      0.43
   src held a threshold below vdd by an NMOS follower   0.25     0.87   1.09
   NMOS on fire beside each PMOS switch                 0.74     1.40   1.21
   the same, tail 0.75 um long                          0.93     1.39   1.07
   the same, tail 1 um long                             1.41     1.31   0.92
   tail 0.75 um long                                    0.64     1.33   1.12
   tail 1 um long (attempt 2)                           1.20     1.38   1.02
   tail 1 um long, 2 um isolation switches              1.31     1.23   0.95
   tail into a 3 um2 PMOS capacitor (attempt 3)         2.04     1.45   1.04
   tail 0.5 um wide at minimum length (attempt 4)       1.32     -      1.13
   tail 0.3 um wide at minimum length                   1.45     -      1.09
   ===================================================  =======  =====  =======

   NMOS switches on fire stop na from pulling d through a threshold, but na must first fall by
   the switch's own threshold before d moves, which takes the whole 167 ps pulse at ff_hot. Held
   a threshold below vdd by followers, na and src still creep back towards vdd over the
   precharge, most at ff_hot. With src held low as well, d fell to 0.32 V at ss_cold and the
   latch's PMOS pair pulled it back up before latch rose. At ff_hot no change raised the gain
   much above 1.2, because the pulse ends while the differential on d still grows.

   ==========================================  =================  =================
   Untrimmed offset at code 16, 12 seeds        ss_cold sigma      ff_hot sigma
                                                (mean), mV         (mean), mV
   ==========================================  =================  =================
   as built (tree of commit e824828)            21.13 (13.84)      9.63 (2.61)
   attempt 2, tail 1 um long                    7.76 (5.30)        10.94 (6.00)
   attempt 4, tail 0.5 um wide, 0.13 um long    7.75 (5.28)        9.85 (2.48)
   attempt 3, tail into a 3 um2 capacitor       7.57 (2.62)        15.5 (-0.82),
                                                                   seeds 1 to 4
   NMOS on fire beside each PMOS switch         seeds 1 to 3:      not run
                                                18.9, -34.7,
                                                -19.9
   ==========================================  =================  =================

   Attempt 2 (commit 37dbef8) was kept at first and then replaced by attempt 4. With the tail
   twice as long, na stays 0.13 V above src at the fall of fire at ss_cold, the gain triples
   and the spread falls from 21.1 to 7.8 mV. At ff_hot the gain drops from 1.15 to 1.02 and the
   spread rises from 9.6 to 10.9 mV over the same draws, above the plan's 10 mV. Its drawn
   slice grew by 0.5 um in height, and drc and lvs of the slice passed on commit 37dbef8. Read
   access and read energy from the access bench on the schematic (signoff sim), with attempt 4
   in the last line:

   ==========  ===========  ===========  ===========  ===========
   Tree        ss_cold      ss_cold      tt access    tt energy
               access (ns)  energy (pJ)  (ns)         (pJ)
   ==========  ===========  ===========  ===========  ===========
   e824828     2.6154       2.0225       1.5160       2.4206
   37dbef8     2.5345       1.9044       1.5283       2.3152
   e27d5d8     2.5125       1.8382       1.5056       2.3025
   ==========  ===========  ===========  ===========  ===========

   Read offsets of attempt 2 without mismatch (same bench and settings, bracket 102.2 mV):

   ========  =========  =========  =========  =========  =========  ==========
   Corner    code 0     code 15    code 16    code 17    code 31    Mean step
   ========  =========  =========  =========  =========  =========  ==========
   tt        -87.26     -5.76      -1.77      4.42       79.99      5.40
   ss_cold   -85.46     -5.56      -0.97      4.92       79.44      5.32
   ff_hot    -63.30     -4.24      -2.09      2.59       56.77      3.87
   sf_cold   -100.09    -6.76      -1.42      5.52       92.57      6.21
   fs_hot    -82.42     -5.52      -1.57      4.27       75.50      5.09
   ========  =========  =========  =========  =========  =========  ==========

   The mean step at ff_hot falls from 4.17 mV (Trim range and step) to 3.87 mV, inside the
   plan's 3.5 to 3.9 mV, and grows at the other corners, to 5.40 mV at tt and 6.21 mV at
   sf_cold, probably because the pair now runs at less current against legs of the same size.
   The range reaches 56.8 mV up at ff_hot, 5.2 times that corner's sigma, and 79.4 mV at
   ss_cold, 10 times its sigma. Around code 16 the local steps are 2.1 to 6.9 mV, so half a
   local step still exceeds the 2 mV stretch in most of them. The step's size and spread (V3)
   stay open, and the range now leaves room to make the legs weaker.

   Attempt 3 was not kept. Its tail empties src into a capacitor that is emptied while
   precharging, so a fire moves a fixed charge and the pair stops itself once src is a
   threshold below dl. src is then no longer precharged to vdd. It gave the best gain at ss_cold
   and cut the data lines' fall to 0.07 to 0.11 V, but over seeds 1 to 4 at ff_hot the spread
   was 15.5 mV, and without mismatch at tt its trim step grew to 6.15 mV on average (codes 0,
   15, 16, 17 and 31 at -99.21, -7.00, -1.21, 5.28 and 91.58 mV), probably because the long legs
   keep conducting after the pair has stopped. The NMOS switch beside each PMOS switch was
   dropped after three seeds at ss_cold.

   Attempt 4 (commit e27d5d8), a tail 0.5 um wide at minimum length, is kept. Its current tracks
   the inverters of the chain that sets the fire pulse, so its charge per fire varies less
   between corners than that of a long tail, which is relatively stronger at the cold corners.
   Over the same draws it gives the spread of attempt 2 at ss_cold (7.75 mV) and that of the
   tree as built at ff_hot (9.85 against 9.63 mV, the draws within 0.6 mV of each other). The
   drawn slice takes the tail on its axis and is 0.37 um shorter than before, and drc and lvs
   of the slice pass on commit e27d5d8. Read access and read energy improve at both corners
   (table above). Read offsets without mismatch, same bench and settings, with sf_cold and
   fs_hot not run:

   ========  =========  =========  =========  =========  =========  ==========
   Corner    code 0     code 15    code 16    code 17    code 31    Mean step
   ========  =========  =========  =========  =========  =========  ==========
   tt        -99.44     -6.86      -2.22      4.82       90.97      6.14
   ss_cold   -94.15     -6.26      -1.07      5.47       87.58      5.86
   ff_hot    -85.07     -6.01      -2.81      3.38       76.31      5.21
   ========  =========  =========  =========  =========  =========  ==========

   The steps grow further than with attempt 2, to 6.14 mV on average at tt and 5.21 mV at
   ff_hot, so the trimmed residual would grow with them until the legs change. They vary less
   between the three corners, though, from 5.21 to 6.14 mV against 3.87 to 5.40 mV with
   attempt 2. If the step scales with the legs, legs made weaker for 3.7 mV at ff_hot would
   give about 4.4 mV at tt with attempt 4 and 5.2 mV with attempt 2. The range, 87.6 mV up at
   ss_cold, is more than eleven times the sigma there, so the legs can be made weaker without
   losing four sigma, which is the next step on V3.

   On the extracted slice, CI of commit 9450394 ran attempt 4 with the engine in the loop at 12
   samples a corner. Every sample ended within 4 mV, the worst at 3.509 mV (fs_hot sample 7,
   code 16), with 3.203 mV at fs_hot sample 6 and 3.078 mV at ff_hot sample 2 next, and 19 of
   the 60 over the 2 mV stretch. The untrimmed sigma was 13.8 to 16.6 mV at the five corners,
   against 15.6 to 21.5 mV in CI of commit 292e5e8 with the old tail, where two ss_cold samples
   had lain beyond the trim range. The two runs draw different slices for a seed, since the
   extracted netlists list their devices in another order. The untrimmed mean is +5.4 to
   +8.8 mV at the five corners, over draws that the corners share, where the offset without
   mismatch at code 16 is about -1 to -3 mV on the schematic. On the schematic the same bias
   showed at ss_cold (+5.3 mV over seeds 1 to 12). Its cause is not known; the trim takes it
   out, but it spends range on one side.

Trim unit current spread by size and bias
   A one-off DC run put 100 copies of each sg13_lv_nmos geometry at each gate voltage, drain at
   0.3 V and source at ground, under the kit's mismatch section (seed 5, the corner headers of
   the model bench's runs), and took the sigma of the drain current over its mean. Today's unit
   is 0.15 by 0.8 um with its gate at vdd and its source on the pair's common source, so it runs
   at about 0.35 to 0.45 V of gate voltage.

   ===============  ==========  ===========  ===========  ===========  ====   W by L (um)      Corner      Vgs 0.35 V   Vgs 0.45 V   Vgs 0.6 V    Vgs 0.8 V
   ===============  ==========  ===========  ===========  ===========  ===========
   0.15 by 0.8      tt          13.7%        9.9%         6.0%         3.8%
   0.15 by 0.8      ss_cold     30.2%        17.6%        8.7%         4.9%
   0.15 by 0.8      fs_hot      8.8%         7.0%         4.6%         3.3%
   1 by 1           tt          5.4%         3.9%         2.0%         1.2%
   1 by 1           ss_cold     9.5%         5.7%         2.7%         1.5%
   1 by 1           fs_hot      3.7%         3.0%         1.6%         1.1%
   0.5 by 2         tt          4.9%         3.4%         2.1%         1.4%
   0.5 by 2         ss_cold     8.6%         4.9%         2.7%         1.6%
   2 by 0.5         tt          6.4%         3.9%         2.7%         1.4%
   2 by 0.5         ss_cold     11.5%        6.0%         3.6%         1.7%
   ===============  ==========  ===========  ===========  ===========  ===========

   A unit of 1 um2 reaches the 3% of the plan's budget only at 0.6 V of gate voltage or more,
   where it carries 13 to 19 uA against 0.4 to 4 uA for today's unit at its bias, so 31 such
   units a side on the pair's own source would swamp the pair. The trim therefore needs a source
   and tail of its own, gated by fire, whose current sets the step.

Carry steps under mismatch, before the redesign
   The carry steps design bench (benches/carry_steps.py, run by `make carry-steps` through
   benches/design/carry_steps.toml, not in CI) puts 24 copies of the extracted slice in one run,
   each its own draw from the kit's mismatch section with the model bench's header and seed 7,
   and searches every copy's flip point at codes 16, 15, 8, 7, 23 and 24 in turn. Each copy's
   trim bits come from kit buffers of its own, placed after every copy so that a copy keeps the
   draw of its place in the model bench. Four copies at tt with the trim tied as in the model
   bench gave the same decisions, with splits within 0.01 mV. A new code reaches the legs one
   whole cycle, with its fire, before the next search's first trial. Code 16 is searched over
   52 mV each way to a width of 0.72 mV in eight cycles. The other codes are searched about the
   flip that 5.6 mV a code predicts from the copy's own code 16, over 16 mV each way and a
   quarter of the guess, code 15 to 0.48 mV in seven cycles and the far codes to 1.4 to 1.6 mV
   in six. No search had to step beyond its bracket. The runs are `signoff sim` at each corner,
   three at once, on the tree of commit 04be79e. A step is the flip at the higher code less the
   flip at the lower one, over the 24 draws.

   ========  ========  =========  ==========  ===============  ================
   Corner    Step      Mean (mV)  Sigma (mV)  Smallest (mV)    Largest (mV)
   ========  ========  =========  ==========  ===============  ================
   tt        7 to 8    5.68       1.79        2.26 (draw 1)    9.55 (draw 5)
   tt        15 to 16  4.57       3.30        -0.80 (draw 0)   12.80 (draw 16)
   tt        23 to 24  5.65       1.94        1.63 (draw 1)    9.25 (draw 2)
   ss_cold   7 to 8    5.06       2.17        0.93 (draw 1)    9.78 (draw 4)
   ss_cold   15 to 16  4.48       3.68        -1.88 (draw 0)   13.08 (draw 16)
   ss_cold   23 to 24  5.09       2.19        1.15 (draw 1)    9.61 (draw 4)
   fs_hot    7 to 8    6.38       1.79        2.55 (draw 1)    9.72 (draw 5)
   fs_hot    15 to 16  5.15       3.26        0.06 (draw 0)    13.11 (draw 16)
   fs_hot    23 to 24  6.33       1.65        3.52 (draw 12)   9.48 (draw 5)
   ========  ========  =========  ==========  ===============  ================

   The closing figure is s_max / 2 + 3 sigma_carry + 0.4 mV, with s_max the largest of the three
   mean steps and sigma_carry the sigma of the step from 15 to 16. The interval is the 95%
   interval of a 24-draw sigma of the untrimmed offset.

   ========  ==========  ==========  ==============  ========  =====================  ===========
   Corner    Untrimmed   Untrimmed   Interval (mV)   s_max     Closing figure (mV),   CPU (s)
             mean (mV)   sigma (mV)                  (mV)      limit 3.0 mV
   ========  ==========  ==========  ==============  ========  =====================  ===========
   tt        +4.06       12.94       10.06 to 18.16  5.68      13.15, over            2535
   ss_cold   +3.94       11.49       8.93 to 16.13   5.09      13.99, over            2973
   fs_hot    +4.53       15.56       12.09 to 21.84  6.38      13.38, over            2509
   ========  ==========  ==========  ==============  ========  =====================  ===========

   The mean step at the major carry, 4.5 to 5.2 mV, is below that of the other two carries, but
   its sigma of 3.3 to 3.7 mV is nearly twice theirs, since 62 units switch there against 30.
   Three sigmas of it alone are 9.8 to 11.0 mV, so the figure misses 3.0 mV by 10 to 11 mV at
   every corner, and still by 7.9 to 8.5 mV with the low end of the 95% interval of a 24-draw
   sigma (2.54 to 2.86 mV). Draw 16 steps by 12.8 to 13.1 mV at the three corners, so half of
   its step can leave up to 6.4 to 6.6 mV after the better of codes 15 and 16. Draw 0 steps back
   at tt and ss_cold. Its last trials put the flip at code 16 between -4.06 and -3.68 mV and at
   code 15 between -3.21 and -2.94 mV at tt, and -3.84 to -3.44 against -1.89 to -1.62 mV at
   ss_cold, so the trim is not monotonic in every draw. The redesign has to shrink the spread of
   the carry step, and not only its mean.

   A cycle of the 24 copies took 44.5 s of CPU at tt in a run of its own (51.9 s with a change of
   code), after 84.1 s for the supply ramp and the first cycle. In the runs, each corner took 45
   edges (the first, 39 search cycles and 5 cycles for the legs to
   settle), at 53 to 58 s a cycle at tt and fs_hot and 62 to 69 s at ss_cold, three runs at once
   on a shared machine. The three corners took 8,017 s of CPU, 50 minutes of wall time.

Trim leg attempts against the carry step (open)
   The offset bench on samples 70001 and 70002 at tt and fs_hot (`make offset-draws`, commit
   28341c1, extracted slice) ends sample 70001 at 4.939 mV at tt and 6.939 mV at fs_hot, where
   its untrimmed offset (+5.56 and +3.56 mV) falls inside a 15-to-16 step of about 10.5 mV. The
   row stays in pending while it is missed. The attempts below change only the trim legs and
   their drivers, in scratch copies of the sense amplifier's netlist on the schematic slice, and
   none of them is kept.

   Most of them were judged by a short transient: the control's timing, one schematic slice on
   two 16-cell columns with the offset bench's stand-in loads, the code from kit buffers, and a
   split stepped onto bl0 and blb0 through 2 fF after precharge_b rises. Three reads a code, at
   splits of about -4.3, 0 and +4.3 mV at fire, give d - d_b at the rise of latch, and the
   offset at that code is the split where a straight line through them crosses zero. It leaves
   out the latch's own offset and holds only near code 16. As built it gives -7.31, -1.86 and
   +6.06 mV at codes 15, 16 and 17 at tt, where the offset modes bench gives -6.86, -2.22 and
   +4.82 mV (Attempts on the untrimmed spread). Gain is the slope of d - d_b against the split
   at code 16, 1.18 at tt and 0.98 at ff_hot as built. Steps are from code 15 to 16 and from 16
   to 17, at tt unless a corner is named.

   ==================================================  ======================  =============
   Legs                                                Steps (mV)              Gain at 16
   ==================================================  ======================  =============
   as built: 33 units a side on src, complement        5.45, 7.92              1.18
   A: complement on a source of their own, switched    L 2: -4.27, 11.75       0.76
   to vss by a 2 um NMOS on fire, 0.15 um units of     L 4: -17.12, 9.84
   length L                                            L 8: -20.21, 1.54
   B: sign and magnitude on that switched source       L 2: 16.49, 16.36       1.68
                                                       L 4: 0.27, 0.20
   C: sources at vss, gates pulsed by fire and code    L 4: -18.18, -18.28     1.66
                                                       L 8: -20.96, -21.16
   D: PMOS from vdd, static gates, sign and            -17.9 to -23.7, about   1.88
   magnitude, 0.3 um units 0.65 to 2.6 um long         the same at each L
   E1: sign and magnitude on src, units 0.3 x 0.8 um,  7.33, 7.69; ss_cold     2.00; ss_cold
   drivers three times wider                           8.16, 8.06; ff_hot      2.14; ff_hot
                                                       4.97, 5.48; fs_hot      1.70; fs_hot
                                                       5.69, 6.18              1.59
   E2: as E1 with units of one 0.15 x 0.8 um finger,   4.21, 4.17; ss_cold     1.83
   half-step leg of two fingers in series              4.25, 4.06; ff_hot
                                                       3.02, 3.26; fs_hot
                                                       3.54, 3.73
   E3: as E1 with units of two 0.15 x 1.6 um fingers   -0.65, 0.06; ss_cold    2.00
                                                       2.77, 3.16; ff_hot
                                                       -6.37, -5.77
   ==================================================  ======================  =============

   A to D bring the legs into strong inversion, where the kit's mismatch puts a unit's current
   spread at about 1 to 5% (Trim unit current spread by size and bias), but each pays for it in
   charge. With a switched source (A, B) the source falls 0.8 V at the
   rise of fire and pulls the on legs' gates down by up to 0.45 V, and at L 4 it lifted na to
   1.41 V. Pulsed gates (C) inject channel charge in proportion to W L while the current goes
   with W / L, so a unit moves the offset by about 20 mV at any length. The PMOS units (D) put
   their channel capacitance on na and nb, which outweighs their current at every length tried.
   In all four the step is three to five times the 5 mV needed and not set by the unit's
   current. By estimate, C and D would also add 0.1 to 0.7 pJ a read.

   Sign and magnitude on the common source (E) is the useful result. Side b carries c - 16
   units for codes above 16, side a 16 - c units below it (the bits' complements gated by the
   sign, and one sign unit), so code 16 turns no leg on, the carries of 8 units sit about eight
   steps from zero, and the pair keeps the whole tail current. The gain at code 16 rises from
   1.18 to between 1.83 and 2.00 at tt and from 0.98 to 1.70 at ff_hot.

   The offset bench with the engine in the loop then judged the candidates on the schematic
   (`signoff sim --schematic` in a scratch copy of the tree, seeds 1 to 8). As built, the same
   bench gives trimmed offsets of 0.27 to 2.79 mV at tt and an untrimmed sigma of 6.6 mV (mean
   +5.3 mV), well below the 14 to 17 mV of the extracted slice. The extraction lists each finger
   as a device with a draw of its own, and the split runs below bear that out.

   ===========================================  ========  ==================  ================
   Candidate                                    Corner    Trimmed (mV),       Untrimmed sigma
                                                          8 seeds             (mean), mV
   ===========================================  ========  ==================  ================
   E2, one-finger units, half-step leg of two   tt        1.56 to 6.43        9.5 (-5.5)
   fingers in series                            fs_hot    2.02 to 7.13        14.0 (-10.2)
   E2 with the series leg's middle node         tt        1.99 to 6.24        not taken
   precharged to vdd                                      (6 seeds)
   E4: two-finger units, one-finger half-step   tt        0.58 to 3.71        6.9 (-5.2)
   leg and a 12 um pair (steps 5.6 to 7.4 mV    ss_cold   0.45 to 3.59        6.5 (-4.0)
   at the five corners)                         fs_hot    0.03 to 2.30        7.7 (-5.9)
   ===========================================  ========  ==================  ================

   In E2 the engine ends one or two codes low, so its half-step leg shifts the offset the wrong
   way. E3 suggests why: near threshold on src, a leg twice as long adds more capacitance to na
   than current, and its step turns negative at ff_hot. A half-step leg must therefore be the
   unit's own finger, so the unit becomes two 0.15 x 0.8 um fingers with a one-finger half-step
   leg, whose step is 7.89 and 8.41 mV at tt. A tail 1 um wide, tried to make that step smaller,
   let na fall to 0.15 to 0.44 V and took the gain down to 0.3 to 1.0. A pair twice as wide (E4)
   brings the step to 5.6 to 7.4 mV and mostly rounds to the nearer code, but half of it is still
   2.8 to 3.7 mV, so the largest trimmed offsets sit within 0.3 to 0.4 mV of the limit on only
   eight schematic draws, and at ss_cold seed 3 the search took code 17 (3.59 mV) where code 16
   would have left 3.11 mV. The mean of about -5 mV against +5 mV as built is not explained yet.

   These schematic runs understate the legs' spread. The extraction lists every finger as a
   device with a draw of its own, while the schematic draws once for a leg of 16 fingers. With
   every leg and pair finger of the schematic split into single devices the same way (a scratch
   copy of the netlist, same bench and seeds), the amplifier as built shows the extracted
   slice's behaviour: an untrimmed sigma of 12.9 mV at tt, and trimmed offsets of 0.32 to
   5.44 mV at tt (three of eight above 4 mV) and 1.74 to 5.44 mV at fs_hot (seeds 1 to 4, one
   above). Candidates have to be judged this way before they are drawn.

   E5 takes E4's legs with a pair of 18 um, whose step is 5.2 and 5.5 mV at tt and 4.8 and
   5.2 mV at ff_hot with a gain of 1.47. On the schematic its access bench gives 2.428 ns at
   ss_cold and 2.306 pJ at tt, against 2.506 ns and 2.305 pJ as built, with a weak-cell split
   of 135 mV at fire at ss_cold. Split into single fingers:

   ========  ==================  ======================  ==========================
   Corner    Trimmed (mV)        Untrimmed sigma         As built, split (mV)
                                 (mean), mV
   ========  ==================  ======================  ==========================
   tt        0.92 to 3.46        11.3 (-2.7)             0.32 to 5.44, 3 of 8 over
   fs_hot    1.00 to 3.60        10.9 (-2.6)             1.74 to 5.44, seeds 1 to 4
   ss_cold   0.46 to 4.71        11.7 (-2.1)             0.55 to 3.08, seeds 1 to 4
   sf_cold   0.16 to 1.76,       not taken               not run
             seeds 1 to 4
   ========  ==================  ======================  ==========================

   E5 misses at ss_cold seed 6 (4.71 mV at code 15 from an untrimmed +13.2 mV) and comes within
   0.4 mV of the limit at tt and fs_hot, where the search kept code 16 with 3.46 and 3.60 mV
   although code 17, one step of about 5 mV up, would have been nearer: a single-finger half-step
   leg and a two-finger step spread apart. It is better than the amplifier as built, with no miss
   in 16 samples at tt and fs_hot against four in 12, but it is not a fix, so it is not drawn.
   Drawing it would also mean new drivers (the sign gates each bit on both sides) and a pair three
   times as long.

   What the legs still need is a step of about 4 mV whose unit and half-step leg are built from
   the same, better matched fingers, kept within about 1.3 from ff_hot to ss_cold. Sign and
   magnitude stays the arrangement to keep, since it takes the major carry away from the
   offsets that are most common.

Cells and periphery
-------------------

Bitcell read margin
   Pull-down 0.3 um and pass gate 0.15 um gave a read SNM of 168 mV at fs_hot, under the plan's
   180 mV budget, because the narrow pass gate is relatively strong. Fix: 0.45 and 0.2 um, which
   gives 199.5 mV.

Delay chain too slow
   Four skewed inverters took 470 ps, because strong PMOS fought the weak NMOS on slow ramps. Fix:
   a small PMOS on the first stage, early-switching gates after each slow node and a NAND stage
   whose reset PMOS is driven by the input.

Output latch edges
   The first output inverter gave 143 ps edges into 20 fF. Fix: a 2 and 1 um output inverter.

Input hold against the engine
   The input latches closed four gate delays after the clock pin rose, later than the engine's
   outputs change after the same edge, so cal could be caught a cycle early. Fix: the latch hold
   is taken from the clock pin through two gates, and the engine's registers are modelled with a
   clock-to-output time of 0.1 ns.

Calibration engine and benches
------------------------------

d_cosim carries at most 32 bits a port
   With the 40-bit trim port, ngspice hung at the first reset edge. Fix: a wrapper module passes
   trim out as eight 5-bit ports, highest first.

Time step capped by the print step
   The access bench's `.tran 10p` capped ngspice's time step at 10 ps, about 1,000 points a cycle,
   and a 110 ns run took 12.8 CPU minutes. Fix: `.tran 0.5n`, which gave about 260 points a cycle.

Fire too soon after the word line
   With one delay chain of 200 ps, fire rose 52 ps after the word line's 50% point at tt and the
   split on the data lines was 43.5 mV, too little for a weak cell at sf_cold. A first fix grew the
   chain's load from 2.2 to 22 fF, which gave a 4-sigma-weak cell 234 mV at tt and 195 mV at
   sf_cold when fire rose (access bench), but see the next note.

Fire pulse too long at ss_cold
   The same cell also sets the fire pulse, and with the 22 fF load the pulse grew to 0.69 ns at
   ss_cold. The offset bench then gave an untrimmed sigma near 19 mV at ss_cold and trimmed
   residuals of 5.6 and 6.4 mV in two of twelve samples, against about 5.6 mV and at most 2.4 mV
   at tt. A standalone amplifier at ss_cold showed why: six mismatch samples gave a sigma of 5.8 mV
   with a 0.45 ns pulse and 27 mV with 0.69 ns, because a long pulse drives the input pair into
   its linear region and leaves the decision to the latch's own offset. Fix: the chain's load is
   back at 2.2 fF, two chains in series time fire and one sets the pulse.

Latch overlapping fire
   The latch enable came one gate earlier than the fall of fire, so it rose 63 to 132 ps before
   fire fell, depending on the corner (offset bench). Fix: the latch enable is gated by fire
   itself.

Bitline fall coupled into the integration nodes
   At ff_hot and fs_hot two reads of the access bench returned 1 on bit 7 where the cell held 0.
   A fast cell pulls its bitline down by up to 0.6 V before fire, while the input drains and d
   floated between the precharge release and fire. Through the input pair's gate-drain
   capacitance the falling data line dragged its own side's nodes down, which favours the wrong
   decision, and a short fire pulse at ff_hot could not undo it. Stopping the word line from the
   first fire chain alone did not cure it. Fix: the integration nodes and the input drains stay
   precharged until fire rises, through a small set/reset latch in each amplifier that fire sets
   and the precharge clears. A first version released them only while fire or latch was high and
   so precharged d again in the gap between them, which inverted every read at sf_cold. With the
   latch, every read at tt, ff_hot, sf_cold and fs_hot was right (access bench, one run a corner).

Tie cells in the access bench
   The kit's tie-high cell stopped the access bench at sf_cold with "timestep too small" at its
   internal node during the supply ramp. Fix: the trim pins are driven from two bench drivers
   like every other input.

Read energy over the limit (open)
   The access bench gave 2.69 pJ per read at tt against the 2.0 pJ limit at first cut. Attempt 1:
   smaller precharge, column-mux, amplifier-precharge and select drivers, 2.58 pJ. The later
   timing and coupling fixes (third fire chain, hold latch in each amplifier) raised it to
   2.70 pJ (signoff run of commit 994ffd3, schematic). The row stays in the pending list.

   Split, measured before the next attempt: the signoff access deck at tt of commit 4e6c1a0 (the
   circuit of commit ec0a257), run by hand with a 0 V source in each block's supply, mean of the
   four timed reads, schematic; total 2.697 pJ as in the signoff run.

   ================================================  ========
   Part                                              pJ
   ================================================  ========
   control                                           1.037
   - precharge, fire, hold and word-line drivers     0.313
   - three delay chains                              0.134
   - select drivers and gates                        0.092
   - predecoders                                     0.060
   - the rest (clock, input latches, gates)          0.437
   eight sense amplifiers                            1.144
   - precharge of na, nb, d, d_b (and src through    0.646
     the pair)
   - hold, set, precharge and isolate gates          0.288
   - latch, output inverters, data-line precharge    0.209
   eight output latches with their 20 fF loads       0.261
   bitline precharge                                 0.198
   row drivers                                       0.059
   array, column mux, write drivers                  0.000
   ================================================  ========

   A rerun of the same deck with the amplifier's nodes saved: in the amplifier of slice 0 at the
   read of edge 5, fire is high for 0.22 ns; na and nb fall from 1.2 to 0.8 V, src from 0.96
   to 0.66 V, and the losing latch node d_b to 0 V. The 81 fJ per amplifier that the node
   precharge takes was read then as the charge that the tail and the latch foot drew, times
   vdd. Most of it was drawn later, through the latch while precharge overlapped it (see
   Precharge overlapping the latch, below). The tail's current and the pulse width bear on the
   preamplifier's gain and so on the trimmed offset, which stands 0.1 mV inside its limit.
   About 0.26 pJ of the total drives the output loads that the bench prescribes, with every bit
   toggling at each timed read.

   Split on the extracted slice, measured before attempts 2 and 3: the signoff access deck at tt
   of commit b13db60 (`signoff sim signoff/bukcal.toml access --corner tt`, 3.3803 pJ), run by
   hand with a 0 V source in the supply of each block and, inside each extracted slice, in the
   supply of each group of devices whose drain or source is on vdd, mean of the four timed
   reads. With KLU the operating point failed once the sources were in, so these runs use the
   default solver. They give 3.3802 pJ, 1.7038 ns and 303.1 mV against 3.3803 pJ, 1.7034 ns and
   303.1 mV in the signoff run. The slice's coupling capacitance to vdd and its wells stay on
   the slice's own supply and take under 1 fJ a read. The schematic column is the split above,
   of a circuit before the 1 um tail and the four fire drivers.

   ================================================  =========  =========
   Part, pJ                                          schematic  extracted
   ================================================  =========  =========
   control                                           1.037      1.351
   eight column slices                               1.603      1.971
   row drivers                                       0.059      0.059
   array                                             0.000      0.000
   total                                             2.697      3.380
   ================================================  =========  =========

   The same split for each step below, each from a hand run of that tree's signoff deck at tt
   with the 0 V sources, extracted slice. The slices' groups are summed over the eight slices.

   ================================================  =======  =======  =======  =======
   Part, pJ                                          b13db60  d717e96  b68c926  bf2cb7c
   ================================================  =======  =======  =======  =======
   fire pulse gates and the four fire drivers        0.350    0.350    0.350    0.350
   precharge drivers                                 0.163    0.159    0.157    0.163
   delay chains                                      0.134    0.134    0.120    0.120
   select drivers                                    0.131    0.131    0.131    0.130
   latch enable                                      0.119    0.119    0.119    0.119
   hold and its reopening delay                      0.108    0.086    0.086    0.086
   word-line enable                                  0.101    0.101    0.100    0.100
   clock buffers                                     0.050    0.027    0.027    0.028
   access, write and calibrate gates                 0.043    0.043    0.036    0.036
   cen, we and cal latches                           0.010    0.010    0.010    0.010
   address latches                                   0.047    0.047    0.047    0.047
   data latches and their hold                       0.021    0.004    0.004    0.004
   predecoders                                       0.074    0.074    0.074    0.074
   control                                           1.351    1.285    1.261    1.267
   amplifier node precharge                          0.682    0.611    0.677    0.392
   amplifier gates (hold, set, isolate, precharge)   0.590    0.590    0.589    0.596
   output latches with their 20 fF loads             0.336    0.335    0.336    0.336
   bitline precharge                                 0.207    0.204    0.165    0.144
   amplifier latch                                   0.102    0.098    0.102    0.077
   data-line precharge                               0.053    0.055    0.039    0.059
   trim drivers                                      0.001    0.001    0.001    0.001
   eight column slices                               1.971    1.894    1.909    1.606
   row drivers                                       0.059    0.059    0.058    0.058
   total                                             3.380    3.238    3.228    2.931
   ================================================  =======  =======  =======  =======

   Swinging the slices' own input loads takes much of the control's share: 0.246 pJ on fire
   (171 fF), 0.117 pJ on precharge_b (81 fF), 0.089 pJ on the select lines and 0.059 pJ on
   latch, C times vdd squared with the loads of benches/slice_loads.py and the control's wire
   estimates.

   Attempt 2, the control's share (commit d717e96). The eight data latches close only in a
   write cycle. A copy of the we latch on the same hold gates their hold through a NAND, so a
   read no longer clocks them. The clock buffer's second stage and the precharge driver's first
   stage are plain inverters, since each drives three small inverters or one x4 input. The
   control fell by 0.066 pJ. The amplifiers' node precharge fell by 0.071 pJ as well, for the
   reason given under Precharge overlapping the latch.

   Attempt 3, an earlier fire (commit b68c926, on top of attempt 2). The first delay chain,
   which ends the read's word line and starts the fire chain, is four inverters. At tt the word
   line is up from 0.722 to 0.942 ns after the clock source's edge instead of 0.751 to
   1.034 ns, and fire rises at 0.934 ns instead of 1.018 ns, 8 ps before the word line falls
   (word line 15 and fire at the read of edge 4). Bitline and data-line precharge fell
   by 0.055 pJ, but the amplifiers' node precharge rose by 0.066 pJ, so the read energy moved
   by only 0.010 pJ. The pulse chain is unchanged, and calibration fires with the same timing
   as a read, so the trimmed offset moves with this change. The offset bench was not run on it.

   Precharge overlapping the latch, a failure that the split of attempts 2 and 3 showed. Most
   of the amplifiers' node precharge was drawn between the clock's fall and the fall of latch,
   65 and 68 fJ of 76 and 85 fJ per amplifier (slice 0, read of edge 6). Precharge started
   0.33 ns after the clock source's fall, but the latch enable fell only at 0.86 ns (0.91 ns
   with attempt 3, whose inverters reset chain_half later than the chain's own reset device
   did), so hold_b pulled d and d_b up while the latch's foot
   still held one of them low. A slower precharge driver (attempt 2) shortened the overlap and
   an earlier fire chain reset (attempt 3) lengthened it, which is why the node precharge moved
   the wrong way in each. Fix (commit bf2cb7c): the precharge driver's first stage is a NOR of
   clock and latch, so precharge starts only once latch has fallen (at 1.10 and 0.91 ns at tt).
   Its release on the rising clock comes 31 ps later, because the NOR loads the clock more.

   =====================  =======  =======  =======  =======  =======  =======  =======
   Figure                 b13db60  d717e96  d717e96  b68c926  b68c926  bf2cb7c  bf2cb7c
                          tt       tt       ss_cold  tt       ss_cold  tt       ss_cold
   =====================  =======  =======  =======  =======  =======  =======  =======
   read_energy_pj         3.3803   3.2376   2.6527   3.2277   2.6345   2.9306   2.4425
   read_access_ns         1.7034   1.6983   2.8862   1.6178   2.7340   1.6276   2.7563
   write_ns               0.15596  0.15593  0.24917  0.15698  0.24949  0.15669  0.25023
   weak_split_mv          303.07   303.04   246.63   231.87   181.95   231.72   182.28
   read_errors            0        0        0        0        0        0        0
   =====================  =======  =======  =======  =======  =======  =======  =======

   Each column is `signoff sim signoff/bukcal.toml access --corner C` on the extracted slice, on
   the tree of the commit named. Before these steps CI of commit 4185fb3 gave 2.896 ns,
   0.248 ns, 246 mV and 2.76 pJ at ss_cold. The other corners were run on the trees of the last
   two commits, and every read there was right. The ff_hot and fs_hot runs of commit bf2cb7c
   are hand runs of the signoff decks of commit b68c926 with the precharge NOR put in, which is
   the deck that signoff composes for bf2cb7c.

   ===============  ==============  =========  =============  ===========
   Tree, corner     read_access_ns  write_ns   weak_split_mv  Run
   ===============  ==============  =========  =============  ===========
   4185fb3 sf_cold  2.203           0.224      248            CI
   b68c926 sf_cold  2.0692          0.22442    176.96         signoff sim
   b68c926 ff_hot   1.1286          0.11893    260.88         signoff sim
   b68c926 fs_hot   2.0833          0.19115    215.05         signoff sim
   bf2cb7c sf_cold  2.0825          0.22381    177.67         signoff sim
   bf2cb7c ff_hot   1.1352          0.11894    260.61         hand run
   bf2cb7c fs_hot   2.0956          0.19124    214.87         hand run
   ===============  ==============  =========  =============  ===========

   The weak cell's split stays more than four times the 40 mV it needs at every corner run.
   All three steps are kept. The trimmed offset was not rerun on any of them.

   What is left. After the three steps the row stands at 2.93 pJ. The eight slices take
   1.61 pJ. Their amplifiers take 1.07 pJ, 0.60 pJ of it driving the hold, set, isolate and
   precharge gates, whose extracted wiring sets their charge (hold_b's NOR drove 11 fF, 7 fF
   of it wiring, in the first drawn slice), and 0.39 pJ recharging the integration nodes and
   the common source that each read discharges. The output latches take 0.34 pJ, most of it the bench's 20 fF loads
   with every bit toggling, and the bitlines 0.14 pJ. Of the control's 1.27 pJ, about 0.51 pJ
   swings the slices' own input loads, and the fire bus alone takes 0.25 pJ of that. The
   remaining 0.93 pJ over the limit lies mostly in the amplifier's gates and their drawn
   wiring and in the slices' loads on the control, which only the drawn slice can change.

   Split by part on the tree of commit aef5da2 (`make energy-split`, extracted slice), whose
   plain access deck gives the 2.834 pJ of the read_energy row. The script runs the signoff access
   deck at each corner, then its own copy of it with a 0 V source in the supply of each block and
   of each group of the slice's devices on vdd, under ngspice's default solver. Each figure is the
   mean of the four timed reads, and each group of the slices is summed over the eight slices.

   =================================================  ======  =======
   Part, pJ a read                                    tt      ss_cold
   =================================================  ======  =======
   control                                            1.235   0.985
   - fire pulse gates and the four fire drivers       0.316   0.254
   - precharge drivers                                0.163   0.131
   - delay chains                                     0.120   0.095
   - select drivers                                   0.130   0.107
   - latch enable                                     0.120   0.095
   - hold and its reopening delay                     0.086   0.067
   - word-line enable                                 0.100   0.080
   - clock buffers                                    0.028   0.022
   - access, write and calibrate gates                0.036   0.028
   - cen, we and cal latches                          0.010   0.008
   - address latches                                  0.046   0.037
   - data latches and their hold                      0.004   0.003
   - predecoders and address inverters                0.074   0.059
   eight column slices                                1.542   1.248
   - amplifier node precharge                         0.326   0.268
   - amplifier gates (hold, set, isolate, precharge)  0.599   0.486
   - output latches with their 20 fF loads            0.275   0.230
   - bitline precharge                                0.140   0.111
   - amplifier latch and output inverters             0.140   0.110
   - data-line precharge                              0.062   0.043
   - write drivers                                    0.000   0.000
   - trim drivers                                     0.000   0.000
   - wells, wiring and fixed gates on vdd             0.000   0.000
   row drivers                                        0.058   0.047
   array                                              0.000   0.000
   sum of the parts                                   2.8348  2.2798
   vmacro                                             2.8348  2.2798
   =================================================  ======  =======

   ==============  ========  ========  =============  =============
   Figure          tt plain  tt split  ss_cold plain  ss_cold split
   ==============  ========  ========  =============  =============
   read_access_ns  1.6321    1.6321    2.7213         2.7213
   weak_split_mv   227.86    227.86    178.75         178.75
   read_energy_pj  2.8339    2.8348    2.2798         2.2798
   CPU time (s)    279       346       289            354
   ==============  ========  ========  =============  =============

   The sources moved neither read access nor the weak cell's split at the printed digit, and the
   parts add up to vmacro's total. Of the 2.83 pJ at tt the eight slices take 1.54 pJ, and their
   amplifiers' hold, set, isolate and precharge gates are the largest part at 0.60 pJ. The
   control takes 1.24 pJ, a quarter of it in the fire pulse gates and drivers. At ss_cold the
   parts draw about a fifth less, close to the square of the lower supply, and in a read the
   write and trim drivers, the array and the wells draw nothing. The run took 21 CPU minutes
   and 14 minutes of wall time, two simulations at a time beside three others on the machine.

   Budget by part at tt, built from that split, before any of the changes. The savings are
   estimates from the split and the loads of benches/slice_loads.py, not runs.

   ======================  ========  ==================================================  =======  ======
   Part                    Measured  Planned change                                      Saving   Budget
   ======================  ========  ==================================================  =======  ======
   bitlines, data lines    0.202     none                                                0        0.202
   word line and decode    0.278     word-line enable gated per predecoded group         0.06     0.218
   clock and latches       0.078     none                                                0        0.078
   control timing          0.619     select lines held between reads of one column,      0.17     0.449
                                     shorter delay chains for the earlier fire
   fire                    0.316     one driver stage sized for eight tails, short       0.20     0.116
                                     route away from isolate_b and hold_b
   amplifiers' gates       0.599     hold, set and isolate made once in the control,     0.45     0.149
                                     pull-up release kept self-timed in each slice
   node precharge          0.326     smaller integration nodes with the trim on a tail   0.13     0.196
                                     of its own
   trim tail               0         the trim's own tail and source, gated by fire       -0.05    0.050
   latch                   0.140     faster output path for fire to dout                 -0.02    0.160
   outputs                 0.275     none, the bench's 20 fF loads                       0        0.275
   total                   2.833                                                         0.94     1.893
   ======================  ========  ==================================================  =======  ======

   The budget does not close: it reaches 1.89 pJ against the 1.8 pJ that leaves margin to the
   2.0 pJ limit, about what is left with the amplifiers' timing gates and the fire net removed
   altogether. The outputs' 0.275 pJ and the bitlines' 0.20 pJ are
   fixed by the bench and the split, so the last 0.1 pJ must come from the control's timing
   nets or the node precharge, whose charge per read the redesign of the amplifier sets.

March stopped at the supply ramp at ff_hot
   With ngspice's default relative tolerance and its own largest step of 0.5 ns, the march at
   ff_hot stopped with "timestep too small" 1.2 ns into the 3 ns supply ramp (signoff run of
   commit 994ffd3). Fix: a largest time step of 0.1 ns; the whole ff_hot march then met (hand run
   of the signoff deck of commit 6fdb2d7), as it did in the clean-clone CI run of commit 4e6c1a0.

March stopped after the supply ramp at ss_cold, then at sf_cold
   With the 0.1 ns largest step, the march at ss_cold stopped with "timestep too small" 6.7 ns
   in, after the ramp and before the first clock edge, with no saved signal moving (signoff run
   of commit 4e6c1a0). Smaller abstol and vntol stopped at the same point. 1 Tohm from every node
   to ground (rshunt = 1e12) let the whole ss_cold march run and meet (hand run of the signoff
   deck of commit e4b88aa), but the clean-clone CI run of commit 567e30e, which had rshunt at
   every corner, failed; the march at sf_cold with rshunt then stopped the same way 4.0 ns in
   (hand run of the first 60 ns of the signoff deck; tt, ff_hot and fs_hot ran through them).
   Cause: every node saved in a run of the first 4 ns at sf_cold showed that the bit cells
   powered up at their balance point (q_b at 0.56 V of 1.08 V), since nothing tells 256
   identical cells apart without mismatch, and tipped over together after the ramp; their
   storage nodes rang (0.53, 0.63, 0.31 V on successive points) until the step collapsed.
   rshunt only moved that moment. Fix: an .ic start. The supplies stand at vdd from the start
   and every cell starts at the inverse of the checkerboard bit it is written to first, so each
   first write must flip its cell; rshunt is gone. The operating point of that start had no
   node between 20 % and 80 % of vdd but the series nodes of three NAND3 stacks, and the run
   went through its first 60 ns at sf_cold (hand run). The whole sf_cold march then met by hand
   (36.6 CPU min), and the clean-clone CI run of commit ec0a257 met the march at all five
   corners.

Access bench stopped in its supply ramp at the slow, cold, high-supply crossing
   With the 1 ns supply ramp, the access bench at ss devices, 1.32 V and -20 C stopped with
   "timestep too small" 0.32 ns into the ramp, at a bench driver's input
   (`signoff sim signoff/bukcal.toml access --corner ss_cold --at vdd=1.32`). Fix: the march's
   .ic start. The supplies stand at vdd from the start, every cell starts resolved, and the trim
   drivers are plain levels. The far cell is written 0 at edge 1 before its timed write of 1 at
   edge 2, and rows 0 and 15 are written before they are read, so every figure is measured as
   before. At tt the figures are those of the ramp start to the last digit printed, except the
   weak cell's split (323.28 against 323.27 mV), and the crossing now runs through. The two .ic
   runs below are `signoff sim ... --samples 0` on the schematic at commit 6b7fc50, and the
   ramp-start column holds the tt figures recorded before the change.

   ==========================  ================  ===============  ======================
   Figure                      tt, ramp start    tt, .ic start    ss, 1.32 V, -20 C, .ic
   ==========================  ================  ===============  ======================
   read_access_ns              1.6153            1.6153           1.5773
   write_ns                    0.13901           0.13901          0.13702
   read_energy_pj              2.6975            2.6975           3.2504
   weak_split_mv               323.27            323.28           345.38
   read_errors                 0                 0                0
   CPU time (s)                                  526              552
   ==========================  ================  ===============  ======================

   The read energy at the crossing is over 2.0 pJ, but the specification sets that row at the
   typical corner alone.

Offset bench stopped in near-balanced decisions
   In CI of commit 4185fb3, ff_hot samples 1 and 11 stopped with "timestep too small" at
   206.245 and 216.254 ns, 1.19 ns after the clock pin of the trimmed trials at edges 20 and 21.
   Both stopped again at the same instants when run by hand from the CI's header and extracted
   netlist with the bench of commit b13db60, which is that of 4185fb3. The run of sample 1 with
   every node saved shows the cause. The trial's split, -0.40 mV, lay 0.22 mV from the flip, so
   the amplifier's latch started near balance: 0.27 ns after latch rose, d and d_b still stood
   at 0.51 and 0.57 V, and q and q_b both near mid-rail. The last accepted steps were these.

   ==========  =========  =========
   Time (ns)   Step (ps)  d_b - d
   ==========  =========  =========
   206.1254    23.9       2.1 mV
   206.1570    31.6       4.1 mV
   206.1978    40.9       12.4 mV
   206.2454    47.6       61.6 mV
   ==========  =========  =========

   The step grew while the difference regenerated, and the last steps multiplied it by 3.0 and
   5.0, so they were longer than the latch's time constant of 30 to 45 ps. The next step did not
   converge, and ngspice cut it by eight at each try down to 6.25e-22 s. No source edge,
   breakpoint or bridge event came within 0.8 ns of the stop: the clock rose at 205.0 ns, the
   split stepped at 205.34 ns, and the engine's outputs hold once done is high. The step could
   grow because ngspice's default charge tolerance, 1e-14 C, is more than the whole charge on a
   latch node of a few fF, so the truncation error of those nodes never bounded it, and the
   relative tolerance did not either, since a difference of a few mV rides on a level near
   0.5 V. A larger Newton limit (itl4 = 100 in the first setting, `signoff sim ... offset
   --corner ff_hot --samples 12` on the tree of commit b13db60, stopped after sample 2) left
   sample 1 stopping at the same instant. Neither the slice's netlist nor a cell is at fault:
   any latch that resolves from near balance does this.

   Fix: `chgtol=1e-16` in the deck's options. The two samples then ran under the first
   setting, and so did all twelve at ff_hot, so the three settings and the rerun are gone and a
   stop fails its sample. The table compares CI of commit 4185fb3 (samples 1 and 11 from its
   rerun under reltol 1e-4 without KLU) with `signoff sim signoff/bukcal.toml offset --corner
   ff_hot --samples 12` at commit 0f07587, which also set trtol to 7 (next note), both on the
   extracted slice. The figures are the engine's code, trimmed_mv and untrimmed_mv.

   ======  =====================  =====================  ===========  ===========
   Sample  CI 4185fb3             0f07587                CPU (s),     CPU (s),
                                                         4185fb3      0f07587
   ======  =====================  =====================  ===========  ===========
   1       18, 0.621, -12.763     18, 0.621, -12.763     307.0        271.0
   2       20, 1.562, -21.598     20, 1.215, -21.996     146.0        265.0
   3       12, 0.768, 21.246      12, 0.718, 21.197      141.6        276.3
   4       16, 0.076, 0.023       16, 0.124, -0.173      136.3        268.0
   5       16, 1.563, 1.470       16, 1.562, 1.569       141.1        277.8
   6       17, 1.513, -7.814      17, 1.712, -8.064      145.7        285.4
   7       19, 2.555, -15.356     19, 2.505, -15.505     161.5        291.6
   8       16, 0.768, 0.722       16, 0.867, 0.871       167.9        279.4
   9       14, 0.671, 5.665       14, 0.867, 5.865       168.5        290.8
   10      17, 0.620, -5.818      17, 0.620, -5.818      173.8        284.7
   11      16, 1.116, -1.120      16, 1.117, -1.120      312.5        266.6
   12      12, 2.356, 24.091      12, 2.505, 24.190      169.6        266.9
   ======  =====================  =====================  ===========  ===========

   Every code is unchanged, but trimmed figures moved by up to 0.35 mV and untrimmed ones by
   up to 0.4 mV. The moves come from trials near the flip that now decide the other way: in
   sample 2 the trial at +1.388 mV gave 0 in CI and 1 now. Samples 1 and 11, whose CI figures
   came from reltol 1e-4, agree within 0.05 mV, and a hand run of sample 2's trimmed search
   under reltol 1e-4 with the new charge tolerance gave 1.215 mV again, so the earlier figures
   carried the error. The tighter tolerance costs CPU, 265 to 292 s a sample against 136 to
   174 s in CI, where the two samples that ran twice took about 310 s. Both sets of times were
   taken on a shared machine. At tt, samples 1 and 2 (`signoff sim ... offset --corner tt
   --samples 2` at commit c746755, with the levers of the next note) ran to their end with
   codes 18 and 19, trimmed 3.151 and 1.860 mV and untrimmed -15.671 and -19.065 mV, in 282
   and 284 s, against 3.200, 1.910, -15.746 and -18.989 mV and the same codes in 169 s each in
   CI. ss_cold, sf_cold and fs_hot have not been run with the new setting.

Offset bench CPU levers
   Each lever was tried at ff_hot on the extracted slice, with the CI's headers and netlists,
   and kept only where the code stayed the same, trimmed_mv within 0.1 mV and untrimmed_mv
   within its resolution. Figures are code, trimmed_mv and untrimmed_mv. The first three rows
   are hand runs of the bench of commit b13db60 with the options named. The row "untrimmed to
   0.1 mV" is the signoff run of commit 0f07587, and the rows below it are hand runs of the tree
   of commit 84ea3ff. The machine carried five to eight other simulations, so CPU times compare
   only within a pair of rows.

   ==========================  ======================  ======================  ==========  =====
   Lever                       Sample 1                Sample 11 (2 below)     CPU (s)     Kept
   ==========================  ======================  ======================  ==========  =====
   trtol 3, chgtol 1e-16       18, 0.621, -12.763      16, 1.117, -1.070       341, 335
   trtol 7                     18, 0.621, -12.763      16, 1.117, -1.120       300, 305    yes
   chgtol 1e-15, trtol 7       18, 0.720, -12.763      16, 1.117, -1.120       178, 174    no
   untrimmed to 0.1 mV         18, 0.621, -12.763      20, 1.215, -21.996      271, 265
   untrimmed to 0.4 mV         18, 0.621, -12.688      20, 1.215, -22.072      260, 252    yes
   reltol 1e-3                 18, 0.621, -12.688      20, 1.264, -21.874      196, 196    no
   ==========================  ======================  ======================  ==========  =====

   ngspice lowers trtol from 7 to 1 for any XSPICE device; the bench had set it back to 3,
   because 7 stopped some runs before the charge tolerance was tightened. A charge tolerance of
   1e-15 C moved sample 1's trimmed figure by 0.1 mV. The untrimmed search ends within 0.4 mV
   after 11 trials instead of 0.1 mV after 13, which its sigma of 12 to 27 mV allows, and saves
   two of 38 cycles. A relative tolerance of 1e-3 took about a quarter off and kept samples 1
   and 2 within their resolutions, but on samples 6 and 9 it moved the trimmed figure from
   1.712 to 1.761 mV and from 0.867 to 0.767 mV, a whole step of the search, so 3e-4 stays.

   With the levers kept a sample takes about 4.3 CPU minutes at ff_hot under load, against the
   plan's 0.8. Most of it goes to the charge tolerance that keeps the decisions right.

CI without the project's Python
   With PATH=/usr/local/bin:/usr/bin:/bin, python3 is Debian's system Python, where `pip install
   matplotlib` is refused, so `.ci/run` could not give the datasheet's plot tests their module.
   `.ci/run` now installs Debian's python3-matplotlib when python3 is /usr/bin/python3 and takes
   matplotlib from PyPI otherwise. `make test` and `make rules` then passed under that PATH on a
   clean clone of commit 3279cf6.

Column slice layout
-------------------

The slice is drawn by layout/column_slice.tcl in Magic at 5.2 um, the pitch of two bit-cell
columns of 2.6 um that the wire-load estimates assumed, and 85.92 um tall (446.78 um2, the
figure column_slice.area_um2 of signoff's extraction). It is built from the bottom up: trim
drivers, trim legs, input pair, the rest of the sense amplifier, output latch and control logic,
data-line precharge and write driver, column mux and bit-line precharge. Supplies run on metal2
along the edges, vss on the left and vdd on the right, so neighbouring slices are placed
mirrored. doc/column_slice_layout.png shows it in three pieces, made by layout/plot_layout.py.

Matching. The amplifier is drawn as mirror images about the axis x = 2.6 um: side a (dl, na,
d) on the left and side b on the right, with the common source, the tail and the source
precharge on the axis. The input pair is one strip of eight 1.5 x 0.25 um fingers in the order
A A B B B B A A, so both devices share one centroid, with a shorted dummy on its own diffusion
at each end. The trim legs are four strips of 0.15 x 0.8 um units on each side, 33 units a side,
the rows of each side the mirror image of the other's. The latch pair is mirrored, and its
cross-coupling runs on two metal1 lines so that each side's crossing is the other's mirror
image turned over. dl, dlb, na, nb, d and d_b run on the same layers on both sides.

Checks. `signoff run signoff/column_slice.toml --only drc,lvs,pex` passed drc (the kit's
KLayout deck, one thread), lvs (141 devices a side) and pex on the slice of commit 4e36cf6.
The rule script (make rules) gave LU.b 7.18 um at worst against 20 um and M1.e 0.25 um against
0.22 um; the slice has no line wide enough for the other wide-line rules. On the redrawn
slice (1 um tail, src on metal3) make rules in CI of commit 4185fb3 gave the same: LU.b 7.180 um
at (2.600, 27.610) and M1.e 0.250 um at (1.320, 34.665), ten rules not measured. Once drawn, the slice
lost the estimated wire loads of its schematic. signoff/column_slice.toml simulates its
extraction (slice_write), and so does every bench of signoff/bukcal.toml (see Extracted slice in
the macro, below). The extraction holds 184 devices (fingers apart) and 488 capacitors.

Extracted wiring capacitance of the matched nets, in fF (pex of the slice, before the source
precharge device was added):

=========  ======  ======
Net        side a  side b
=========  ======  ======
dl, dlb    8.12    7.83
na, nb     12.07   12.15
d, d_b     2.83    2.83
q, q_b     2.14    2.28
=========  ======  ======

The remaining differences come from static nets beside them (vdd, vss, the write driver's
header and the fixed and half-step leg tracks). The schematic's estimates were 3 fF on dl and
1 fF on q, for a slice about 25 um tall.

Layout offset. The first drawn slice moved the amplifier's switch point by +7.9 mV against the
schematic (hand ngspice run at tt without mismatch, code 16, a 0.2 ns fire pulse from ideal
edges), mostly because the latch foot and the latch's own nets coupled into d and d_b by
amounts about 0.01 fF apart; the decision moves about 1 mV for every 0.005 fF of difference
between d and d_b. Fix: via stacks and bus branches drawn in mirror image, the latch crossing
kept in the middle and the n row held 0.4 um further off it. The same run then gave -3.8 mV on
the extraction against -2.3 mV on the schematic, about -1.6 mV from the layout.

A first DRC of the source precharge device failed M1.d, the minimum area of metal1, on its
source pad (0.066 um2). Fix: a 0.30 x 0.32 um pad.

Rule script blind under KLayout 0.30.8. Under the older KLayout module of the system Python,
the rule script lost every layer drawn as a single polygon, so a layout whose only N+ Activ box
had no tie passed with nothing measured. A region made straight from a layout's shape iterator
is only a view of that layout, which is freed once the file is read, and 0.30.8's merged() hands
the view on where there is nothing to merge. Fix: we copy each layer's shapes into a region of
their own, check the klayout module on a known layout before each run, and exit 2 where N+
Activ has no tie or no rule found anything to measure. On the slice each of the three Pythons
with klayout now gives LU.b 7.180 um and M1.e 0.250 um.

Extracted slice in the macro
   With the extracted slice of commit 0b21ec8 in the access bench at tt, every read gave 0x00
   and dout never rose. The control drove fire through one x4 inverter, and the slice's
   extraction takes 17.1 fF a slice from fire against 6.9 fF for its schematic
   (benches/slice_loads.py, one slice at tt, 0.5 um tail): the fire bus and its mirror branch
   run on metal3 beside isolate_b (3.8 fF) and hold_b (2.1 fF). With eight slices and the 10 fF
   wire that was 147 fF, and the 0.3 ns pulse peaked at 0.74 V at the control's output, so the
   amplifiers' hold latch never set and the isolation switch never opened. Four x4 outputs in
   parallel brought the pulse to 1.13 V, and the reads of address 0 then gave 0x7f where 0x00
   was written: the seven bits with a full split read 1, and bit 7, whose cell is the
   4-sigma-weak one and splits less, read 0. Address 30 read right.

   Cause, from the same run with the amplifier's nodes saved (bit 0, first read of address 0):
   dl falls from 1.30 to 0.93 V in the 0.2 ns before fire while na is held only by its 0.3 um
   pull-up, and through the pair's gate-drain capacitance it leaves na 25 mV below nb when fire
   rises. The extraction puts about 10 fF of wiring on each of na and nb, 6.7 fF of it to src,
   whose metal2 line on the axis ran 0.21 um from their tracks through the legs and the pair,
   and 14 to 19 fF on src. With the same 0.5 um tail, na fell only to about 1.07 V by the end of the
   pulse where the schematic's fell to 0.90 V, so the pair undid the 25 mV only as the pulse
   ended and the latch took the wrong side. The pull-ups also let go late, 0.25 ns into the
   pulse, because hold_b's NOR (two 0.6 um PMOS in series) now drives 11 fF, 7 fF of it wiring.

   Tried on the extracted netlist with sizes edited in the run's deck (the circuit of the
   control in the deck for the pulse length), the read run to 45 ns; the figure is d minus d_b
   0.1 ns after fire falls, positive being the right decision. The schematic slice in the same
   deck gives +100 mV.

   =====================================================================  ======
   Change (all with the four fire drivers)                                mV
   =====================================================================  ======
   none                                                                   -3
   hold_b's NOR PMOS 1.8 um, the set NOR's fire NMOS 0.6 um               -2
   the na-src and nb-src wiring left out                                  +30
   both of the above                                                      +40
   (D) src on metal3 on the axis, drawn (na-src 3.3 fF)                   +4
   D, hold_b's NOR PMOS 1.5 um                                            +6
   D, hold_b's NOR PMOS 1.5 um, set NOR's fire NMOS 0.6 um (E)            +6
   E, na's and nb's pull-ups 1 um (F)                                     +17
   E, na's and nb's pull-ups 2 um                                         +20
   F, d's and d_b's pull-ups 1 um too                                     +18
   D, a 3 um MOS capacitor from dl to nb and from dlb to na               +11
   F, the same capacitors                                                 +19
   F, fire pulse about 70 ps longer (20 fF on the pulse chain's output)   +80
   F, fire pulse longer still (40 fF): na and nb reach 0.7 V, d 0.71 V    +181
   F, tail 1 um                                                           +116
   F, tail 1 um and the 70 ps longer pulse: na and nb reach 0.48 V        +117
   D, tail 1 um                                                           +93
   D, tail 1 um, hold_b's NOR PMOS 1.5 um                                 +102
   D, tail 1 um, na's and nb's pull-ups 1 um                              +101
   =====================================================================  ======

   Fix: src on metal3 on the axis (na-src 3.3 fF a side), the tail 1 um wide, which gives the
   drawn wiring the schematic's fall of na (to 0.85 V) and margin (+93 against +100 mV), and
   four x4 outputs driving fire, whose load is now 20 fF a slice, 171 fF in all. The longer
   pulse was not taken: it works by bringing na and nb further down, toward the region where the
   latch's own offset decides. drc and lvs pass on the slice with the 1 um tail.

   The access bench with the extracted slice (signoff sim signoff/bukcal.toml access
   --samples 0, the tree of commit e0e151c, five corners) then read every word right at every
   corner: read access 1.703 ns at tt and 2.896 ns at ss_cold, write 0.156 and 0.248 ns, the
   weak cell's split 303 and 246 mV, read energy 3.38 pJ at tt. The offset bench at tt without
   mismatch on the same tree calibrated to code 16, trimmed 0.173 mV, untrimmed -0.174 mV.

   The offset bench's stand-in loads for the other seven slices now follow the view, both from
   benches/slice_loads.py with the 1 um tail: 61, 22, 20, 21, 26, 63, 141, 31 and 8.6 fF for the
   extraction and 37, 10, 9.8, 10, 9.8, 44, 69, 15 and 6.3 fF for the schematic, on
   precharge_b, select0, select0_b, select1, select1_b, write_enable, fire, latch and calibrate.
   The bench's first figures for the schematic (58, 16, 16, 16, 16, 45, 37, 15 and 6 fF) came
   from the read sequence; the script steps each input alone.

   The offset of one amplifier without mismatch moved between the views (offset bench at tt, on
   the tree of commit 0b21ec8, 0.5 um tail, one fire driver): the schematic calibrated to code
   16, trimmed 1.513 mV, untrimmed -1.472 mV; the extraction to code 14, trimmed 1.414 mV,
   untrimmed +1.973 mV. Those offset runs did fire: the bench had one slice and 37 fF of
   stand-in load on fire, not the 120 fF of seven extracted slices. With the 1 um tail and the
   four fire drivers the views give, at tt without mismatch: the schematic code 16, trimmed
   2.406 mV, untrimmed -2.420 mV (`--schematic` on the tree of commit 4185fb3); the extraction
   code 16, trimmed 0.173 mV, untrimmed -0.174 mV (tree of commit e0e151c, the same circuit
   with the bench's earlier 1 ns ramp and no shunts). The access bench at tt gives 1.591 ns,
   0.138 ns, 3.01 pJ and 362 mV on the schematic (`--schematic`, tree of commit 4185fb3) and
   1.703 ns, 0.156 ns, 3.38 pJ and 303 mV on the extraction (CI of commit 4185fb3).

   A sample's seed does not seem to draw the same mismatch in both views, which fits the
   extraction listing its devices in another order (not checked device by device). tt samples 1 and 2 gave
   untrimmed offsets of +1.771 and -14.000 mV on the schematic (`--schematic --samples 2`,
   tree of commit 4185fb3) and -15.746 and -18.989 mV on the extraction (CI of commit 4185fb3),
   while the spreads agree (sigma 11.2 mV of two samples against 11.7 mV of twelve). Offsets
   of one draw can therefore be compared between the views only without mismatch.

Simulation economy
------------------

Each lever below was tried on one bench at tt, one thread a run, and kept only where the bench's
figures stayed within its own resolution. CPU times are from the runs' own reports while about
nine other simulations shared the machine's 8 cores, so they compare only within one line of
the table.

Offset bench spent a third of its time on idle latches
   The bench simulated the whole control, whose thirteen address and data latches and two
   predecoders sit idle in it. The control is now two subcircuits, control_timing (clock, the
   cen, we and cal latches, sense timing, precharge, select) and control_inputs (address and data
   latches, predecode), and the offset bench simulates control_timing alone, with the latches'
   load on hold in their place (2.9 fC per latch over the swing at tt, 32 fF for thirteen).
   Without mismatch at tt both versions gave code 16, trimmed 1.018 mV and untrimmed -1.023 mV,
   in 391.9 s of CPU before and 285.4 s after (signoff sim of the offset bench, --samples 0).

Offset bench tolerance
   With the split control, samples 1 and 2 at tt (signoff sim, --samples 2) gave these figures.

   ==================  ============  ============  ============
   Setting             sample 1      sample 2      CPU a sample
   ==================  ============  ============  ============
   reltol 1e-4         code 16,      code 18,      259 to 268 s
                       2.059 and     1.860 and
                       -2.021 mV     -7.312 mV
   KLU, reltol 3e-4    code 16,      code 17,      151 to 153 s
                       2.059 and     1.563 and
                       -2.021 mV     -7.261 mV
   KLU, reltol 1e-3    code 16,      code 18,      116 to 133 s
                       1.912 and     1.811 and
                       -1.971 mV     -7.411 mV
   ==================  ============  ============  ============

   The figures are the engine's code, trimmed_mv and untrimmed_mv. 1e-3 moved a trimmed figure
   by 0.15 mV, more than the 0.1 mV resolution, and was dropped. With 3e-4 every bisection
   stayed within 0.05 mV, but in sample 2 the engine ended on code 17 instead of 18. That sample
   sits on a near tie: the read offsets at codes 17 and 18 are 1.56 and 1.86 mV on either side
   of zero, so the calibration decision between them is within about 0.15 mV of its threshold.
   KLU with 3e-4 is kept.

Offset bench stopped on the extracted slice
   In CI of commit e0e151c, 6 of the 60 offset samples stopped with "timestep too small": two
   at 0.32 ns in the supply ramp (sf_cold samples 9 and 11) and four in the runs between trials
   that end at 233 to 383 ns (ss_cold 5, ff_hot 10, fs_hot 4, sf_cold 1). sf_cold 9
   stopped again when run alone with the same settings. The extraction adds nodes that only femtofarad couplings and
   off devices hold, such as the midpoints of the NOR gates' series PMOS. Tried on the failing
   samples, one run each: the engine's trtol of 1 instead of 3 (sf_cold 11 still stopped, and
   the others took about 20% more CPU); 2 (sf_cold 9 stopped); a 3 ns supply ramp (sf_cold 11
   ran); supplies at vdd from time 0 (the three tried ran, but with the shunts below as well
   ff_hot 10 stopped in its operating point); 1 Gohm from every node to ground
   (.options rshunt=1e9), with which all six ran, at 169 to 193 s of CPU. The shunts are kept:
   their time constant on the integration nodes is about 15 us against a 10 ns cycle. They moved
   sf_cold sample 3 from 4.540 to 4.688 mV and left tt sample 10 at 3.547 mV. In the next CI
   (commit 3557de2, stopped after its offset samples), sf_cold sample 4, which had run before,
   stopped 0.32 ns into the ramp with the shunts. A 3 ns ramp let sf_cold samples 4, 9 and 11
   through the ramp with and without the shunts, and so did supplies at vdd from time 0 (one
   run each, stopped after 23 ns). The 3 ns ramp is kept with the shunts; the first clock edge
   comes at 5 ns, with the engine in reset. The CI after that (commit e33145f, stopped after 38
   of the offset samples) lost ff_hot sample 1 the same way at 206 ns, a sample that had run in
   both earlier CIs. Each setting lets through the samples that another stopped and stops about
   one in ten others, so the bench now runs a sample that stops with "timestep too small" again
   from the start under the next of three settings (KLU at 3e-4; reltol 1e-4 without KLU; KLU
   at 1e-4, all with the shunts), and prints its figures only from a run that ended. Any other
   failure, or a stop under the last setting, still fails the sample. The figures of such a
   sample come from a slower setting; CI's logs say which ("runs again from the start").
   In CI of commit 4185fb3 all 60 samples ended, ff_hot 1 and 11 under the second setting, but
   signoff voids a run whose output shows an ngspice stop, so it counted those two as giving no
   value and offset_trimmed as an error. The bench keeps printing the stop: the rerun's
   figures are for reading, and the row stays pending until no sample stops. The cause was
   found later in the latch's near-balanced decisions, and the settings and the rerun were
   replaced by one setting (Offset bench stopped in near-balanced decisions, above).

Access bench tolerance and solver
   reltol 1e-3 moved read_access_ns from 1.6153 to 1.658 ns, write_ns from 0.1390 to 0.1545 ns
   and read_energy_pj from 2.6975 to 2.7338 pJ, so the access bench keeps 1e-4. KLU gave every
   figure unchanged to the printed digit (signoff sim of the access bench at tt, run of commit
   4f10741 with `.options klu`), so it is kept. Its CPU time, 483.6 s, was taken under load and
   can't be set against the 457 s of the unloaded run without KLU.

   On the extracted slice, reltol 3e-4 with KLU (CI's access deck of commit 4185fb3 at tt, rerun
   by hand) gave read_access_ns 1.7226 against 1.7034 ns, write_ns 0.1579 against 0.1560 ns,
   read_energy_pj 3.3973 against 3.3803 pJ and weak_split_mv 304.4 against 303.1 mV, in 264 s of
   CPU against CI's 401 s (both on a shared machine). The 19 ps on read access is more than the
   figure's resolution, so the bench keeps 1e-4.

March levers gave nothing clear
   Three marches at tt ran side by side from commit 4f10741, each with one lever: KLU, xtrtol
   raised from 3 to 7 (possible now that the march has no supply ramp), and no 0.1 ns cap on
   the time step. All three met (every code 16, 36 words, 0 errors, no unknown engine output),
   in 2490, 2333 and 2538 s of CPU, against 2221 to 2376 s for the five unchanged marches of the
   clean-clone CI run of commit ec0a257, which also shared the machine. None of the three stands
   out of the noise of a shared machine, so the march deck is unchanged. Its cost is the macro's
   roughly 3,000 transistors over 86 cycles that the specification's pattern needs, about 28 s
   of CPU a cycle.

March solver and step cap
   The march's CPU was traced on a short march: the tt deck of CI of commit 4185fb3 (extracted
   slice), run by hand with its cycle plan cut to reset, calibration, writes of words 0 to 3 and
   their reads (21 edges, 220 ns), and with `rusage all` in place of `rusage time`. Point and
   iteration counts do not depend on the machine's load. CPU times (ngspice's user time for the
   whole run) were taken while five to seven other simulations shared the 8 cores, and two runs
   that did exactly the same work (same points and iterations) took 366 and 327 s, so only
   differences well above 10% count.

   The window took 546 s of analysis, 462 s of them in the transient and the rest in the
   operating point with gmin stepping. The transient made 17,777 Newton iterations for 4,241
   accepted and 870 rejected points. An iteration cost 20.1 ms of device load (3,820 PSP
   transistors, about 5.3 us each), 4.2 ms of Sparse factorisation and 0.8 ms of solve, which
   is why the march costs about twice what 3,000 transistors at 4.6 us would suggest. Points
   at the 0.1 ns cap were 38% of the accepted points, but they converge in about two
   iterations. With the engine replaced by fixed outputs at code 16 (a diagnostic only, trtol
   set to 3 by hand) the load per iteration was the same, 20.3 ms, and the window took 3,918
   points. d_cosim and the bridges therefore cost points, not time per point. Most of the
   difference comes from the amplifiers firing in every other calibration cycle, and about 8
   points a cycle from the bridges' events.

   Each lever was run once on that window. The shift columns give the move of the engine's done
   edge and the largest move of any of the window's 24 dout crossings, against the first row,
   which is the deck as CI ran it.

   ==============================  ========  ========  ==========  =====  =========  ==========
   Setting                         Accepted  Rejected  Iterations  CPU s  done (ps)  dout (ps)
   ==============================  ========  ========  ==========  =====  =========  ==========
   Sparse, 0.1 ns cap, xtrtol 3    4,241     870       17,777      549    reference  reference
   KLU                             4,241     870       17,777      439    0.0        0.0
   0.25 ns cap                     3,317     897       16,145      516    0.0        0.1
   no cap (0.5 ns print step)      3,041     894       15,439      541    0.0        0.1
   xtrtol 7                        3,420     400       13,638      419    +5.9       21.6
   KLU, xtrtol 5                   3,700     551       15,169      367    -5.3       8.3
   KLU, no cap                     3,041     894       15,439      366    0.0        0.1
   KLU, no cap, abstol 1e-11       3,041     894       15,424      366    0.0        0.1
   KLU, no cap, vntol 1e-5         3,051     898       15,287      324    0.0        see below
   KLU, no cap, maxord 3           3,041     894       15,439      327    0.0        0.1
   KLU, no cap, xtrtol 5           2,480     556       12,767      293    -5.4       8.4
   ==============================  ========  ========  ==========  =====  =========  ==========

   KLU gives the same points and iterations and cuts factorisation from 4.2 to 0.8 ms an
   iteration, and the operating point from about 84 to 26 s. Without the 0.1 ns cap ngspice
   steps at up to the 0.5 ns print step. That removes 28% of the points but only 13% of the
   iterations, because the longer steps need more iterations each. With Sparse the uncapped
   run's CPU did not drop, which can't be told apart from the machine's load. A wider trtol
   cuts the rejected points, but it moved the done edge by 5 to 6 ps, so xtrtol stays at 3.
   vntol 1e-5 saved 1% of the iterations and changed one calibration decision (every amplifier
   output rose once more at 41.9 ns, although the codes still ended at 16). abstol 1e-11 and
   maxord 3 changed nothing. KLU without the cap is kept. Edge alignment of the bench's inputs
   was not tried, since it would change the setup time the bench applies.

   The kept deck (commit c94a9be) was run whole with signoff sim at tt and ss_cold, on the
   extracted slice, while other simulations shared the machine. Both corners kept every code at
   16, 0 errors, 36 words and no unknown engine output.

   ========  ================  ======  ======  =========
   Corner    Run               Points  CPU s   done (ns)
   ========  ================  ======  ======  =========
   tt        CI of 4185fb3     18,456  2,341   130.259
   tt        commit c94a9be    14,116  1,691   130.259
   ss_cold   CI of 4185fb3     17,639  2,365   130.325
   ss_cold   commit c94a9be    14,237  1,751   130.325
   ========  ================  ======  ======  =========

   The done edge moved by less than 0.01 ps at both corners. Of the 152 dout crossings after
   calibration, none moved by more than 0.7 ps at tt and 1.7 ps at ss_cold. One amplifier
   output edge during calibration (63.17 ns at ss_cold, all eight bits together) moved by
   12 ps. At 28 to 29 CPU-minutes a corner the march still takes more than 25 minutes.

   xtrtol 5 on top of the kept deck is the next step down, not taken. The whole march at tt
   with it (CI's tt deck of commit 4185fb3 with KLU, no cap and xtrtol 5, run by hand) took
   11,466 accepted and 2,970 rejected points, 61,696 iterations and 1,307 s of CPU, kept every
   code at 16, 0 errors and 36 words, and moved the done edge from 130.259 to 130.254 ns and
   dout crossings by up to 9.7 ps. It was not run at any other corner.

Offset bench CPU a sample
   In CI of commit 292e5e8 an offset sample took 265 to 352 s of CPU, 308.7 CPU-min for the 60
   samples, against the plan's 0.8 CPU-min a sample. Unless said otherwise, every run below is a
   hand run of the bench on the header and extracted netlist of one sample of that CI, with
   ngspice's `rusage all` after each stop. Accepted points and Newton iterations do not depend
   on the machine's load. CPU times were taken while five to eight other simulations shared the
   8 cores, so they compare only roughly.

   Where the time goes. The deck holds 612 MOS transistors and 2,178 equations.

   ================================================  ===========  ==========================
   Part of the deck                                  Transistors  Other devices
   ================================================  ===========  ==========================
   two columns of 16 cells                           192
   column slice, extracted                           184          485 capacitors
   control_timing                                    182          13 wire loads
   engine's output buffers, tie and low driver       36           3 XSPICE devices
   bench drivers and the dout load's gate            18           19 capacitors, 8 sources
   ================================================  ===========  ==========================

   Device evaluation took 274 of the 308 s of analysis at tt, so the cost is points and
   iterations. The bench of commit e824828 (37 cycles, every step at 1e-16 C) gave these counts.
   The parts of a cycle are counted from its clock source edge, as the mean of the cycles after
   the reset. Fire rose about 0.65, 0.9 and 1.45 ns after that edge at ff_hot, tt and ss_cold.

   ==============================================  ============  ============  ============
   Part of the run                                 tt 1          ff_hot 1      ss_cold 1
   ==============================================  ============  ============  ============
   supply ramp and two reset cycles, points        891           833           924
   calibration cycle, points                       576           543           632
   calibration cycle, iterations                   2,528         2,316         2,843
   trial cycle, points                             731           677           796
   trial cycle, iterations                         3,282         2,896         3,592
   in a cycle, from the clock edge to fire         224           208           243
   in a cycle, from fire to 4.5 ns                 122           112           139
   in a cycle, the clock's low half                318           298           342
   whole run, accepted points                      24,761        23,059        26,994
   whole run, rejected points                      10,335        8,652         11,107
   whole run, iterations                           110,367       98,419        121,567
   CPU (s)                                         311.1         274.5         367.1
   ==============================================  ============  ============  ============

   The parts of a cycle where nothing switches take about 20 points, so a shorter period of the
   search cycles would save little. The clock's low half, where the precharge restores the
   amplifier and the bitlines, takes 48% of the points. At ngspice's default charge tolerance
   throughout, tt sample 1 took 43,108 iterations and ran to its end, but its trimmed figure
   moved from 0.422 to 0.621 mV, and ff_hot sample 1's from 1.563 to 1.267 mV.

   Levers, one at a time, at ff_hot first. Rows 2 to 5 each add their change to the row above,
   row 6 is the combination kept, and rows 7 and 8 each add theirs to row 6. The figures are the
   engine's code, trimmed_mv and untrimmed_mv, and the iterations and CPU times those of samples 1
   and 11.

   ==  =======================================  =================  =================  ==============  ============  ====
   #   Lever                                    ff_hot 1           ff_hot 11          Iterations      CPU (s)       Kept
   ==  =======================================  =================  =================  ==============  ============  ====
   1   none, bench of commit e824828            11, 1.563, 29.494  17, 0.968, -7.888  98,419, 97,268  274.5, 284.6
   2   1e-16 C only from 0.5 ns before each     11, 1.563, 29.494  17, 0.968, -7.889  70,759, 69,771  186.0, 183.2  yes
       clock edge to 4.5 ns after, the
       default 1e-14 C elsewhere
   3   the window opens 0.25 ns before fire     11, 1.562, 29.495  17, 0.967, -7.888  57,392, 56,942  177.6, 162.8  no
   4   windows only in cycles that fire         11, 1.562, 29.495  17, 0.967, -7.888  55,901, 55,503  153.6, 148.6  yes
   5   bisection from the bracket's middle      11, 1.571, 29.492  17, 0.974, -7.897  49,180, 48,433  143.4, 134.7  yes
   6   2, 4 and 5 with the supply ramp at       11, 1.572, 29.477  17, 0.971, -7.900  59,654, 58,535  148.9, 174.6  yes
       1e-16 C (commit 2d85a0d)
   7   relative tolerance 1e-3 outside the      11, 1.569, 29.485  not run            53,800          151.9         no
       windows
   8   untrimmed search from 25.6 mV about      11, 1.572, 29.658  17, 0.971, -7.873  52,888, 52,465  155.3, 136.1  yes
       its predicted offset (commit 44776ab)
   ==  =======================================  =================  =================  ==============  ============  ====

   ss_cold sample 12 showed what ff_hot did not. Its figures under the same levers follow, with
   the instant at which the calibration fire of edge 11 rose after the clock pin.

   ===========================================  ===================  =========  ==========  =======
   Lever (rows above)                           Figures              Fire (ns)  Iterations  CPU (s)
   ===========================================  ===================  =========  ==========  =======
   1                                            30, 4.490, -91.125   1.379      121,859     351.3
   3 and 4, ramp at 1e-16 C, bisection of 1     30, 5.334, -91.724   1.396      62,144      183.5
   5 alone, 1e-16 C throughout                  30, 4.490, -91.126   1.379      107,166     319.9
   2, 4 and the ramp, bisection of 1            30, 4.490, -91.125   1.379      80,874      255.6
   6                                            30, 4.491, -91.126   1.379      69,750      222.2
   7                                            30, 4.492, -90.927   1.379      63,566      170.0
   7 and 8                                      30, 4.492, -90.797   1.379      not kept    159.6
   8                                            30, 4.491, -90.991   1.379      62,653      174.4
   ===========================================  ===================  =========  ==========  =======

   A cycle that fires needs the tight tolerance from its clock edge on, and not only from fire.
   The control times fire from the clock edge, and with the window opening 0.25 ns before fire
   the calibration fire came 17 ps late at ss_cold, which the amplifier turned into 0.84 mV of
   trimmed offset. With the new bisection as well, the figure was 5.374 mV. ff_hot's fire moved
   by 2 ps and kept its figures.

   The supply ramp was at first at the default charge tolerance too. ff_hot sample 6 then
   stopped with "timestep too small" 1.22 ns into the ramp (hand run of row 5). With the ramp at
   1e-16 C it ran to its end. The whole CI of commit 292e5e8 had run its ramps at 1e-16 C
   without a stop.

   The bisection tries the middle of the bracket first and its ends only where every decision
   went one way. It halves the bracket between the measured splits of the last 1 and the last 0
   rather than between the requests, since the first requests miss their split by up to 2 mV
   until the source's gain is fitted. The trimmed search takes 9 trials instead of 11 and the
   untrimmed one 10 instead of 12. With every step at 1e-16 C, ss_cold sample 12 gave 4.490 mV
   with either bisection, so the order of the trials does not move its figure. A sample whose
   bracket holds no flip now spends the bisection's trials before its ends show it. ss_cold
   sample 6, which reads 0 at every split in both brackets, ran 37 cycles on the tree of commit
   2d85a0d against 18 in CI, and 34 with rows 7 and 8, and gave no figure, as before.

   A relative tolerance of 1e-3 outside the windows bears only on the precharge and on the
   cycles that do not fire, and took 10% of the iterations off. It kept every figure within its
   resolution on the samples run, but at ss_cold sample 12 the untrimmed flip moved from between
   -91.225 and -91.025 mV to between -91.026 and -90.828 mV, and with row 8 to between -90.896
   and -90.698 mV, clear of the bracket of row 1. It is not kept.

   The untrimmed search starts on 25.6 mV about the offset that the code and the trimmed figure
   predict at 5.6 mV a code, and goes on over the rest of the 102.2 mV bracket only where the
   flip lies outside. In CI of commit 292e5e8 the step was 5.3 to 5.8 mV a code at the five
   corners and no untrimmed figure lay more than 6.4 mV from that line. Where the prediction
   holds it takes 7 trials instead of 10. Its figures differ from those of row 6 by up to
   0.18 mV and from those of row 1 by up to 0.17 mV, within the 0.4 mV resolution, and in each
   of the five samples run its last bracket overlaps that of row 1 (ff_hot sample 1 between
   29.556 and 29.760 mV against 29.392 and 29.597 mV).

   Checks at other corners and samples. The Before column is the bench of commit e824828, or
   CI of commit 292e5e8 where marked, whose trimmed search was the same and whose untrimmed
   bracket was 51.1 mV.

   ==========  ======================  =================  =================  ==========  ============  ========
   Sample      Before                  Commit 2d85a0d     Row 8              CPU before  CPU 2d85a0d   CPU row 8
   ==========  ======================  =================  =================  ==========  ============  ========
   tt 1        12, 0.422, 23.657       12, 0.410, 23.664  12, 0.410, 23.693  311.1       183.4         147.0
   ss_cold 1   11, 0.273, 27.648       11, 0.253, 27.651  11, 0.253, 27.752  367.1       186.1         184.1
   ss_cold 6   0, no figures (CI)      0, no figures      0, no figures      148.4 (CI)  214.4         184.7
   ff_hot 6    11, 1.860, 26.258 (CI)  11, 1.888, 26.279  not run            289.1 (CI)  159.1
   sf_cold 1   12, 2.654, 21.259 (CI)  12, 2.646, 21.263  not run            324.0 (CI)  199.7
   fs_hot 1    11, 1.316, 29.444 (CI)  11, 1.308, 29.449  not run            264.7 (CI)  197.3
   ==========  ======================  =================  =================  ==========  ============  ========

   The ss_cold sample 6 run of row 8 also had row 7's tolerance, which does not bear on a
   sample without a flip.

   Without mismatch, `signoff sim signoff/bukcal.toml offset --corner tt --samples 0` at commit
   44776ab (extracted slice) gave code 16, trimmed 0.212 mV and untrimmed -0.313 mV in 30 cycles
   and 171.2 s of CPU. The bench of commit e824828, run by hand on that run's header and
   netlist, gave code 16, 0.223 and -0.300 mV in 37 cycles and 359.3 s, and the last brackets
   of the two overlap for both figures.

   Not kept or not tried. The trapezoidal method in the bench's options, over the gear method
   of signoff's header, on row 6 cut the iterations of ff_hot sample 1 to 43,371 and of ss_cold
   sample 12 to 53,174, but moved their trimmed figures from 1.572 to 1.528 mV and from 4.491 to
   4.250 mV, so it was not kept. ngspice sets its largest step only from the .tran line, so a
   bounded step can't be limited to the latch's decision, and a cap over the whole run costs
   points everywhere. It was not tried. trtol stays at 7 and was not tried. Fewer saved nodes
   were not tried either, since device evaluation is 89% of the analysis and the bench saves 15
   nodes. The calibration takes its ten cycles from the engine's RTL, and of the 11 cycles up to
   done only the six that fire now run at the tight tolerance.

   Where it stands. With rows 6 and 8 a sample takes 30 cycles and about 53,000 iterations at
   ff_hot and 63,000 at ss_cold, against 98,000 and 122,000, which is 46 to 49% fewer. At the
   2.8 and 3.0 ms of CPU an iteration of the first runs of row 1, that is about 2.5 to 3.2
   CPU-min a sample, still three to four times the plan's 0.8. What remains is mostly the tight
   tolerance through the clock's high half of the 23 cycles that fire, from the clock edge on,
   since the control's timing of fire needs it as much as the latch's decision.

   A hand run from a copy of the tree under a folder whose name held a capital letter failed
   with done low. ngspice lowercases the deck, and with it the path to the engine's .vvp in
   sim_args, so d_cosim ran with no engine. The project's own folders are lowercase.

March and access bench integration
   CI of commit 292e5e8 (extracted slice) took 1,558 s of CPU for the march at ss_cold, over the
   specification's 25 minutes for one run, and 412 to 482 s for each access run. The levers
   below were run by hand on CI's run decks of that commit, one corner a run, with the settings
   of the row in place of the deck's and `rusage all` for the counts. Two of these runs went at a
   time while up to six other simulations shared the 8 cores, so a CPU time compares only
   with the same corner's other rows, and the CI rows ran under CI's own load. Point and
   iteration counts do not depend on the load. CI's logs give the CPU only.

   March. Its figures are every code, errors, words_read, unknown_outputs and the done time,
   whose resolution is the 0.5 ns print step. Iterations include the operating point's.

   =======  ==========================  ========  ========  ==========  =====  =========
   Corner   Setting                     Accepted  Rejected  Iterations  CPU s  done (ns)
   =======  ==========================  ========  ========  ==========  =====  =========
   ss_cold  Gear, xtrtol 3 (CI's deck)  13,524    3,726     72,250      1,506  130.323
   ss_cold  Gear, xtrtol 5              11,144    2,763     62,447      1,301  130.310
   ss_cold  trapezoidal, xtrtol 5       8,125     1,783     50,830      1,137  130.340
   tt       CI, Gear, xtrtol 3                                          1,518  130.259
   tt       Gear, xtrtol 5              11,269    2,530     59,373      1,364  130.254
   tt       trapezoidal, xtrtol 5       8,452     1,716     48,631      1,060  130.265
   ff_hot   CI, Gear, xtrtol 3                                          1,463  130.227
   ff_hot   trapezoidal, xtrtol 5       8,577     1,700     47,508      1,081  130.241
   sf_cold  CI, Gear, xtrtol 3                                          1,516  130.294
   sf_cold  trapezoidal, xtrtol 5       8,269     1,649     48,417      1,091  130.315
   fs_hot   CI, Gear, xtrtol 3                                          1,421  130.277
   fs_hot   trapezoidal, xtrtol 5       7,910     1,387     45,192      1,045  130.314
   =======  ==========================  ========  ========  ==========  =====  =========

   Every run kept all eight codes at 16, 0 errors, 36 words and no unknown engine output, and
   none stopped. xtrtol 5 took 14% of the iterations off at ss_cold, and
   the trapezoidal rule another 19%: at second order its error coefficient is 1/12 against 2/9
   for Gear, so the same tolerance allows steps about 1.6 times as long. Both are kept. The
   march now takes 1,045 to 1,137 s a corner (17.4 to 19.0 minutes) against CI's 1,421 to
   1,558 s, and the done time moved by 6 to 37 ps, well within the print step. The march prints
   no timing and checks its reads 9 ns after the edge. A comparison of the runs' dout waveforms,
   made by hand, found the read edges after calibration moved by up to 66 ps at ss_cold with
   trtol 5 alone and up to 81 ps with both levers (40 ps at tt), so the march's waveforms are
   no source for access times. During calibration the amplifier outputs' edges moved by up to
   0.23 ns at ss_cold, with the same number of edges and the same final codes.

   Not changed on the march: the deck saves only the 94 vectors its post reads, and the run
   stops 1 ns after the last read is checked at 859 ns. The reset and calibration edges are the
   engine's sequence in the cycle plan. Each edge of a bench source sets two breakpoints, after
   which ngspice restarts at first order with a short step, but the clock and input edges make
   the cycles; the one input change that carries nothing, din falling at 817 ns in a read
   cycle, was left in. noopiter (below) was not run on the march.

   Access bench. read_access_ns and write_ns are taken to resolve 5 ps: in CI's run at ss_cold
   the reads at edges 5 and 7, the same change of the same words from the same state, gave
   2.752 and 2.756 ns, and the points around the dout crossings lie 17 to 26 ps apart.
   read_energy_pj is held to 0.01 pJ. The split is weak_split_mv.

   =======  ========================  ==========  =========  ==========  =======  ==========  =====
   Corner   Setting                   Iterations  read (ns)  write (ns)  pJ       split (mV)  CPU s
   =======  ========================  ==========  =========  ==========  =======  ==========  =====
   ss_cold  Gear (CI's deck)          17,676      2.75633    0.25023     2.44252  182.3       390
   ss_cold  reltol 3e-4, trtol 2.333  17,328      2.75231    0.25019     2.44214  182.3       382
   ss_cold  trapezoidal               12,432      2.75643    0.25302     2.44201  180.8       270
   ss_cold  trapezoidal, noopiter     12,331      2.75643    0.25302     2.44201  180.8       303
   tt       CI, Gear                              1.62755    0.15669     2.93055  231.7       449
   tt       trapezoidal               12,058      1.62553    0.15942     2.93148  233.3       292
   tt       trapezoidal, noopiter     11,957      1.62553    0.15942     2.93148  233.3       285
   ff_hot   CI, Gear                              1.13515    0.11894     3.55804  260.6       413
   ff_hot   trapezoidal, noopiter     11,463      1.13502    0.11901     3.56162  261.1       248
   fs_hot   CI, Gear                              2.09562    0.19124     2.36392  214.9       425
   fs_hot   trapezoidal, noopiter     11,473      2.09693    0.19252     2.36227  215.2       268
   sf_cold  CI, Gear                              2.08248    0.22381     2.43193  177.7       456
   sf_cold  trapezoidal, noopiter     11,860      2.08495    0.22686     2.42842  176.6       292
   =======  ========================  ==========  =========  ==========  =======  ==========  =====

   With reltol 3e-4 and trtol 2.333 the truncation-error test is the same as with reltol 1e-4
   and the default trtol of 7, and only Newton's tolerance is looser. It saved 2% of the
   iterations, so the bench is bound by the truncation error, and it moved read access by 4 ps;
   not kept. The trapezoidal rule took 30% of the iterations off at ss_cold, and at ss_cold and
   tt moved read_access_ns by 0.1 and 2.0 ps, write_ns by 2.8 and 2.7 ps and read_energy_pj by
   under 0.001 pJ; it is kept. The fastest of the four timed reads at ss_cold moved by 11 ps (2.640 to
   2.629 ns), but the figure is the slowest. The operating point's plain Newton start fails
   and cost 101 of its 323 iterations at ss_cold; with noopiter the run goes straight to gmin
   stepping and gave every figure to the last printed digit at ss_cold and tt, so it is kept.
   Its run at ss_cold did the same 12,109 transient iterations in 276 s against 231 s, from the
   machine's load.

   At the other three corners the kept deck read every word right, moved read_access_ns by 2.5
   ps at most and read_energy_pj by 0.004 pJ at most, and made the write 0.06 to 3.0 ps slower
   against CI's runs. The write is slower with the trapezoidal rule at every corner, by up to
   1.7%, within the 5 ps taken as its resolution.
   The access runs now take 248 to 303 s on a shared machine, against 390 s for the unchanged
   deck beside them at ss_cold, still over the plan's target of 3 minutes.

   The decks that `signoff sim` writes from commit 4ba0364 differ from the hand-run ones only in
   `rusage time`, with the same extraction of the slice. Its access run at ss_cold gave the
   figures of the last ss_cold row to the printed digit, in 296 s of CPU, and its march at
   ss_cold gave every code at 16, 0 errors, 36 words, no unknown output and done at 130.340 ns,
   as the hand run, in 1,092 s.

Model bench CPU
   The model bench took 324.6 s of CPU at tt (`signoff sim signoff/bukcal.toml model --corner
   tt`, tree of commit a364363) against the plan's 5 CPU minutes a corner: bit cell 0.9 s,
   slices without mismatch 114.3 s (65.4 s of searches, 48.8 s of two timed reads), slices with
   mismatch 99.6 s, .noise 1.5 s, macro read 98.0 s, Icarus 10.2 s. Three changes took it to
   239.0 s at tt (the same command on the next commit): bit cell 1.0 s, searches without
   mismatch 52.6 s, timed reads 16.7 s, searches with mismatch 85.2 s, .noise 1.4 s, macro read
   71.8 s, Icarus 10.2 s.

   - The timed reads ran all eight nominal copies at the tight settings. The read copy now runs
     alone on its control, whose seven empty places carry the other slices' lumped loads as in
     the offset bench, with one loose read first to set dout. Fire came 18 ps later (0.833 to
     0.851 ns after the clock pin), dout 13 and 12 ps later after fire (0.727 to 0.740 ns rising,
     0.785 to 0.797 ns falling) and the split at fire 13 mV larger (342 to 355 mV): the lumped
     loads do not slow the control's wires as eight drawn slices do.
   - Five search cycles for each mismatch draw instead of six. The answers after five cycles
     were read off the six-cycle run's trials: each draw moved by 0.8 mV at most and the 12-draw
     sigma from 16.09 to 15.91 mV, inside the 11.4 to 27.4 mV interval of a 12-draw sigma, and
     the run on the new settings gave those figures to the printed digit. The nominal copies
     tried five cycles too, which moved each flip point by up to 0.7 mV and the weight of bit 0
     from 7.32 to 6.57 mV at fs_hot, 10%, so they keep six cycles and a width of 1/18 of their
     half-bracket (0.56 mV at code 16).
   - At fs_hot code 0 flipped at -103.06 mV, beyond its bracket of 10 mV about the -89.6 mV
     that 5.6 mV a code predicts, and its search stepped out for six more cycles of all eight
     copies (91.0 s of 303.1 s). Each nominal bracket now adds a quarter of its guess each way;
     with that the searches without mismatch took 51.0 s at fs_hot and code 0 flipped at
     -101.69 mV on five cycles.
   - The macro read had three reads and timed the last two. The output latches now start holding
     word 0 by .ic on their state nodes, and both reads are timed. The read of word 30 from the
     operating point took 1.636 ns against 1.628 ns after a read; the read of word 0 gave 1.571
     ns both ways.

   The model's read access went from 1.618 to 1.648 ns against 1.628 and 1.636 ns on
   transistors (access_error_pct 0.587 to 0.741 %), trim_cover from 5.753 to 5.851 and
   read_yield stayed 1. At fs_hot the run with five nominal cycles took 256.7 s and gave
   access_error_pct 0.99 % and trim_cover 4.83, with an untrimmed sigma of 20.23 mV.

Model bench stopped at ff_hot
   In CI of commit 5336fac the model bench stopped at ff_hot with "timestep too small" at 56.09
   ns, 1.09 ns after the clock pin of the fifth search cycle of the mismatch copies, at node
   xdrive_clk.net1. The searches ran at the default charge tolerance everywhere, and each trial
   leaves a latch to resolve from near balance, which is how the offset bench stopped before
   (Offset bench stopped in near-balanced decisions). The searches now keep the offset bench's
   tight charge tolerance about every edge, and the read copy's run does too, since its first
   edge fires on no split. The run at ff_hot (`signoff sim signoff/bukcal.toml model --corner
   ff_hot` on the next tree) then ended, with access_error_pct 0.22 % and trim_cover 4.91. The
   flip points moved by up to 1.2 mV against CI's loose run at ff_hot (code 0 -97.49 to -98.73
   mV, code 24 +50.30 to +51.13 mV), so the loose runs carried that error too. The searches cost
   1.7 times as much: 97.4 s without mismatch and 160.3 s with it, of 353.4 s in all. A draw at
   +46 mV took a sixth cycle there to check the end of its 48 mV bracket, so the bracket is now
   52 mV each way with a width of 3.8 mV.

   In CI of commit 3279cf6 the model bench ended at every corner, in 342.7 s (ff_hot) to 400.1 s
   (ss_cold) of CPU against the plan's 5 minutes a corner, which stays open under cpu_budget.
   The searches take 240 to 290 s of that and the macro read 72 to 77 s. At tt the untrimmed
   sigma went from 15.91 mV (loose, 48 mV bracket) to 17.10 mV and trim_cover from 5.85 to 5.44;
   the twelve draws moved by up to 3.1 mV each. The smallest trim_cover is 4.80 at ff_hot.

March past its time limit on slower cores
   In the CI run of commit 5edbe58 the machine's cores ran at 2.0 GHz, and every bench took about
   twice the CPU time of CI 318442c: an offset sample 271 to 384 s, the access bench 446 to
   484 s, the model bench 710 to 866 s. The march at fs_hot took 1,775 s, and at the other four
   corners it had not finished when signoff stopped it after its default 30 minutes, so the
   function rows gave no value and the run failed (89.7 min of wall time, 593 min of user CPU).
   Fix: the march bench allows 60 minutes a run (minutes in signoff/bukcal.toml). In CI of commit
   510485b the march took 1,385 to 1,553 s of analysis at the five corners and the run passed in
   76.3 min of wall time; the run time stays over the CPU budget, under cpu_budget in pending.

Model figure of the pull-down fault
   The fault bitcell_pulldown_length draws one pull-down of the bit cell 1.3 um long. The model
   bench at tt on a copy with its patch (tree of commit a364363) gave a cell read current of
   28.59 uA with a sigma of 0.874 uA over 40 draws, against 62.65 and 2.675 uA without it. The
   read that the macro bench times discharges the other side, so read access moved only from
   1.628 to 1.626 ns, and read_yield stayed 1: the split at fire is still over 300 mV. The row
   that catches the fault is read_snm (85.8 mV at fs_hot against at least 140 mV).


Untrimmed spread over 40 draws
   `make model-draws` runs the model bench at tt with 40 mismatch draws (seed 7) instead of CI's
   12, outside CI. Its run on the tree of commit 5336fac (extracted slice, 483.1 s of CPU, 305.5 s
   of it in the searches) gave an untrimmed mean of +2.34 mV and a sigma of 11.58 mV, whose 95%
   interval for 40 draws is 9.49 to 14.88 mV, and trim_cover 8.06 (6.28 with the interval's high
   sigma). The flip points in mV, draw 0 first:
   -4.2 +1.3 -6.4 +36.6 -9.7 +6.6 -1.6 -15.6 +13.3 +26.6 +2.2 -12.7 +2.2 +17.4 +0.9 +0.2 +18.6
   +9.8 +7.0 +9.1 -5.7 -12.7 +4.1 +1.2 -17.1 +3.5 +9.2 +1.0 -4.4 +4.4 -13.0 +14.2 -2.0 -15.4
   -8.5 +3.9 +11.6 -2.4 +15.4 +4.7.
   The first twelve are CI's twelve draws, within 0.1 mV of CI's run except draw 8 (+13.3 mV
   against +16.3 mV), which sits on the second control here with seven drawn slices beside it,
   and in CI's run with four and lumped loads for the rest. CI's 12-draw sigma at tt (15.91 mV)
   lies at the top of the 40-draw interval, so the 12-draw figures in the README are the
   cautious ones. The mean is 1.3 standard errors (1.83 mV) from zero, so these draws show no
   systematic offset. The 40 draws ran at tt only.

Run history
-----------

The README gives the figures of one CI run. The runs before it, as the README named them:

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

CI 9450394's results, extracted slice::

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
   cut (Attempts on the untrimmed spread, above), and CI 4185fb3 1.703 ns, 0.156 ns, 3.38 pJ
   and 303 mV. The control's changes between those two runs (data latches clocked only in
   writes, an earlier fire, and precharge held off until the latch enable falls) are in Read energy over the limit
   above. Before the slice was
   drawn, the schematic gave 1.640 ns, 0.139 ns, 2.74 pJ and 324 mV at tt (access bench at commit
   0f5c09f).

   The same circuit with the column slice from its schematic (`--schematic`, tree of commit
   4185fb3) gave 1.591 ns, 0.138 ns, 3.01 pJ and 362 mV at tt against 1.703 ns, 0.156 ns, 3.38 pJ
   and 303 mV extracted, and the offset bench without mismatch code 16, trimmed 2.406 mV,
   untrimmed -2.420 mV, where the extraction gave code 16, 0.173 and -0.174 mV (tree of commit
   e0e151c).

   slice_write on the extracted slice (CI 9450394, signoff/column_slice.toml): write_ns 0.137 (tt),
   0.219 (ss_cold), 0.100 (ff_hot), 0.183 (sf_cold), 0.171 (fs_hot).

   The last crossings run (doc/crossings.rst, commit 4185fb3, extracted column slice, the other cells from
   their schematics) ended at all four crossings, and every binding row that signoff judged there
   was met; read energy is reported there only, and read_access_stretch was missed at ss_cold_bcs
   (2.837 ns). The access runs took 5.8 to 6.7 CPU min each, the offset runs 2.3 to 2.9, slice_write
   0.2 and snm under 0.1, 35.7 CPU min in all, with five CI marches beside them. The offset bench ran
   without mismatch, because `signoff sim` takes no single sample, so signoff judged none of its
   rows there.

   The whole CI took 289.0 min of user CPU (`time` of `.ci/run`) and 43.8 min of wall time on 8
   cores in CI 9450394, and 277.2 and 42.4 min in CI 268cf03, against the specification's aim of 30, so a 2-core machine would need about two and a
   half hours against the 120-minute limit. The longest run, the march at ss_cold, took 18.3 min,
   within the 25 minutes. In CI 292e5e8 the same benches took about 473 CPU minutes and CI 70.5 min.
   The offset bench now holds its tight charge tolerance only around the cycles that fire and
   starts its searches from the middle and from the predicted offset (Offset bench CPU a sample,
   above); the march and access decks take the trapezoidal rule, the march a looser
   truncation check for its XSPICE devices, and the access bench goes straight to gmin stepping
   (March and access bench integration, above). In CI 9450394 the march started only after the
   last offset sample, so the two set the wall time one after the other; signoff started the
   benches in the order in which the specification's table lists their rows (access, offset, snm,
   march), in that run and in the next one, where the march's own time limit of 60 minutes, kept
   from when it took 40, was gone. The offset bench misses its target by three to four times and the
   access bench by about half, so the 200-minute budget and the 30-minute aim stay open (pending
   cpu_budget). The faults rerun read_snm for one bit-cell draw and the layout's LVS; the build,
   the unit tests and DRC, LVS and extraction of the slice were not timed apart.
