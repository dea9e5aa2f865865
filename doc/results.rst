Results
=======

Every figure on this page, unless its paragraph names another run, comes from one run of .ci/run (``make test``, then ``signoff run`` on signoff/core.toml, signoff/crossings.toml and signoff/taiquad.toml) on a clean clone of revision 53a3b88 with an empty HOME, on the eight-core development machine. The core is drawn by layout/core.py and simulated from Magic's extraction of it (one device a finger, every extracted capacitor), so every figure that depends on the core is an extracted-core figure. The bias tree, LO buffer, DAC, comparator and interface cells are first-cut schematics with the PDK's default junction areas. The sign-off command labels a row "met on the schematic" while any block of the run is a schematic, which is why its tables say so for rows on the extracted core. The run ended SIGNOFF PASS for the core and the crossings, and SIGNOFF OPEN for the macro with the rows of the model, the logic bench and the flow not measured, because their benches are not built.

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
     - 9.65 dB
     - 10.90 dB
     - 7.80 dB
     - mixer
   * - Gain change, -40 to -14 dBm (compression)
     - at most 1 dB
     - 0.27 dB
     - 0.47 dB
     - 0.23 dB
     - mixer
   * - Supply current (supply)
     - at most 16 mA at tt
     - 12.64 mA
     - 12.00 mA
     - 13.21 mA
     - mixer
   * - Offset after the search, largest of 40 samples (offset)
     - at most 3 mV
     - 0.72 mV
     - 0.70 mV
     - 0.82 mV
     - trim
   * - Offset before trim, sigma of 40 samples (offset_untrimmed, stretch)
     - none
     - 1.77 mV
     - 1.86 mV
     - 1.71 mV
     - trim
   * - Offset after the transient search, largest of 2 samples (search)
     - at most 3 mV
     - 0.56 mV
     - 0.57 mV
     - 0.49 mV
     - search
   * - Trim step (trim_lsb)
     - at most 1.5 mV
     - 0.91 mV
     - 0.93 mV
     - 0.86 mV
     - dac
   * - LO power at the RF port, no mismatch (feedthrough)
     - at most -35 dB
     - -93.1 dB
     - -93.1 dB
     - -93.3 dB
     - feedthrough
   * - DSB noise figure, an estimate (noise_figure, stretch)
     - at most 12 dB
     - not measured
     - not measured
     - not measured
     - noise

The noise bench did not run on the extracted core. It reads the termination resistors' values and noise by their instance names in the core (xrt_p, xrt_n), which Magic's netlist renumbers, so every run stopped with an ngspice error and the stretch row printed no figure. The last figure of the estimate, on the first-cut schematic, is 16.5 dB at tt. The bench and the estimate's method are to be reworked together, and the row stays on signoff/pending.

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
     - 0.041 %
     - 0.175 %
     - 0.013 %
     - recovery
   * - LO power at the RF port, largest of 5 mismatch samples (feedthrough_mismatch)
     - at most -35 dB
     - -70.5 dB
     - -69.9 dB
     - -71.4 dB
     - feedthrough
   * - Held output common mode, sigma of 40 samples (held_cm)
     - at most 15 mV at tt
     - 12.8 mV
     -
     -
     - trim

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
     - 6.92 dB
   * - gain_wcs_hot_low
     - ff, 85 C, 1.08 V, rppd wcs
     - at least 6 dB
     - 8.62 dB
   * - compression_wcs_hot_low
     - ff, 85 C, 1.08 V, rppd wcs
     - at most 1 dB
     - 0.72 dB
   * - trim_lsb_crossing
     - ff, 85 C, 1.32 V, rppd wcs
     - at most 1.5 mV
     - 1.09 mV

The aim of the corner work was 9.5 dB at tt and 7.5 dB at the fast-hot low-supply crossing on the schematic, so that the extracted core keeps about 1 dB over each gain row. The schematic gave 10.40 dB and 7.79 dB (mixer bench, ``signoff sim`` at tt and at ff_hot with vdd=1.08, schematic core, before the layout). On the extracted core the crossing keeps 0.92 dB over the specification's 6 dB and ff_hot 1.80 dB. The drawn core costs 0.75 dB at tt against its schematic.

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

``make yield`` ran 200 samples of the trim bench at ss_cold once, outside CI, on an earlier state of the circuits: 200 of 200 met, a bound of 98.5 % (doc/yield.rst).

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
     - 1.235 mA
     - 1.193 mA
     - 1.290 mA
     - 1.310 mA
     - 1.365 mA
   * - Output common mode
     - 0.810 V
     - 0.670 V
     - 0.949 V
     - 0.703 V
     - 0.605 V
   * - Node X, mean with the LO running
     - 0.364 V
     - 0.351 V
     - 0.354 V
     - 0.322 V
     - 0.378 V
   * - Least quad drain-source voltage, -14 dBm
     - 0.192 V
     - 0.040 V
     - 0.379 V
     - 0.185 V
     - -0.002 V

The least quad drain-source voltage is below the review's 50 mV floor at ss_cold and at the fast-MOS, high-resistance crossing, where the gain change is 0.47 and 0.72 dB. The compression rows hold at both, and the floor stays open on signoff/pending (quad_headroom_mismatch).

Review case S2, from the core bench of signoff/core.toml on the extracted core with the LO at the quad gates from 50 ohm through cap_cmim:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Node X capacitance at 10.5 GHz, quad gates included
     - 247 fF
     - 251 fF
     - 243 fF
   * - Quad pair current
     - 1.30 mA
     - 1.25 mA
     - 1.37 mA
   * - RF peak current into node X at -14 dBm
     - 1.15 mA
     - 1.21 mA
     - 1.06 mA
   * - C_X dV_X/dt, peak
     - 0.66 mA
     - 0.71 mA
     - 0.60 mA
   * - Margin, quad pair current less 1.1 times the sum
     - -0.69 mA
     - -0.86 mA
     - -0.46 mA
   * - Core conversion gain, 50 MHz beat
     - 9.38 dB
     - 10.53 dB
     - 7.76 dB

The rule of S2 is not met at any corner, while the gain change stays within 0.47 dB at every corner and 0.72 dB at the worst crossing. Node X was cut from 313 to 251 fF at ss_cold by moving the quad's end dummies onto diffusion of their own and narrowing the node X straps, which gave 0.5 to 0.6 dB of gain.

Quad current under mismatch (R13)
---------------------------------

The held output common mode spreads 12.8 mV rms over the 40 samples at tt (row held_cm), against 36 mV on the first cut. The mixer bench was run outside CI at ss_cold on the two samples of 40 with the least and the most quad current, ranked by an operating point of the same deck with each seed (seeds 29 and 26), with the extracted core of revision 53a3b88's layout.

.. list-table::
   :header-rows: 1

   * - Sample
     - Load current
     - Gain
     - Gain change
     - Least quad drain-source voltage
   * - 29, least quad current
     - 1.101 mA
     - 10.79 dB
     - 0.40 dB
     - 51 mV
   * - 26, most quad current
     - 1.316 mA
     - 11.00 dB
     - 0.64 dB
     - -4 mV

Both samples hold the 1 dB gain change. The sample with the most quad current puts the quad in triode at the -14 dBm trough.

Search bench
------------

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Code
     - Held-state offset
     - Running-LO offset
   * - tt, 1
     - 29
     - 0.56 mV
     - 2.07 mV
   * - tt, 2
     - 33
     - 0.19 mV
     - -1.24 mV
   * - ss_cold, 1
     - 29
     - 0.57 mV
     - 2.05 mV
   * - ss_cold, 2
     - 33
     - 0.18 mV
     - -1.32 mV
   * - ff_hot, 1
     - 29
     - 0.49 mV
     - 2.05 mV
   * - ff_hot, 2
     - 33
     - 0.13 mV
     - -1.25 mV

A search takes 185 clocks to the release of the LO buffer and cal_done rises 16 clocks (80 ns) later, once the recovery count has run out. The running-LO offset is the mean of out_p - out_n over 200 LO periods from cal_done. It carries the quad threshold term that the held states cannot see, and it is reported beside the specification's figure and not trimmed.

LO buffer recovery
------------------

The recovery bench runs a search with the LO static, starts the LO 8 ns before the release, and compares the tail current over ten LO periods at cal_done with the same 60 ns later. The tail carries 3.48 mA at tt, 3.21 mA at ss_cold and 3.67 mA at ff_hot. The planted fault lo_tail_nmos_pass, which brings back the first cut's 2 um NMOS pass gate, was caught by this row in the run.
