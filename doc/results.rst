Results
=======

Every figure on this page, unless its paragraph names another run, comes from one run of .ci/run (``make test``, then ``signoff run`` on signoff/core.toml, signoff/crossings.toml and signoff/taiquad.toml) on a clean clone of revision 1e14ecf with an empty HOME, from 16:34 to 16:58 UTC on 24 December 2026 on the eight-core development machine. The run took 135.4 CPU minutes; a second run on a clean clone of revision 4efc43e, with only documents and the Makefile's printing of signoff/pending changed, took 142.6 and wrote the same values (doc/bench_times.rst). The core is drawn by layout/core.py and simulated from Magic's extraction of it (one device a finger, every extracted capacitor), so every figure that depends on the core is an extracted-core figure. The bias tree, LO buffer, DAC, comparator and interface cells are first-cut schematics with the junction areas that the kit's MOS subcircuits compute from each width, and no estimated wire loads. The sign-off command labels a row "met on the schematic" while any block of the run is a schematic, which is why its tables say so for rows on the extracted core. The run ended SIGNOFF PASS for the core, the crossings and the macro. signoff/pending, which ``make test`` prints before the sign-off runs, holds two rows of the design review that are out of reach with the load budget (node_x_budget, quad_headroom_mismatch), and one part of the specification's method not built: the schematic blocks carry no estimated wire loads (schematic_wire_loads). No row of the specification is open. The datasheet, doc/datasheet.rst, gathers these figures by corner.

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
     - 9.84 dB
     - 11.18 dB
     - 7.86 dB
     - mixer
   * - Gain change, -40 to -14 dBm, 50 MHz beat (compression)
     - at most 1 dB
     - 0.29 dB
     - 0.44 dB
     - 0.25 dB
     - mixer
   * - Supply current (supply)
     - at most 16 mA at tt
     - 12.79 mA
     - 12.08 mA
     - 13.40 mA
     - mixer
   * - Offset after the search, largest of 40 samples (offset)
     - at most 3 mV
     - 0.94 mV
     - 1.12 mV
     - 0.91 mV
     - trim
   * - Offset before trim, sigma of 40 samples (offset_untrimmed, stretch)
     - none
     - 2.11 mV
     - 2.19 mV
     - 2.07 mV
     - trim
   * - Offset after the transient search, largest of 2 samples (search)
     - at most 3 mV
     - 0.05 mV
     - 0.14 mV
     - 0.06 mV
     - search
   * - Trim step (trim_lsb)
     - at most 1.5 mV
     - 0.90 mV
     - 0.93 mV
     - 0.86 mV
     - dac
   * - LO power at the RF port, no mismatch (feedthrough)
     - at most -35 dB
     - -95.0 dB
     - -94.8 dB
     - -95.3 dB
     - feedthrough
   * - DSB noise figure, an estimate (noise_figure, stretch)
     - at most 12 dB
     - 10.3 dB
     - 9.6 dB
     - 11.5 dB
     - noise
   * - Model against transistors on conversion gain, magnitude (model)
     - at most 1 dB
     - 0.54 dB
     - 0.68 dB
     - 0.47 dB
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

The gain row is read at a 5 MHz beat over 210 ns. The gain change is read at a 50 MHz beat (LO at 5.25 GHz) over 30 ns at each level, where the baseband stage's pole makes no difference to the ratio; the gain at -40 dBm there is 9.80, 11.16 and 7.84 dB (doc/design_notes.rst). The CI run on f6db1df read the gain change at the 5 MHz beat: 0.30, 0.44 and 0.25 dB.

The noise figure is an estimate from .noise analyses, labelled so by the bench, and the stretch row gates nothing. The source, the termination, the Gm, the bleed and the bias tree are taken at 5.3 GHz as current into node X, the loads, quad and DAC at 5 MHz, and the quad's balanced state is weighted by the share of the LO period in which both devices of a pair conduct: 42.6 % at tt, 34.3 % at ss_cold and 51.2 % at ff_hot. At tt the output noise is 31 % quad, 26 % Gm, 15 % bleed, 10 % termination, 9 % source and 8 % load. The first estimate, with the LO frozen in each state and every device at 5 MHz, gave 16.5 dB at tt on the first-cut schematic and no figure on the extracted core, because it read the termination resistors by instance names that Magic's netlist renumbers.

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
   * - LO tail current at cal_done against 60 ns later (lo_recovery)
     - at most 2 %
     - 0.006 %
     - 0.119 %
     - 0.018 %
     - recovery
   * - LO power at the RF port, largest of 5 mismatch samples (feedthrough_mismatch)
     - at most -35 dB
     - -73.0 dB
     - -72.3 dB
     - -73.8 dB
     - feedthrough
   * - Held output common mode, sigma of 40 samples (held_cm)
     - at most 15 mV at tt
     - 12.2 mV
     -
     -
     - trim
   * - Conversion gain of the model, 5 MHz beat (model_gain)
     - at least 6 dB
     - 9.32 dB
     - 10.55 dB
     - 7.41 dB
     - model

signoff/crossings.toml keeps three crossings as rows, judged on the extracted core in the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Limit
     - Figure
   * - gain_hot_low
     - ff, 85 C, 1.08 V, rppd bcs
     - at least 6 dB
     - 6.91 dB
   * - gain_wcs_hot_low
     - ff, 85 C, 1.08 V, rppd wcs
     - at least 6 dB
     - 9.20 dB
   * - compression_wcs_hot_low
     - ff, 85 C, 1.08 V, rppd wcs
     - at most 1 dB
     - 0.58 dB
   * - trim_lsb_crossing
     - ff, 85 C, 1.32 V, rppd wcs
     - at most 1.5 mV
     - 1.09 mV

The aim of the corner work was 9.5 dB at tt and 7.5 dB at the fast-hot low-supply crossing on the schematic, so that the extracted core keeps about 1 dB over each gain row. The schematic gave 10.40 dB and 7.79 dB (mixer bench, ``signoff sim`` at tt and at ff_hot with vdd=1.08, schematic core, before the layout). On the extracted core the crossing keeps 0.91 dB over the specification's 6 dB and ff_hot 1.86 dB. Those schematic figures came before the node X replica was lowered to 1.2 kohm (doc/design_notes.rst), which costs 0.15 dB at tt and 0.38 dB at the crossing, so the schematic and extracted figures are not of the same circuit.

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

The mixer bench prints these figures for the review findings R3 to R6 and R13. The load current is the current of one load, read from an rppd replica driven to the output level, and includes the DAC's 53 uA at mid-scale. The least quad drain-source voltage is the least of min(out_p, out_n) - max(x_p, x_n) over the -14 dBm beat.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff, 85 C, 1.08 V, bcs
     - ff, 85 C, 1.08 V, wcs
   * - Load current, mean over a beat, -40 dBm
     - 1.294 mA
     - 1.235 mA
     - 1.372 mA
     - 1.383 mA
     - 1.417 mA
   * - Output common mode
     - 0.792 V
     - 0.655 V
     - 0.925 V
     - 0.682 V
     - 0.587 V
   * - Node X, mean with the LO running
     - 0.303 V
     - 0.305 V
     - 0.292 V
     - 0.266 V
     - 0.316 V
   * - Least quad drain-source voltage, -14 dBm
     - 0.238 V
     - 0.065 V
     - 0.423 V
     - 0.228 V
     - 0.037 V

The least quad drain-source voltage meets the review's 50 mV floor at the three sign-off corners. It is below the floor at the fast-MOS, high-resistance crossing, where the gain change is 0.58 dB, and the floor stays open on signoff/pending (quad_headroom_mismatch).

Review case S2, from the core bench of signoff/core.toml on the extracted core with the LO at the quad gates from 50 ohm through cap_cmim:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Node X capacitance at 10.5 GHz, quad gates included
     - 247 fF
     - 250 fF
     - 242 fF
   * - Quad pair current
     - 1.36 mA
     - 1.29 mA
     - 1.46 mA
   * - RF peak current into node X at -14 dBm
     - 1.16 mA
     - 1.23 mA
     - 1.06 mA
   * - C_X dV_X/dt, peak
     - 0.67 mA
     - 0.72 mA
     - 0.61 mA
   * - Margin, quad pair current less 1.1 times the sum
     - -0.65 mA
     - -0.85 mA
     - -0.38 mA
   * - Core conversion gain, 50 MHz beat
     - 9.62 dB
     - 10.86 dB
     - 7.90 dB

The rule of S2 is not met at any corner, while the gain change stays within 0.44 dB at every corner and 0.58 dB at the worst crossing. Node X was cut from 313 to 251 fF at ss_cold by moving the quad's end dummies onto diffusion of their own and narrowing the node X straps, which gave 0.5 to 0.6 dB of gain, and the redrawing with 6 um fingers left it at 250 fF. Meeting the rule at ss_cold would take about 2.15 mA of quad current, a drop of 0.67 V on the 310 ohm loads against the review's 0.42 V budget (R3), so the rule is out of reach with the load budget and stays on signoff/pending (node_x_budget).

Quad current under mismatch (R13)
---------------------------------

The held output common mode spreads 12.2 mV rms over the 40 samples at tt (row held_cm), against 36 mV on the first cut. The mixer bench was run outside CI at ss_cold, at mid-scale code, on the two samples of 40 with the least and the most quad current, taken as the highest and the lowest held output common mode at the picked code in the ss_cold trim runs of the CI run on revision f6db1df (seeds 29, 780.3 mV, and 26, 729.3 mV). Each deck is the CI run's ss_cold mixer deck with the mismatch models and the seed of that trim sample, on the same extracted core, run with ngspice by hand.

.. list-table::
   :header-rows: 1

   * - Sample
     - Load current
     - Gain
     - Gain change
     - Least quad drain-source voltage
   * - 29, least quad current
     - 1.136 mA
     - 11.12 dB
     - 0.39 dB
     - 86 mV
   * - 26, most quad current
     - 1.330 mA
     - 11.39 dB
     - 0.54 dB
     - 23 mV

Both samples hold the 1 dB gain change, read then at the 5 MHz beat; they have not been run again at the 50 MHz beat. The sample with the most quad current has 23 mV of quad drain-source voltage at the -14 dBm trough, below the review's 50 mV floor. On revision 53a3b88 (node X replica 1.6 kohm, the core in narrower fingers) the same two seeds gave 51 and -4 mV, with 0.40 and 0.64 dB of gain change.

Search bench
------------

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Code
     - Held-state offset
     - Running-LO offset
   * - tt, 1
     - 32
     - 0.00 mV
     - -0.65 mV
   * - tt, 2
     - 30
     - 0.05 mV
     - 0.35 mV
   * - ss_cold, 1
     - 32
     - 0.02 mV
     - -0.76 mV
   * - ss_cold, 2
     - 30
     - 0.14 mV
     - 0.43 mV
   * - ff_hot, 1
     - 32
     - 0.06 mV
     - -0.66 mV
   * - ff_hot, 2
     - 30
     - 0.06 mV
     - 0.39 mV

The search bench runs the search and the held states with the LO source still, as the trim bench does, and starts the LO 13 ns before the held states end and the buffer is released into reception. A search takes 200 clocks to the release of the LO buffer, a dummy decision and twelve decisions and cal_done rises 16 clocks (80 ns) later, once the recovery count has run out. The running-LO offset is the mean of out_p - out_n over 200 LO periods from cal_done. It carries the quad threshold term that the held states cannot see, and it is reported beside the specification's figure and not trimmed.

LO buffer recovery
------------------

The recovery bench runs a search with the LO static, starts the LO 8 ns before the release, and compares the tail current over ten LO periods at cal_done with the same 60 ns later. The tail carries 3.48 mA at tt, 3.21 mA at ss_cold and 3.67 mA at ff_hot. The planted fault lo_tail_nmos_pass, which brings back the first cut's 2 um NMOS pass gate, was caught by this row in the run.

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
