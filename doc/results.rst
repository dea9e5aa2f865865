Results
=======

Every figure on this page, unless its paragraph names another run, comes from one run of .ci/run (``make test``, then ``signoff run`` on signoff/core.toml, signoff/crossings.toml and signoff/taiquad.toml, two runs at a time) on a clean clone of revision a367457 with an empty HOME, on 25 December 2026 on the eight-core development machine (doc/bench_times.rst). A run of the same circuits and benches on revision 0d9d1d0, with eight runs at a time, a second run on revision 54bba10 and two runs on revision 0c08d18 wrote the same figures. The core is drawn by layout/core.py and simulated from Magic's extraction of it (one device a finger, every extracted capacitor), so every figure that depends on the core is an extracted-core figure. The bias tree, LO buffer, DAC, comparator and interface cells are first-cut schematics with the junction areas that the kit's MOS subcircuits compute from each width and an estimated wire load on every net (section Estimated wire loads). The sign-off command labels a row "met on the schematic" while any block of the run is a schematic, which is why its tables say so for rows on the extracted core. The run ended SIGNOFF PASS for the core, the crossings and the macro. signoff/pending, which ``make test`` prints before the sign-off runs, holds two rows of the design review that are out of reach with the load budget and the quad current of R18 (node_x_budget, quad_headroom_mismatch), and the mixer bench's reading of the running point during the LO's start (mixer_startup_settling, doc/design_notes.rst). The branch's CI budget is met: the two runs on 0c08d18 took 109.9 and 104.8 CPU minutes (doc/bench_times.rst). No row of the specification is open. The datasheet, doc/datasheet.rst, gathers these figures by corner.

Specification rows
------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Conversion gain (gain_typ, gain)
     - at least 8 dB at tt, 6 dB at every corner
     - 9.96 dB
     - 11.22 dB
     - 8.21 dB
     - mixer
   * - Gain change, -40 to -14 dBm, 50 MHz beat (compression)
     - at most 1 dB
     - 0.24 dB
     - 0.36 dB
     - 0.21 dB
     - mixer
   * - Supply current (supply)
     - at most 16 mA at tt
     - 13.08 mA
     - 12.39 mA
     - 13.57 mA
     - mixer
   * - Offset after the search, largest of 40 samples (offset)
     - at most 3 mV
     - 0.68 mV
     - 1.03 mV
     - 0.59 mV
     - trim
   * - Offset before trim, sigma of 40 samples (offset_untrimmed, stretch)
     - none
     - 1.61 mV
     - 1.72 mV
     - 1.50 mV
     - trim
   * - Offset after the transient search, largest of 2 samples (search)
     - at most 3 mV
     - 0.25 mV
     - 0.21 mV
     - 0.24 mV
     - search
   * - Trim step (trim_lsb)
     - at most 1.5 mV
     - 0.88 mV
     - 0.91 mV
     - 0.83 mV
     - dac
   * - LO power at the RF port, no mismatch (feedthrough)
     - at most -35 dB
     - -93.2 dB
     - -92.6 dB
     - -93.6 dB
     - feedthrough
   * - DSB noise figure, an estimate, harmonic folding left out (noise_figure, stretch)
     - at most 12 dB
     - 9.9 dB
     - 9.4 dB
     - 10.8 dB
     - noise
   * - Model against transistors on conversion gain, magnitude (model)
     - at most 1 dB
     - 0.19 dB
     - 0.30 dB
     - 0.13 dB
     - model
   * - Failed checks of the logic bench around the model (logic_bench)
     - 0
     - 0 of 147 in 24 cases
     -
     -
     - logic
   * - Outputs unknown after reset, Icarus (logic_reset)
     - 0
     - 0
     -
     -
     - logic
   * - Worst setup slack of the routed logic, slow and fast corners, 5 % derate (flow_setup)
     - at least 0 ns
     - 0.61 ns
     -
     -
     - flow
   * - Worst hold slack (flow_hold)
     - at least 0 ns
     - 0.12 ns
     -
     -
     - flow
   * - Routing and DRC violations (flow_violations)
     - 0
     - 0
     -
     -
     - flow

The gain row is read at a 5 MHz beat over 210 ns. The gain change is read at a 50 MHz beat (LO at 5.25 GHz) over 30 ns at each level, where the baseband stage's pole makes no difference to the ratio; the gain at -40 dBm there is 9.92, 11.20 and 8.18 dB (doc/design_notes.rst).

The noise figure is an estimate from .noise analyses, labelled so by the bench, and the stretch row gates nothing. The source, the termination, the Gm, the bleed and the bias tree are taken at 5.3 GHz as current into node X, the loads, quad and DAC at 5 MHz, and the quad's balanced state is weighted by the share of the LO period in which both devices of a pair conduct: 35.7 % at tt, 28.2 % at ss_cold and 43.0 % at ff_hot. The estimate counts the RF-side noise in the two sidebands of the LO fundamental only and leaves out the white noise that the quad folds down from the LO's odd harmonics, so it is low. At tt the output noise is 28 % Gm, 24 % quad, 17 % bleed, 11 % termination, 10 % source and 8 % load. The first estimate, with the LO frozen in each state and every device at 5 MHz, gave 16.5 dB at tt on the first-cut schematic and no figure on the extracted core, because it read the termination resistors by instance names that Magic's netlist renumbers.

The model bench compares the model's gain with a transistor run at the 50 MHz beat (model) and holds the model's own gain at the 5 MHz beat to the specification's 6 dB (model_gain). The logic bench runs trim_search in Icarus around the Verilog-A model in ngspice through d_cosim; the flow bench runs the kit's OpenROAD flow on the logic at 200 MHz. Their figures are in doc/datasheet.rst.

Rows of the project's own
-------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
   * - Quad pair current with the LO running, one load's current and half the DAC's (quad_current)
     - 1.14 to 1.26 mA
     - 1.208 mA
     - 1.168 mA
     - 1.244 mA
     - mixer
   * - LO tail current at cal_done against 60 ns later, larger of 2 samples (lo_recovery)
     - at most 2 %
     - 0.061 %
     - 0.512 %
     - 0.097 %
     - search
   * - LO tail current 80 ns after a held state against 400 ns after (lo_enable)
     - at most 2 %
     - 0.005 %
     - 0.206 %
     - 0.005 %
     - lo_enable
   * - LO power at the RF port, largest of 5 mismatch samples (feedthrough_mismatch)
     - at most -35 dB
     - -72.5 dB
     - -72.5 dB
     - -73.4 dB
     - feedthrough
   * - Held output common mode, sigma of 40 samples (held_cm)
     - at most 15 mV at tt
     - 12.4 mV
     -
     -
     - trim
   * - Conversion gain of the model, 5 MHz beat (model_gain)
     - at least 6 dB
     - 9.78 dB
     - 10.96 dB
     - 8.09 dB
     - model

The planted faults of signoff/taiquad.toml were each caught in the run: lo_tail_nmos_pass by lo_enable (19.2 % at ss_cold), logic_swap by logic_bench (79 failed checks) and bleed_replica_gate by model_gain (-106 dB at ff_hot). bleed_mirror_ratio, which the earlier runs planted, is no longer a fault of the design: the Gm replica now carries half a bleed source, so the Gm takes up a doubled bleed and the quad pair current holds (1.22 mA at tt in a schematic operating-point run), and the case stays in tests/cases/faults as a record that sign-off does not run.

signoff/crossings.toml keeps five rows at three crossings, judged on the extracted core in the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Limit
     - Figure
   * - gain_hot_low
     - ff, 85 C, 1.08 V, rppd bcs
     - at least 6 dB
     - 7.42 dB
   * - gain_wcs_hot_low
     - ff, 85 C, 1.08 V, rppd wcs
     - at least 6 dB
     - 9.19 dB
   * - compression_wcs_hot_low
     - ff, 85 C, 1.08 V, rppd wcs
     - at most 1 dB
     - 0.38 dB
   * - gm_margin_wcs_hot_low
     - ff, 85 C, 1.08 V, rppd wcs
     - at least 40 mV
     - 59 mV
   * - trim_lsb_crossing
     - ff, 85 C, 1.32 V, rppd wcs
     - at most 1.5 mV
     - 1.07 mV

The repairs of R18 and R19 aimed at 1 dB over the 6 dB gain row at every crossing with the core extracted. The least gain is now 7.42 dB at ff, 85 C, 1.08 V, rppd bcs, against 6.91 dB before (doc/crossings.rst).

Yield
-----

Each row with mismatch samples is given as the samples met and the one-sided 95 % Clopper-Pearson lower bound on the yield, printed by ``python3 -m taiquad.yield_bound --config signoff/taiquad.toml`` on the run's report.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Met
     - Yield, lower 95 % bound
   * - offset
     - tt, ss_cold, ff_hot
     - 40 of 40 at each
     - 92.8 % at each
   * - search
     - tt, ss_cold, ff_hot
     - 2 of 2 at each
     - 22.4 % at each
   * - feedthrough_mismatch
     - tt, ss_cold, ff_hot
     - 5 of 5 at each
     - 54.9 % at each

``make yield`` ran 200 samples of the trim bench at ss_cold once, outside CI, on a clean clone of revision f6db1df, before the search's dummy decision: 199 of 200 met and one run stopped in ngspice with a time step too small, counted as missed, a bound of 97.7 % (doc/yield.rst).

Review figures
--------------

The mixer bench prints these figures for the review findings R3 to R6, R18 and R19. The load current is the current of one load, read from an rppd replica driven to the output level; the quad pair current adds half the DAC's current, which enters the outputs. The least quad drain-source voltage is the least of min(out_p, out_n) - max(x_p, x_n) over the -14 dBm beat. The Gm's saturation voltage is read from a Gm finger of the bias block's replica, which runs at the Gm's gate voltage and current density.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff, 85 C, 1.08 V, bcs
     - ff, 85 C, 1.08 V, wcs
   * - Load current, mean over a beat, -40 dBm
     - 1.156 mA
     - 1.120 mA
     - 1.189 mA
     - 1.125 mA
     - 1.134 mA
   * - Quad pair current, mean over a beat, -40 dBm
     - 1.208 mA
     - 1.168 mA
     - 1.244 mA
     - 1.178 mA
     - 1.190 mA
   * - Output common mode
     - 0.835 V
     - 0.695 V
     - 0.978 V
     - 0.756 V
     - 0.685 V
   * - Node X, mean with the LO running
     - 0.339 V
     - 0.328 V
     - 0.352 V
     - 0.332 V
     - 0.329 V
   * - Gm margin over saturation at node X's lowest point
     - 79 mV
     - 84 mV
     - 77 mV
     - 65 mV
     - 59 mV
   * - LO swing at the quad gates, differential peak
     - 0.426 V
     - 0.478 V
     - 0.397 V
     - 0.372 V
     - 0.375 V
   * - Least quad drain-source voltage, -14 dBm
     - 0.236 V
     - 0.073 V
     - 0.402 V
     - 0.219 V
     - 0.117 V

The least quad drain-source voltage meets the review's 50 mV floor at every corner and crossing, where the fast-MOS, high-resistance crossing gave 37 mV before R18 and R19. The floor stays open on signoff/pending (quad_headroom_mismatch) for the ss_cold mismatch sample with the most quad current (section below).

Review case S2, from the core bench of signoff/core.toml on the extracted core with the LO at the quad gates from 50 ohm through cap_cmim:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Node X capacitance, c_x_ff
     - 247 fF
     - 251 fF
     - 241 fF
   * - RF peak current at -14 dBm, rf_peak_m14_ma
     - 1.14 mA
     - 1.20 mA
     - 1.05 mA
   * - C_X dV_X/dt, cx_dvdt_ma
     - 0.65 mA
     - 0.71 mA
     - 0.60 mA
   * - Quad pair current, quad_pair_ma
     - 1.20 mA
     - 1.15 mA
     - 1.24 mA
   * - Margin, s2_margin_ma
     - -0.78 mA
     - -0.95 mA
     - -0.57 mA

The rule of S2 is not met at any corner, while the gain change stays within 0.36 dB at every corner and 0.38 dB at the worst crossing. Meeting it at ss_cold would take about 2.15 mA of quad current, a drop of 0.67 V on the 310 ohm loads against the review's 0.42 V budget (R3), and R18 now holds the quad current at 1.2 mA within 5 %, so the rule is out of reach and stays on signoff/pending (node_x_budget).

Running operating point (R18, R19)
----------------------------------

The quad pair current with the LO running was 1.36 mA at tt and 1.24 to 1.49 mA over the crossings before R18 (schematic operating-point runs). The Gm replica now carries half a bleed source and half the quad target, with its drain at node X's running level, and node X is referenced to a quad-type MOS diode. The CI run gives 1.168 to 1.244 mA at the sign-off corners, and the crossing run 1.142 to 1.254 mA (doc/crossings.rst), within the row's 1.14 to 1.26 mA. The LO tail is a gate-source voltage over rppd, and the quad gate swing holds within 0.37 to 0.48 V at every corner and crossing, against 0.338 to 0.426 V before.

The model bench now takes the Gm's transconductance with node X held at the mean level that it reads with the LO running (node_x_running_v), where it took it at the static level. Both versions were run on the circuits of revision 1b4fc88 with ``signoff sim signoff/taiquad.toml model`` at the three corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Node X with the LO running, the gm's drain level after
     - 0.339 V
     - 0.329 V
     - 0.352 V
   * - Model gm, static node X (before)
     - 24.52 mS
     - 25.28 mS
     - 23.04 mS
   * - Model gm, running node X (after)
     - 25.61 mS
     - 26.55 mS
     - 23.93 mS
   * - Model against transistors, before
     - 0.57 dB
     - 0.73 dB
     - 0.46 dB
   * - Model against transistors, after
     - 0.19 dB
     - 0.30 dB
     - 0.13 dB

Quad current under mismatch (R13)
---------------------------------

The held output common mode spreads 12.4 mV rms over the 40 samples at tt (row held_cm), against 36 mV on the first cut. The mixer bench was run outside CI at ss_cold, at mid-scale code, on the two samples of 40 with the least and the most quad current, taken as the highest and the lowest held output common mode at the picked code in an ss_cold trim run of 40 samples on revision 41c5cfd, whose circuits are those of this run (seeds 32, 828.4 mV, and 20, 772.6 mV). Each deck is the ss_cold mixer deck of ``signoff sim`` on the same extracted core with the mismatch models and the seed of that trim sample, run with ngspice by hand on revision a6fd1bc.

.. list-table::
   :header-rows: 1

   * - Sample
     - Quad pair current
     - Gain
     - Gain change
     - Least quad drain-source voltage
   * - 32, least quad current
     - 1.049 mA
     - 11.06 dB
     - 0.33 dB
     - 103 mV
   * - 20, most quad current
     - 1.254 mA
     - 11.38 dB
     - 0.44 dB
     - 34 mV

Both samples hold the 1 dB gain change at the 50 MHz beat. The sample with the most quad current has 34 mV of quad drain-source voltage at the -14 dBm trough, below the review's 50 mV floor, against 23 mV for the corresponding sample before R18 and R19 (seed 26 of the CI run on revision f6db1df, 1.330 mA of load current, gain change 0.54 dB at the 5 MHz beat). Its LO swing is 0.504 V, just over the 0.5 V of the budget, which is set at nominal.

Search bench
------------

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Code
     - Held-state offset
     - Running-LO offset
   * - tt, 1
     - 31
     - 0.25 mV
     - -0.01 mV
   * - tt, 2
     - 31
     - 0.04 mV
     - 0.06 mV
   * - ss_cold, 1
     - 31
     - 0.21 mV
     - 0.05 mV
   * - ss_cold, 2
     - 31
     - 0.02 mV
     - 0.07 mV
   * - ff_hot, 1
     - 31
     - 0.24 mV
     - 0.01 mV
   * - ff_hot, 2
     - 31
     - 0.08 mV
     - 0.01 mV

Both samples pick code 31 at every corner. Their running-LO offsets are within 0.07 mV, against -0.76 to 0.43 mV on the branch before R18, whose samples picked codes 32 and 30; the mismatch draws of the bias tree changed with its devices.

The search bench runs the search and the held states with the LO source still, as the trim bench does, and starts the LO 13 ns before the held states end and the buffer is released into reception, and runs 62 ns past cal_done for row lo_recovery. A search takes 200 clocks to the release of the LO buffer, a dummy decision and twelve decisions and cal_done rises 16 clocks (80 ns) later, once the recovery count has run out. The running-LO offset is the mean of out_p - out_n over 200 LO periods from cal_done. It carries the quad threshold term that the held states cannot see, and it is reported beside the specification's figure and not trimmed.

LO buffer recovery
------------------

The search bench compares the tail current over ten LO periods at cal_done with the same 60 ns later, on its two mismatch samples at each corner (row lo_recovery). The tail carries 3.8 to 4.3 mA at tt, 3.5 to 3.9 mA at ss_cold and 4.0 to 4.4 mA at ff_hot with the LO running. The lo_enable bench releases the buffer after 50 ns of held state with the LO still and compares the tail current 80 ns after the release, where the logic's recovery count ends, with its value 400 ns after it (row lo_enable): 3.63, 2.72 and 3.93 mA at the three corners. The planted fault lo_tail_nmos_pass, which brings back the first cut's 2 um NMOS pass gate, was caught by lo_enable at ss_cold in the run (19.2 %). The recovery bench that read lo_recovery before was taken out of the configuration to make room in CI (doc/bench_times.rst).

Estimated wire loads
--------------------

Every net of the bias tree, LO buffer, DAC, comparator and interface cells carries a capacitor to vss, named ``cw_`` and the net, that estimates its wiring from the kit's metal capacitance per area and per edge length in its technology LEF. Each length, layer and width is given beside its capacitor. The lengths follow the device sizes and a floorplan with the drawn core (75 by 88 um) in the middle and the RF pins below it. The bias tree (about 160 by 150 um, mostly its 10 pF and 5 pF capacitors and the Gm bias PMOS) is placed to the left of the core, with the reference pin on the left edge. The LO buffer (about 70 by 55 um) is placed to the right, level with the quad gates, with the LO pins beyond it. The DAC and the comparator sit above the core outputs, under the top edge that holds the output and control pins, and each interface cell sits beside the block it drives.

A net inside a block is loaded in that block's file. A net that leaves a block is loaded once, in the top netlist, with its branches inside the blocks included. The gate lines are the exception: they are loaded in the LO buffer, which keeps the 15 fF on buf_p and buf_n and the 10 fF on gate_p and gate_n of its first cut, above their wire estimates of 3.9 and 6.5 fF. The core's nets are left to its extraction, and the supply nets get no load. The largest loads are about 20 fF on vg_gm and vb_quad, which hold 5 pF and 10 pF of decoupling, and 17 fF on each output, beside the 1 pF of the baseband stage.

The table compares the schematic blocks without the estimates (revision f5369f8) and with them (revision d079134). Each bench ran once at tt with ``signoff sim``: mixer and search from signoff/taiquad.toml, the latter with its two mismatch samples, and lo_swing and comparator from sweeps/crossings.toml. The comparator bench simulates the comparator alone, so it carries the comparator's own loads but not those of its control lines in the top netlist. The search bench runs the whole macro with every load.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Without
     - With
   * - Conversion gain (gain_db)
     - mixer
     - 9.836 dB
     - 9.839 dB
   * - Gain change, -40 to -14 dBm (gain_change_db)
     - mixer
     - 0.294 dB
     - 0.294 dB
   * - Supply current (idd_ma)
     - mixer
     - 12.788 mA
     - 12.787 mA
   * - LO swing at the quad gates, differential peak (lo_peak_v)
     - lo_swing
     - 0.3784 V
     - 0.3786 V
   * - Longest strobe to decision delay (worst_delay_ps)
     - comparator
     - 521 ps
     - 540 ps
   * - Supply energy of one decision (energy_pj)
     - comparator
     - 0.581 pJ
     - 0.605 pJ
   * - Search time to the LO buffer's release, samples 1 and 2 (search_ns)
     - search
     - 998.03, 998.17 ns
     - 998.25, 997.77 ns
   * - Picked code, samples 1 and 2
     - search
     - 32, 30
     - 32, 30
   * - Offset after the search, samples 1 and 2 (offset_mv)
     - search
     - 0.00, 0.05 mV
     - 0.00, 0.05 mV
   * - Running-LO offset, samples 1 and 2 (running_offset_mv)
     - search
     - -0.65, 0.35 mV
     - -0.65, 0.36 mV

The comparator's delay and energy grow by 4 %, and the mixer and LO figures move by well under a percent. The search time moves by under half a nanosecond, a tenth of a clock, in either direction, and the search picks the same codes. Both search runs printed their figures, but ``signoff sim`` exited 1 on each, because it reads the 0.05 mV offset of sample 2, far under the specification's 3 mV, as a possible unit slip. The figures above are read from each sample's output. The other corners were not run with the estimates.
