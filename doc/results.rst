Results
=======

Every figure on this page comes from one run of .ci/run (``make test``, then ``signoff run signoff/taiquad.toml``) on a clean clone of revision 3330ac0 with an empty HOME, on the development machine. All blocks are first-cut schematics with the PDK's default junction areas and estimated wire loads, so every figure is a schematic figure. Nothing is drawn or extracted. The run ended SIGNOFF OPEN, with the rows of the model, the logic bench and the flow not measured because their benches are not built.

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
     - 8.92 dB
     - 9.89 dB
     - 7.62 dB
     - mixer
   * - Gain change, -40 to -14 dBm (compression)
     - at most 1 dB
     - 0.20 dB
     - 0.27 dB
     - 0.16 dB
     - mixer
   * - Supply current (supply)
     - at most 16 mA at tt
     - 9.40 mA
     - 8.71 mA
     - 10.33 mA
     - mixer
   * - Offset after the search, largest of 40 samples (offset)
     - at most 3 mV
     - 1.04 mV
     - 1.14 mV
     - 0.94 mV
     - trim
   * - Offset before trim, sigma of 40 samples (offset_untrimmed, stretch)
     - none
     - 1.62 mV
     - 1.63 mV
     - 1.59 mV
     - trim
   * - Offset after the transient search, largest of 2 samples (search)
     - at most 3 mV
     - 0.67 mV
     - 0.64 mV
     - 0.33 mV
     - search
   * - Trim step (trim_lsb)
     - at most 1.5 mV
     - 1.19 mV
     - 1.11 mV
     - 1.21 mV
     - dac
   * - LO power at the RF port (feedthrough)
     - at most -35 dB
     - -111.0 dB
     - -106.7 dB
     - -116.8 dB
     - feedthrough
   * - DSB noise figure, an estimate from .noise with the LO frozen (noise_figure, stretch)
     - at most 12 dB
     - 16.5 dB
     - 14.8 dB
     - 18.0 dB
     - noise

The macro is simulated without mismatch in the feedthrough bench, so the two LO phases cancel at the RF pins and the feedthrough figure says only that no path is unbalanced by design. The offset rows are judged on the held-state average at the code the logic picked, 40 mismatch samples a corner with fixed seeds. The draws follow the order of the devices in the netlist, so a revision that moves an element draws other samples: an earlier run on revision 2916144 gave 1.00 mV as the largest trimmed offset and 1.45 mV of untrimmed sigma at tt.

The noise figure estimate misses the stretch row. At tt about three quarters of the Gm and bleed noise at 5 MHz is 1/f noise, which a frozen LO passes straight to the output while a running LO moves it to the LO harmonics, so the estimate reads high. It is labelled an estimate in the bench output and gates nothing.

Review figures
--------------

The mixer bench prints these figures for the review findings R3 to R6. Quad pair current is the current from one node X into its two quad devices, with the LO running.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Quad pair current, mean over a beat, -40 dBm
     - 1.32 mA
     - 1.16 mA
     - 1.47 mA
   * - Quad pair current, least over a beat, -40 dBm
     - 0.65 mA
     - 0.43 mA
     - 0.84 mA
   * - Quad pair current, least over a beat, -14 dBm
     - 0.16 mA
     - 0.05 mA
     - 0.30 mA
   * - Least quad drain-source voltage, -14 dBm
     - 0.131 V
     - 0.065 V
     - 0.238 V
   * - Output common mode
     - 0.805 V
     - 0.700 V
     - 0.919 V
   * - Node X, mean with the LO running
     - 0.427 V
     - 0.365 V
     - 0.462 V

At ss_cold the quad pair current touches 0.05 mA at the -14 dBm peaks and the least quad drain-source voltage is 65 mV, just above the 50 mV floor, while the gain change stays at 0.27 dB. The bleed fraction stays at 55 % on that result.

Search bench
------------

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Code
     - Held-state offset
     - Running-LO offset
   * - tt, 1
     - 33
     - 0.67 mV
     - -0.86 mV
   * - tt, 2
     - 30
     - 0.37 mV
     - -1.47 mV
   * - ss_cold, 1
     - 33
     - 0.56 mV
     - -0.58 mV
   * - ss_cold, 2
     - 30
     - 0.64 mV
     - -3.57 mV
   * - ff_hot, 1
     - 34
     - 0.33 mV
     - 0.11 mV
   * - ff_hot, 2
     - 30
     - 0.09 mV
     - -1.27 mV

A search takes 185 clocks (922.7 ns at 200 MHz) from cal_start to cal_done. The running-LO offset is the mean of out_p - out_n over 200 LO periods after the return to reception. It carries the quad threshold term that the held states cannot see, so it is reported beside the specification's figure and is not trimmed. It reaches 3.6 mV in one of the six samples (ss_cold, sample 2), above the 3 mV that the specification sets for the held-state figure.
