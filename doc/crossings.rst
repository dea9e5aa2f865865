Crossings
=========

The three sign-off corners tie the MOS process to supply, temperature and passives. ss_cold is slow MOS at 1.08 V and -20 C with high-resistance rppd, and ff_hot is fast MOS at 1.32 V and 85 C with low-resistance rppd. The specification's ranges also allow the crossings of these, and each block's shortest bench is run once at each of them, outside CI. ``make crossings`` runs the benches through ``signoff sim`` with the corners of sweeps/crossings.toml, two runs at once by default (``JOBS=2``), and taiquad/crossings.py gathers every figure the runs print into build/crossings/crossings.rst and crossings.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd, MIM, HBT
   * - tt (reference)
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold_low
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -20 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs_cold_low
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ss_bcs_cold_high
     - ss
     - 1.32 V
     - -20 C
     - bcs
   * - ff_wcs_hot_low
     - ff
     - 1.08 V
     - 85 C
     - wcs
   * - ff_wcs_hot_high
     - ff
     - 1.32 V
     - 85 C
     - wcs

ss_cold_low is the sign-off corner ss_cold and is run again so that the table is complete on one revision.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - What it runs
     - CPU a run, schematic core
   * - bias
     - benches/bias.sp
     - Whole macro in reception, RF and LO sources at 0 V behind 50 ohm (LO static), 50 ns transient. Every branch current of the bias block, the Gm, bleed, quad pair and LO tail currents, read from the devices at the last time point, and the bias nodes, node X and the output common mode.
     - 2 s
   * - lo_buffer
     - benches/lo_swing.sp
     - Whole macro in reception, LO at 0 dBm available from 50 ohm a side, 15 ns transient. Differential peak and common mode of gate_p - gate_n over the last 5 ns, and the highest and lowest gate_p.
     - 12 s
   * - comparator
     - benches/blocks/comparator_tb.sp
     - The block bench, run by taiquad/block_bench.py with the corner's models, temperature and supply and an input common mode of vdd - 0.38 V. Trip points with swap low and high, wrong decisions of the two pattern runs, the longest strobe to decision delay and the energy of one decision.
     - 40 s
   * - trim_dac
     - benches/dac.sp
     - As in sign-off (trim_lsb).
     - 50 s
   * - core
     - benches/mixer.sp
     - As in sign-off (gain, compression), run last.
     - 330 s

The block bench of the comparator sets its own 1.2 V supply and 27 C, which ``signoff sim`` refuses at another corner, so it is not run as a plain deck. taiquad/block_bench.py replaces its model, temperature and supply lines with the corner's and prints its figures as ``name = value``. The bias bench reads the devices of the bias block and the core by instance name (one line a current), so a change of the block's instances needs the same change in the bench. The drawn core's devices are renumbered in its extracted netlist, so the target runs the bias bench with ``--schematic`` and every other bench on the extracted core.

Run on the extracted core
-------------------------

``make crossings JOBS=7`` was run from 17:02 to 17:12 UTC on 24 December 2026 in the working tree of revision 07f9ebb, whose uncommitted changes were to documents, the plots' labels and the Makefile's test target, none of which the target reads. Its runs took 2,993 CPU seconds and 10.4 minutes of wall time, while ``make tester`` shared the machine. The circuits are those of the CI run on revision 1e14ecf; the mixer bench reads the gain change at the 50 MHz beat (doc/design_notes.rst). The mixer, LO swing and DAC benches ran on Magic's extraction of the drawn core and the schematics of the other blocks. The bias bench ran with ``--schematic``, because it reads the core's devices by name. No mismatch is drawn.

Every run at every crossing ended and printed its figures, and every specification row that these benches carry is met at every crossing. The comparator made no wrong decision at any crossing.

.. list-table::
   :header-rows: 1

   * - Finding
     - Crossing
     - Figure
   * - Lowest conversion gain, 0.91 dB above the specification's 6 dB. It is a row of signoff/crossings.toml.
     - ff_hot_low
     - 6.91 dB
   * - Largest gain change, within the specification's 1 dB. It is a row of signoff/crossings.toml, with the gain there (9.20 dB).
     - ff_wcs_hot_low
     - 0.58 dB
   * - Least quad drain-source voltage at -14 dBm below the review's 50 mV floor, only at this crossing (65 mV at ss_cold_low). The floor is open on signoff/pending (quad_headroom_mismatch).
     - ff_wcs_hot_low
     - 37 mV
   * - Trim step within the specification's 1.5 mV at every crossing. Its largest value is a row of signoff/crossings.toml. At low-resistance rppd the range is 22.5 mV either side, which covers the untrimmed spread (2.19 mV sigma at ss_cold).
     - ss_bcs_cold_low to ff_wcs_hot_high
     - 0.716 to 1.087 mV
   * - LO swing at the quad gates within 0.34 to 0.43 V differential peak, 12 % either side of its mean, against the budget of 0.35 to 0.5 V within 10 %.
     - ff_hot_low, ff_wcs_hot_high
     - 0.338 V, 0.426 V
   * - The vb_quad stack's PMOS source leaves triode only above 1.08 V at slow and cold, so its current falls with the supply there. The LO tail carries 2.5 mA without the LO at slow and cold, against 3.2 mA with it running (recovery bench).
     - ss_cold_low
     - quad_replica_ua 175 uA against 185 uA at tt, lo_tail_ma 2.52 mA

The run before it, from 09:20 to 09:29 UTC on a clean clone of revision f6db1df with the same circuits and the gain change read at the 5 MHz beat, gave the same gain change to within 0.01 dB and the same quad drain-source voltage to within 5 mV: 0.59 dB of gain change and 35 mV at ff_wcs_hot_low, 67 mV at ss_cold_low. The run before that, from 05:04 to 05:59 UTC on revision 53a3b88 with the core drawn in 3 um Gm and 4 um quad fingers and the node X replica at 1.6 kohm, gave the lowest gain of 6.92 dB at ff_hot_low, a largest gain change of 0.72 dB at ff_wcs_hot_low and a least quad drain-source voltage of 40 mV at ss_cold_low and -2 mV at ff_wcs_hot_low.

An earlier run of the target on the schematic, from 02:22 to 02:50 UTC on revision 92a2f76 with the bias and core then being changed, gave 1.061 dB of gain change at ff_wcs_hot_low, over the specification's 1 dB. Node X was lowered after it (doc/design_notes.rst), and that crossing was kept as rows.

Rows in CI
----------

Three crossings are kept as rows in signoff/crossings.toml, a configuration of its own that CI runs whole, with the core extracted from its layout like signoff/taiquad.toml. It holds only these corners and rows. The figures are from the CI run on revision 1e14ecf (doc/results.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Limit
     - Extracted core
   * - gain_hot_low (mixer.gain_db)
     - ff_hot_low
     - at least 6 dB
     - 6.91 dB
   * - gain_wcs_hot_low (mixer.gain_db)
     - ff_wcs_hot_low
     - at least 6 dB
     - 9.20 dB
   * - compression_wcs_hot_low (mixer.gain_change_db)
     - ff_wcs_hot_low
     - at most 1 dB
     - 0.58 dB
   * - trim_lsb_crossing (dac.lsb_mv)
     - ff_wcs_hot_high
     - at most 1.5 mV
     - 1.09 mV

Figures
-------

The tables below are the build/crossings/crossings.rst of this run, written by taiquad/crossings.py and copied unchanged. Currents and voltages carry their unit in the figure's name. The mixer's figures are taken with the LO running, the bias bench's with the LO static and the core as its schematic.

bias
~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_cold_low
     - ss_bcs_cold_high
     - ff_wcs_hot_low
     - ff_wcs_hot_high
   * - bleed_ma
     - 2.14
     - 2.029
     - 2.208
     - 2.088
     - 2.037
     - 2.215
     - 2.08
     - 2.22
   * - bleed_ref_ua
     - 352.3
     - 338.9
     - 362.1
     - 344.6
     - 338.9
     - 362.1
     - 344.6
     - 361.3
   * - dac_ref_ua
     - 14.03
     - 13.41
     - 13.5
     - 14.44
     - 13.01
     - 13.19
     - 14.76
     - 14.86
   * - gm_ma
     - 3.33
     - 3.157
     - 3.269
     - 3.38
     - 3.111
     - 3.242
     - 3.397
     - 3.507
   * - gm_replica_ua
     - 1607
     - 1548
     - 1582
     - 1624
     - 1505
     - 1547
     - 1658
     - 1682
   * - idd_ma
     - 12.26
     - 11.1
     - 12.21
     - 12.26
     - 10.94
     - 12.07
     - 12.37
     - 13.05
   * - lo_divider_ua
     - 58.27
     - 48.05
     - 58.73
     - 57.6
     - 58.56
     - 71.57
     - 47.25
     - 57.75
   * - lo_tail_ma
     - 3.237
     - 2.523
     - 3.309
     - 3.131
     - 2.488
     - 3.247
     - 3.173
     - 3.581
   * - node_x_v
     - 0.2517
     - 0.2467
     - 0.2743
     - 0.2295
     - 0.2115
     - 0.234
     - 0.2679
     - 0.293
   * - out_cm_v
     - 0.8408
     - 0.7085
     - 0.9721
     - 0.7237
     - 0.7872
     - 1.041
     - 0.6407
     - 0.8915
   * - pmos_ref_ua
     - 46.75
     - 45.75
     - 46.02
     - 47.22
     - 44.49
     - 45
     - 48.19
     - 48.44
   * - quad_gate_v
     - 0.8068
     - 0.8824
     - 0.8958
     - 0.7071
     - 0.8341
     - 0.8444
     - 0.7611
     - 0.7689
   * - quad_pair_ma
     - 1.19
     - 1.128
     - 1.061
     - 1.292
     - 1.074
     - 1.026
     - 1.318
     - 1.287
   * - quad_replica_ua
     - 185.4
     - 175.2
     - 182.3
     - 187.8
     - 172.6
     - 178.9
     - 190.6
     - 194.6
   * - ref_ua
     - 50
     - 50
     - 50
     - 50
     - 50
     - 50
     - 50
     - 50
   * - tail_diode_ua
     - 47.01
     - 45.46
     - 46.29
     - 47.49
     - 44.23
     - 45.28
     - 48.45
     - 49.11
   * - vb_bleed_v
     - 0.3783
     - 0.2251
     - 0.4511
     - 0.3209
     - 0.2251
     - 0.4511
     - 0.3209
     - 0.5495
   * - vb_dac_v
     - 0.5624
     - 0.4017
     - 0.6408
     - 0.4976
     - 0.4058
     - 0.644
     - 0.4938
     - 0.7327
   * - vb_lo_v
     - 0.8959
     - 0.8065
     - 0.9857
     - 0.8062
     - 0.8057
     - 0.9848
     - 0.8069
     - 0.9862
   * - vb_quad_v
     - 0.8068
     - 0.8824
     - 0.8958
     - 0.7071
     - 0.8341
     - 0.8444
     - 0.7611
     - 0.7689
   * - vb_tail_v
     - 0.5553
     - 0.6048
     - 0.6071
     - 0.5066
     - 0.6014
     - 0.6043
     - 0.5099
     - 0.512
   * - vg_gm_v
     - 0.6524
     - 0.7169
     - 0.7182
     - 0.5776
     - 0.7191
     - 0.7211
     - 0.5728
     - 0.5739

comparator
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_cold_low
     - ss_bcs_cold_high
     - ff_wcs_hot_low
     - ff_wcs_hot_high
   * - common_v
     - 0.82
     - 0.7
     - 0.94
     - 0.7
     - 0.7
     - 0.94
     - 0.7
     - 0.94
   * - energy_pj
     - 0.5812
     - 0.281
     - 0.679
     - 0.5084
     - 0.2966
     - 0.6596
     - 0.5231
     - 0.8953
   * - failures
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - residual_after_swap_mv
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - trip_swap_high_mv
     - -0.004883
     - -0.004883
     - -0.004883
     - -0.004883
     - -0.004883
     - -0.004883
     - -0.004883
     - -0.004883
   * - trip_swap_low_mv
     - 0.004883
     - 0.004883
     - 0.004883
     - 0.004883
     - 0.004883
     - 0.004883
     - 0.004883
     - 0.004883
   * - worst_delay_ps
     - 521
     - 885.8
     - 496.1
     - 559.1
     - 885
     - 493.5
     - 559
     - 406.1

dac
~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_cold_low
     - ss_bcs_cold_high
     - ff_wcs_hot_low
     - ff_wcs_hot_high
   * - dnl_max_lsb
     - 0.02819
     - 0.05925
     - 0.04837
     - 0.03702
     - 0.03176
     - 0.02462
     - 0.04463
     - 0.04115
   * - lsb_mv
     - 0.8996
     - 0.9252
     - 0.9458
     - 0.8313
     - 0.7157
     - 0.7382
     - 1.06
     - 1.087
   * - range_mv
     - 56.68
     - 58.29
     - 59.58
     - 52.37
     - 45.09
     - 46.51
     - 66.79
     - 68.47

lo_swing
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_cold_low
     - ss_bcs_cold_high
     - ff_wcs_hot_low
     - ff_wcs_hot_high
   * - gate_max_v
     - 1.003
     - 1.089
     - 1.115
     - 0.8793
     - 1.001
     - 1.021
     - 0.9706
     - 0.9953
   * - gate_min_v
     - 0.5959
     - 0.6453
     - 0.6621
     - 0.5208
     - 0.6298
     - 0.6394
     - 0.5516
     - 0.5462
   * - lo_cm_v
     - 0.803
     - 0.8773
     - 0.8919
     - 0.7035
     - 0.829
     - 0.8388
     - 0.758
     - 0.7659
   * - lo_peak_v
     - 0.3784
     - 0.4112
     - 0.4168
     - 0.3377
     - 0.3437
     - 0.3514
     - 0.4
     - 0.4261

mixer
~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ss_bcs_cold_low
     - ss_bcs_cold_high
     - ff_wcs_hot_low
     - ff_wcs_hot_high
   * - gain_c40_db
     - 9.803
     - 11.16
     - 11.77
     - 6.903
     - 8.694
     - 9.325
     - 9.165
     - 10.41
   * - gain_change_db
     - 0.2943
     - 0.4363
     - 0.2634
     - 0.2955
     - 0.3512
     - 0.315
     - 0.5836
     - 0.2667
   * - gain_db
     - 9.836
     - 11.18
     - 11.83
     - 6.913
     - 8.657
     - 9.352
     - 9.195
     - 10.46
   * - gain_m14_db
     - 9.509
     - 10.73
     - 11.5
     - 6.608
     - 8.343
     - 9.01
     - 8.581
     - 10.15
   * - idd_ma
     - 12.79
     - 12.08
     - 12.7
     - 12.82
     - 11.84
     - 12.51
     - 12.95
     - 13.51
   * - load_ma
     - 1.294
     - 1.235
     - 1.175
     - 1.383
     - 1.166
     - 1.12
     - 1.417
     - 1.401
   * - node_x_v
     - 0.3027
     - 0.3048
     - 0.3423
     - 0.2655
     - 0.2538
     - 0.2831
     - 0.3158
     - 0.3508
   * - out_cm_v
     - 0.7915
     - 0.6552
     - 0.916
     - 0.682
     - 0.7481
     - 1.001
     - 0.5865
     - 0.8324
   * - quad_vds_min_m14_v
     - 0.2376
     - 0.06535
     - 0.2674
     - 0.2275
     - 0.2704
     - 0.4782
     - 0.03734
     - 0.2105

Judged rows
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Trim step at the differential output
     - at most 1.5
     - 1.0868
     - mV
     - ff_wcs_hot_high
     - 0.71573
     - 1.0868
     - met on the schematic
   * - Conversion gain at every corner
     - at least 6
     - 6.9125
     - dB
     - ff_hot_low
     - 6.9125
     - 11.827
     - met on the schematic
   * - Gain change, magnitude, from -40 dBm to -14 dBm available RF input
     - at most 1
     - 0.58356
     - dB
     - ff_wcs_hot_low
     - 0.26336
     - 0.58356
     - met on the schematic
