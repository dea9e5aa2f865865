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
   * - bias, core
     - benches/operating_point.sp
     - Whole macro in reception, LO at 0 dBm available, an operating point with the LO source at its zero crossing and then 15 ns with the LO running. Node X, the Gm replica's drain and the Gm's saturation voltage still, then node X's mean and lowest point, the quad pair, Gm and LO tail currents and the quad gate swing over the last 5 ns, and the Gm's margin over its saturation voltage.
     - 15 s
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

The block bench of the comparator sets its own 1.2 V supply and 27 C, which ``signoff sim`` refuses at another corner, so it is not run as a plain deck. taiquad/block_bench.py replaces its model, temperature and supply lines with the corner's and prints its figures as ``name = value``. The bias and operating-point benches read the devices of the bias block and the core by instance name, so a change of the block's instances needs the same change in the benches. The drawn core's devices are renumbered in its extracted netlist, so the target runs those two benches with ``--schematic`` and every other bench on the extracted core.

Run on the extracted core
-------------------------

``make crossings JOBS=3`` was run from 23:34 to 23:56 UTC on 24 December 2026 on revision 0c6c787, while a trim run at ss_cold shared the machine. Its runs took about 3,550 CPU seconds. The mixer, LO swing and DAC benches ran on Magic's extraction of the drawn core and the schematics of the other blocks, with their estimated wire loads. The bias bench ran with ``--schematic``, because it reads the core's devices by name. The operating-point bench was added to the target after this run and was run alone at every crossing on revision 0d9d1d0, whose circuits are the same, with the command that the target now gives it. No mismatch is drawn.

Every run at every crossing ended and printed its figures, and every specification row that these benches carry is met at every crossing. The comparator made no wrong decision at any crossing.

.. list-table::
   :header-rows: 1

   * - Finding
     - Crossing
     - Figure
   * - Lowest conversion gain, 1.43 dB above the specification's 6 dB (6.91 dB before the repairs of R18 and R19). It is a row of signoff/crossings.toml.
     - ff_hot_low
     - 7.43 dB
   * - Largest gain change, within the specification's 1 dB (0.58 dB before). It is a row of signoff/crossings.toml, with the gain there (9.19 dB).
     - ff_wcs_hot_low
     - 0.38 dB
   * - Quad pair current with the LO running, one load's current and half the DAC's, within 1.14 to 1.26 mA at every crossing over the mixer bench's window (1.19 to 1.45 mA before, schematic core). Read over 210 to 410 ns, after the LO's start has settled, it is 1.1386 mA at ss_bcs_cold_low (doc/design_notes.rst).
     - ss_bcs_cold_low, ff_wcs_hot_high
     - 1.142 mA, 1.254 mA
   * - Least margin of node X's lowest point over the Gm's saturation voltage, a row of signoff/crossings.toml (-7 mV at ff_hot_low before, schematic core).
     - ff_wcs_hot_low
     - 59 mV
   * - LO swing at the quad gates within 0.35 to 0.5 V differential peak at every crossing (0.338 to 0.426 V before).
     - ff_hot_low, ss_cold_high
     - 0.372 V, 0.480 V
   * - Least quad drain-source voltage at -14 dBm, above the review's 50 mV floor at every crossing (37 mV at ff_wcs_hot_low before). The floor stays open on signoff/pending for the mismatch sample with the most quad current (quad_headroom_mismatch).
     - ss_cold_low
     - 73 mV
   * - Trim step within the specification's 1.5 mV at every crossing. Its largest value is a row of signoff/crossings.toml. At low-resistance rppd the range is 22 mV either side, which covers the untrimmed spread.
     - ss_bcs_cold_low to ff_wcs_hot_high
     - 0.706 to 1.068 mV

The LO tail current is a gate-source voltage over rppd, so it moves with the MOS corner and against the rppd corner, from 2.72 mA at ss_cold_low to 4.48 mA at ss_bcs_cold_high with the LO still (bias bench), and the swing stays within 0.37 to 0.48 V. The quad pair current still rises about 6 % from 1.08 to 1.32 V, because node X follows the quad's drain voltage and the Gm replica's drain does not (doc/design_notes.rst).

Rows in CI
----------

Five rows at three crossings are kept in signoff/crossings.toml, a configuration of its own that CI runs whole, with the core extracted from its layout like signoff/taiquad.toml. It holds only these corners and rows. The figures are from the crossing run above.

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Limit
     - Extracted core
   * - gain_hot_low (mixer.gain_db)
     - ff_hot_low
     - at least 6 dB
     - 7.43 dB
   * - gain_wcs_hot_low (mixer.gain_db)
     - ff_wcs_hot_low
     - at least 6 dB
     - 9.19 dB
   * - compression_wcs_hot_low (mixer.gain_change_db)
     - ff_wcs_hot_low
     - at most 1 dB
     - 0.38 dB
   * - gm_margin_wcs_hot_low (mixer.gm_margin_mv)
     - ff_wcs_hot_low
     - at least 40 mV
     - 59 mV
   * - trim_lsb_crossing (dac.lsb_mv)
     - ff_wcs_hot_high
     - at most 1.5 mV
     - 1.07 mV

Figures
-------

The tables below are the build/crossings/crossings.rst of this run, written by taiquad/crossings.py and copied unchanged. Currents and voltages carry their unit in the figure's name. The mixer's figures are taken with the LO running, the bias bench's with the LO static and the core as its schematic, and the operating-point bench's with the core as its schematic.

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
     - 2.136
     - 2.027
     - 2.209
     - 2.076
     - 2.027
     - 2.209
     - 2.076
     - 2.219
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
     - 3.172
     - 3.014
     - 3.24
     - 3.118
     - 2.991
     - 3.222
     - 3.13
     - 3.323
   * - gm_replica_ua
     - 592.3
     - 570.4
     - 582.8
     - 599.4
     - 554.8
     - 570
     - 611.6
     - 620.3
   * - idd_ma
     - 12.46
     - 11.13
     - 12.88
     - 12.1
     - 11.33
     - 13.5
     - 11.67
     - 12.54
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
     - 3.628
     - 2.724
     - 3.84
     - 3.406
     - 2.965
     - 4.485
     - 2.964
     - 3.326
   * - node_x_v
     - 0.2739
     - 0.2536
     - 0.267
     - 0.2839
     - 0.254
     - 0.2672
     - 0.282
     - 0.2963
   * - out_cm_v
     - 0.8891
     - 0.7571
     - 0.9823
     - 0.7951
     - 0.8185
     - 1.045
     - 0.7322
     - 0.9551
   * - pmos_ref_ua
     - 46.76
     - 45.75
     - 46.02
     - 47.23
     - 44.49
     - 45
     - 48.2
     - 48.45
   * - quad_gate_v
     - 0.8182
     - 0.8778
     - 0.8848
     - 0.7467
     - 0.8732
     - 0.8808
     - 0.7505
     - 0.7545
   * - quad_pair_ma
     - 1.036
     - 0.9868
     - 1.031
     - 1.042
     - 0.964
     - 1.012
     - 1.054
     - 1.104
   * - quad_replica_ua
     - 185.2
     - 175.5
     - 182.4
     - 187.1
     - 171
     - 178.5
     - 190.9
     - 194.8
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
     - 54.18
     - 52.79
     - 55.01
     - 53.32
     - 63.31
     - 66.42
     - 44.27
     - 45.16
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
     - 0.8182
     - 0.8778
     - 0.8848
     - 0.7467
     - 0.8732
     - 0.8808
     - 0.7505
     - 0.7545
   * - vb_tail_v
     - 0.5758
     - 0.624
     - 0.6296
     - 0.5257
     - 0.6493
     - 0.6564
     - 0.4956
     - 0.4987
   * - vg_gm_v
     - 0.6443
     - 0.7112
     - 0.7179
     - 0.5602
     - 0.7103
     - 0.7172
     - 0.5609
     - 0.5667

operating_point
~~~~~~~~~~~~~~~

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
   * - gm_margin_mv
     - 79.55
     - 85.06
     - 97.78
     - 65.84
     - 90.39
     - 101.1
     - 59.79
     - 73.69
   * - gm_running_ma
     - 3.344
     - 3.2
     - 3.441
     - 3.254
     - 3.171
     - 3.42
     - 3.267
     - 3.477
   * - gm_still_ma
     - 3.172
     - 3.014
     - 3.24
     - 3.118
     - 2.991
     - 3.222
     - 3.13
     - 3.323
   * - gm_vdsat_v
     - 0.2189
     - 0.2004
     - 0.2042
     - 0.2348
     - 0.1999
     - 0.2038
     - 0.2352
     - 0.2382
   * - lo_peak_v
     - 0.4486
     - 0.5018
     - 0.5084
     - 0.3893
     - 0.4943
     - 0.5059
     - 0.3936
     - 0.4217
   * - lo_tail_ma
     - 3.935
     - 3.828
     - 4.104
     - 3.758
     - 4.37
     - 4.827
     - 3.22
     - 3.47
   * - node_x_running_v
     - 0.3443
     - 0.3357
     - 0.3584
     - 0.336
     - 0.3343
     - 0.3582
     - 0.3336
     - 0.3556
   * - node_x_still_v
     - 0.2739
     - 0.2536
     - 0.267
     - 0.2839
     - 0.254
     - 0.2672
     - 0.282
     - 0.2963
   * - quad_pair_running_ma
     - 1.223
     - 1.193
     - 1.249
     - 1.19
     - 1.163
     - 1.228
     - 1.202
     - 1.269
   * - quad_pair_still_ma
     - 1.036
     - 0.9868
     - 1.031
     - 1.042
     - 0.964
     - 1.012
     - 1.054
     - 1.104
   * - replica_drain_v
     - 0.3291
     - 0.3156
     - 0.3212
     - 0.3393
     - 0.3128
     - 0.3186
     - 0.3415
     - 0.3447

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
     - 0.6053
     - 0.298
     - 0.7077
     - 0.5273
     - 0.3134
     - 0.6891
     - 0.5416
     - 0.9237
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
     - 540.2
     - 915.2
     - 514.3
     - 574.2
     - 914.1
     - 512.4
     - 575.1
     - 420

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
     - 0.03003
     - 0.06057
     - 0.0508
     - 0.0701
     - 0.04699
     - 0.03108
     - 0.04072
     - 0.04108
   * - lsb_mv
     - 0.8825
     - 0.9132
     - 0.9421
     - 0.7936
     - 0.7062
     - 0.7431
     - 1.032
     - 1.068
   * - range_mv
     - 55.6
     - 57.53
     - 59.35
     - 50
     - 44.49
     - 46.81
     - 64.98
     - 67.26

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
     - 1.037
     - 1.11
     - 1.134
     - 0.9352
     - 1.089
     - 1.119
     - 0.9488
     - 0.9676
   * - gate_min_v
     - 0.5854
     - 0.6041
     - 0.6215
     - 0.5452
     - 0.5956
     - 0.6153
     - 0.5508
     - 0.5407
   * - lo_cm_v
     - 0.8142
     - 0.8702
     - 0.8796
     - 0.7438
     - 0.8646
     - 0.8738
     - 0.7481
     - 0.7517
   * - lo_peak_v
     - 0.4252
     - 0.4748
     - 0.4795
     - 0.371
     - 0.4685
     - 0.4783
     - 0.3745
     - 0.3996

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
     - 9.919
     - 11.2
     - 11.91
     - 7.402
     - 9.291
     - 9.984
     - 9.146
     - 10.03
   * - gain_change_db
     - 0.2441
     - 0.3571
     - 0.2356
     - 0.2554
     - 0.2322
     - 0.1986
     - 0.3848
     - 0.2655
   * - gain_db
     - 9.962
     - 11.22
     - 11.98
     - 7.425
     - 9.284
     - 10.02
     - 9.19
     - 10.08
   * - gain_m14_db
     - 9.675
     - 10.84
     - 11.67
     - 7.147
     - 9.059
     - 9.785
     - 8.761
     - 9.761
   * - gm_margin_mv
     - 78.51
     - 83.86
     - 96.69
     - 64.8
     - 88.63
     - 100.3
     - 59.08
     - 72.66
   * - idd_ma
     - 13.08
     - 12.39
     - 13.48
     - 12.7
     - 12.9
     - 14.18
     - 12.17
     - 12.95
   * - lo_peak_v
     - 0.426
     - 0.4775
     - 0.4802
     - 0.3717
     - 0.4702
     - 0.4791
     - 0.3751
     - 0.4002
   * - load_ma
     - 1.156
     - 1.12
     - 1.183
     - 1.125
     - 1.095
     - 1.165
     - 1.134
     - 1.198
   * - node_x_min_v
     - 0.2975
     - 0.2843
     - 0.301
     - 0.2997
     - 0.2886
     - 0.3042
     - 0.2943
     - 0.311
   * - node_x_v
     - 0.3387
     - 0.3276
     - 0.3511
     - 0.3319
     - 0.3271
     - 0.3513
     - 0.3295
     - 0.3502
   * - out_cm_v
     - 0.835
     - 0.695
     - 0.9131
     - 0.7562
     - 0.7681
     - 0.9883
     - 0.685
     - 0.9029
   * - quad_pair_ma
     - 1.208
     - 1.168
     - 1.232
     - 1.178
     - 1.142
     - 1.213
     - 1.19
     - 1.254
   * - quad_vds_min_m14_v
     - 0.236
     - 0.07252
     - 0.2478
     - 0.2185
     - 0.1906
     - 0.3718
     - 0.1173
     - 0.2907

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
     - 1.0676
     - mV
     - ff_wcs_hot_high
     - 0.70618
     - 1.0676
     - met on the schematic
   * - Conversion gain at every corner
     - at least 6
     - 7.4248
     - dB
     - ff_hot_low
     - 7.4248
     - 11.977
     - met on the schematic
   * - Gain change, magnitude, from -40 dBm to -14 dBm available RF input
     - at most 1
     - 0.38481
     - dB
     - ff_wcs_hot_low
     - 0.19857
     - 0.38481
     - met on the schematic
