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
     - CPU a run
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

Run on the schematic
--------------------

``make crossings`` was run once from 02:22 to 02:50 UTC on 24 December 2026 on revision 92a2f76 with the working tree's circuits/bias.sp and circuits/core.sp, which were being changed at the time and were not yet committed (sha256 f9482765 and 3c86b084). The other circuits were as committed. Both ``signoff sim`` calls of the target netlisted the same sources. The sweep configuration had no layout key then, so every figure is a schematic figure, without mismatch. The gain, compression and trim_lsb rows were added to sweeps/crossings.toml after this run, so its tables carry no judged rows, and the comparisons below are read from the figures.

Every run at every crossing ended and printed its figures. The comparator made no wrong decision at any crossing, and its trip points read 4.9 uV either way, half a step of the bench's bisection, as no mismatch is drawn.

.. list-table::
   :header-rows: 1

   * - Finding
     - Crossing
     - Figure
   * - The gain change from -40 to -14 dBm is above the specification's 1 dB, so the compression row is missed. The quad's least drain-source voltage at -14 dBm is negative and the output common mode sits 0.50 V below the 1.08 V supply, because high-resistance loads meet the fast quad's 1.49 mA.
     - ff_wcs_hot_low
     - 1.061 dB, quad_vds_min_m14_v -0.081 V, out_cm_v 0.579 V
   * - Least quad drain-source voltage at -14 dBm below the 50 mV of review case R6 at every crossing but ss_bcs_cold_low and ss_bcs_cold_high, and below zero at three of them. Compression at ss_cold_low is 0.83 dB.
     - ss_cold_low, ff_wcs_hot_high, ff_wcs_hot_low
     - -0.065 V, -0.025 V, -0.081 V (tt 0.030 V)
   * - Lowest conversion gain, 1.2 dB above the specification's 6 dB. It is lower at ff_wcs_hot_low than at ff_hot_low, the crossing that signoff/crossings.toml keeps as a row.
     - ff_wcs_hot_low, ff_hot_low
     - 7.16 dB, 7.51 dB
   * - Trim step within the specification's 1.5 mV at every crossing. At low-resistance rppd the range is 23 mV either side, below the DAC's budget of 30 mV either side.
     - ss_bcs_cold_low to ff_wcs_hot_high
     - lsb_mv 0.741 to 1.104 mV, range 46.7 mV at ss_bcs_cold_low
   * - LO swing at the quad gates within 0.35 to 0.5 V, but spread about 15 % either side of its mean against a budget of 10 %. The gate peak at ss_cold_high is 38 mV above the supply.
     - ff_hot_low, ss_cold_low, ss_cold_high
     - 0.352 V, 0.472 V, gate_max_v 1.358 V
   * - The vb_quad stack's current falls with the supply at slow and cold.
     - ss_cold_low
     - quad_replica_ua 136 uA against 178 uA at tt

Rows in CI
----------

Two crossings are kept as rows in signoff/crossings.toml, a configuration of its own that CI runs whole, with the core extracted from its layout like signoff/taiquad.toml. It holds only these two corners and rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Limit
     - Schematic core
     - Extracted core
   * - gain_hot_low (mixer.gain_db)
     - ff_hot_low
     - at least 6 dB
     - 7.79 dB
     - 6.42 dB
   * - trim_lsb_crossing (dac.lsb_mv)
     - ff_wcs_hot_high
     - at most 1.5 mV
     - 1.093 mV
     - 1.093 mV

Both columns come from ``signoff run signoff/crossings.toml --only lock,spec -j 2``, run at 02:58 UTC before the configuration had its layout key and at 03:04 UTC after, on revision 92a2f76 with the working tree's circuits/bias.sp, circuits/core.sp and circuits/lo_buffer.sp (sha256 3d5559d7, 3c86b084 and 4122e81c) and the core drawn by layout/core.py (sha256 347382b5). The two runs took 413 and 716 CPU seconds. Both rows are met, but the extracted core keeps only 0.42 dB of gain over the specification's 6 dB at ff_hot_low and loses 1.4 dB against its schematic.

A whole ``signoff run signoff/crossings.toml -j 2`` at 04:46 UTC on revision 7ade51e ended SIGNOFF PASS in 487 CPU seconds, every check but lock and spec being not applicable, so CI adds no run beyond the two rows. That run simulated a core netlist with its fingers merged, which has since been dropped because it understates node X, so its 7.82 dB does not stand for the extracted core.

Figures
-------

The tables below are the build/crossings/crossings.rst of this run, written by taiquad/crossings.py and copied unchanged. Currents and voltages carry their unit in the figure's name. The mixer's quad figures are taken with the LO running, the bias bench's with the LO static.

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
     - 1.99
     - 1.902
     - 2.052
     - 1.942
     - 1.905
     - 2.066
     - 1.935
     - 2.06
   * - bleed_ref_ua
     - 332.6
     - 320.3
     - 341.9
     - 325.4
     - 320.3
     - 341.9
     - 325.4
     - 340.8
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
     - 3.254
     - 3.104
     - 3.204
     - 3.291
     - 3.035
     - 3.148
     - 3.337
     - 3.45
   * - gm_replica_ua
     - 1607
     - 1546
     - 1582
     - 1625
     - 1504
     - 1547
     - 1658
     - 1683
   * - idd_ma
     - 12.08
     - 10.94
     - 12.06
     - 12.06
     - 10.74
     - 11.86
     - 12.2
     - 12.91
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
     - 3.172
     - 3.581
   * - node_x_v
     - 0.4182
     - 0.3292
     - 0.4604
     - 0.377
     - 0.3163
     - 0.3911
     - 0.4046
     - 0.4983
   * - out_cm_v
     - 0.8174
     - 0.683
     - 0.9406
     - 0.7072
     - 0.7715
     - 1.025
     - 0.6114
     - 0.8558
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
     - 1.018
     - 0.9945
     - 1.127
     - 0.8974
     - 0.9693
     - 1.038
     - 0.9455
     - 1.031
   * - quad_pair_ma
     - 1.264
     - 1.203
     - 1.152
     - 1.35
     - 1.13
     - 1.082
     - 1.402
     - 1.39
   * - quad_replica_ua
     - 177.5
     - 135.9
     - 175.9
     - 178.2
     - 151
     - 175.6
     - 165.4
     - 190.8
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
     - 49.1
   * - vb_bleed_v
     - 0.3912
     - 0.2367
     - 0.4633
     - 0.3343
     - 0.2367
     - 0.4633
     - 0.3343
     - 0.5634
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
     - 1.018
     - 0.9945
     - 1.127
     - 0.8974
     - 0.9693
     - 1.038
     - 0.9455
     - 1.031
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
     - 0.6529
     - 0.7264
     - 0.7219
     - 0.5741
     - 0.7249
     - 0.7239
     - 0.5735
     - 0.5708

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
     - 0.01015
     - 0.01194
     - 0.006663
     - 0.02204
     - 0.02117
     - 0.02168
     - 0.008304
     - 0.006836
   * - lsb_mv
     - 0.9208
     - 0.9377
     - 0.9589
     - 0.8656
     - 0.7412
     - 0.7615
     - 1.071
     - 1.104
   * - range_mv
     - 58.01
     - 59.08
     - 60.41
     - 54.53
     - 46.7
     - 47.98
     - 67.5
     - 69.56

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
     - 1.224
     - 1.225
     - 1.358
     - 1.077
     - 1.158
     - 1.226
     - 1.158
     - 1.266
   * - gate_min_v
     - 0.7997
     - 0.7232
     - 0.8833
     - 0.7061
     - 0.7347
     - 0.8265
     - 0.7303
     - 0.8023
   * - lo_cm_v
     - 1.017
     - 0.9882
     - 1.126
     - 0.8962
     - 0.9645
     - 1.037
     - 0.9444
     - 1.03
   * - lo_peak_v
     - 0.3978
     - 0.4715
     - 0.4411
     - 0.3522
     - 0.3975
     - 0.3713
     - 0.4117
     - 0.4434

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
   * - gain_change_db
     - 0.4353
     - 0.8283
     - 0.3561
     - 0.4793
     - 0.2627
     - 0.2223
     - 1.061
     - 0.6629
   * - gain_db
     - 10.26
     - 11.28
     - 12.19
     - 7.513
     - 9.618
     - 10.05
     - 7.156
     - 10.35
   * - gain_m14_db
     - 9.828
     - 10.45
     - 11.83
     - 7.034
     - 9.355
     - 9.823
     - 6.095
     - 9.686
   * - idd_ma
     - 12.54
     - 12.29
     - 12.49
     - 12.52
     - 12.01
     - 12.25
     - 12.65
     - 13.28
   * - node_x_v
     - 0.4764
     - 0.4039
     - 0.5365
     - 0.4187
     - 0.3767
     - 0.4503
     - 0.4436
     - 0.5601
   * - out_cm_v
     - 0.7789
     - 0.6289
     - 0.894
     - 0.6781
     - 0.7347
     - 0.9934
     - 0.5794
     - 0.8116
   * - quad_pair_ma
     - 1.386
     - 1.36
     - 1.288
     - 1.451
     - 1.259
     - 1.195
     - 1.494
     - 1.518
   * - quad_pair_min_m14_ma
     - 0.1282
     - 0.05347
     - 0.02659
     - 0.3061
     - 0.09973
     - 0.0632
     - 0.2146
     - 0.1578
   * - quad_pair_min_ma
     - 0.7034
     - 0.5663
     - 0.4627
     - 0.943
     - 0.6523
     - 0.5755
     - 0.9986
     - 0.7532
   * - quad_vds_min_m14_v
     - 0.02991
     - -0.0648
     - 0.02566
     - 0.04883
     - 0.09994
     - 0.2701
     - -0.08063
     - -0.02535
