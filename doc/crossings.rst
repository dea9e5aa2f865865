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

``make crossings JOBS=3`` was run once from 05:04 to 05:59 UTC on 24 December 2026 on revision 53a3b88 (the circuits, benches and configurations of that revision, unchanged in the working tree). The mixer, LO swing and DAC benches ran on Magic's extraction of the drawn core and the schematics of the other blocks. The bias bench ran with ``--schematic``, because it reads the core's devices by name. No mismatch is drawn.

Every run at every crossing ended and printed its figures, and every specification row that these benches carry is met at every crossing. The comparator made no wrong decision at any crossing.

.. list-table::
   :header-rows: 1

   * - Finding
     - Crossing
     - Figure
   * - Lowest conversion gain, 0.92 dB above the specification's 6 dB. It is a row of signoff/crossings.toml.
     - ff_hot_low
     - 6.92 dB
   * - Largest gain change, within the specification's 1 dB. It is a row of signoff/crossings.toml, with the gain there (8.62 dB).
     - ff_wcs_hot_low
     - 0.72 dB
   * - Least quad drain-source voltage at -14 dBm below the review's 50 mV floor. The floor is open on signoff/pending (quad_headroom_mismatch).
     - ss_cold_low, ff_wcs_hot_low
     - 40 mV, -2 mV
   * - Trim step within the specification's 1.5 mV at every crossing. Its largest value is a row of signoff/crossings.toml. At low-resistance rppd the range is 23 mV either side, which covers the untrimmed spread (1.86 mV sigma at ss_cold).
     - ss_bcs_cold_low to ff_wcs_hot_high
     - 0.720 to 1.094 mV
   * - LO swing at the quad gates within 0.33 to 0.42 V differential peak, 11 % either side of its mean, against the budget of 0.35 to 0.5 V within 10 %.
     - ff_hot_low, ff_wcs_hot_high
     - 0.334 V, 0.420 V
   * - The vb_quad stack's PMOS source leaves triode only above 1.08 V at slow and cold, so its current falls with the supply there. The LO tail carries 2.5 mA without the LO at slow and cold, against 3.2 mA with it running (recovery bench).
     - ss_cold_low
     - quad_replica_ua 166 uA against 184 uA at tt, lo_tail_ma 2.52 mA

An earlier run of the target on the schematic, from 02:22 to 02:50 UTC on revision 92a2f76 with the bias and core then being changed, gave 1.061 dB of gain change at ff_wcs_hot_low, over the specification's 1 dB. Node X was lowered after it (doc/design_notes.rst), and that crossing was kept as rows.

Rows in CI
----------

Three crossings are kept as rows in signoff/crossings.toml, a configuration of its own that CI runs whole, with the core extracted from its layout like signoff/taiquad.toml. It holds only these corners and rows. The figures are from the CI run on revision 53a3b88 (doc/results.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Limit
     - Extracted core
   * - gain_hot_low (mixer.gain_db)
     - ff_hot_low
     - at least 6 dB
     - 6.92 dB
   * - gain_wcs_hot_low (mixer.gain_db)
     - ff_wcs_hot_low
     - at least 6 dB
     - 8.62 dB
   * - compression_wcs_hot_low (mixer.gain_change_db)
     - ff_wcs_hot_low
     - at most 1 dB
     - 0.72 dB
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
     - 2.128
     - 2.019
     - 2.196
     - 2.076
     - 2.027
     - 2.206
     - 2.065
     - 2.207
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
     - 3.282
     - 3.122
     - 3.229
     - 3.324
     - 3.06
     - 3.184
     - 3.359
     - 3.462
   * - gm_replica_ua
     - 1606
     - 1546
     - 1581
     - 1624
     - 1503
     - 1546
     - 1657
     - 1682
   * - idd_ma
     - 12.16
     - 11.02
     - 12.13
     - 12.15
     - 10.83
     - 11.95
     - 12.29
     - 12.96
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
     - 0.3113
     - 0.2916
     - 0.3387
     - 0.2844
     - 0.2575
     - 0.2871
     - 0.3311
     - 0.3643
   * - out_cm_v
     - 0.852
     - 0.7171
     - 0.9815
     - 0.7364
     - 0.799
     - 1.055
     - 0.6489
     - 0.9027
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
     - 0.8825
     - 0.9423
     - 0.9767
     - 0.777
     - 0.8934
     - 0.9102
     - 0.844
     - 0.8586
   * - quad_pair_ma
     - 1.154
     - 1.103
     - 1.033
     - 1.248
     - 1.033
     - 0.9778
     - 1.294
     - 1.255
   * - quad_replica_ua
     - 184.1
     - 166.3
     - 180.9
     - 186.4
     - 169.7
     - 178
     - 187.7
     - 193.7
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
     - 0.8825
     - 0.9423
     - 0.9767
     - 0.777
     - 0.8934
     - 0.9102
     - 0.844
     - 0.8586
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
     - 0.6621
     - 0.7298
     - 0.7301
     - 0.5844
     - 0.7305
     - 0.7324
     - 0.5808
     - 0.5815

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
     - 0.02824
     - 0.05911
     - 0.05329
     - 0.03509
     - 0.03279
     - 0.03879
     - 0.04593
     - 0.04308
   * - lsb_mv
     - 0.9059
     - 0.93
     - 0.9489
     - 0.841
     - 0.7201
     - 0.7387
     - 1.07
     - 1.094
   * - range_mv
     - 57.07
     - 58.59
     - 59.78
     - 52.98
     - 45.37
     - 46.53
     - 67.4
     - 68.91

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
     - 1.078
     - 1.149
     - 1.195
     - 0.9491
     - 1.061
     - 1.088
     - 1.052
     - 1.084
   * - gate_min_v
     - 0.6757
     - 0.7105
     - 0.7479
     - 0.5942
     - 0.693
     - 0.7102
     - 0.638
     - 0.6402
   * - lo_cm_v
     - 0.8802
     - 0.9388
     - 0.9745
     - 0.7748
     - 0.8899
     - 0.9073
     - 0.8417
     - 0.8569
   * - lo_peak_v
     - 0.3734
     - 0.4055
     - 0.4109
     - 0.3335
     - 0.3396
     - 0.3469
     - 0.3943
     - 0.4203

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
     - 0.273
     - 0.4719
     - 0.2406
     - 0.2942
     - 0.3194
     - 0.2779
     - 0.7205
     - 0.2725
   * - gain_db
     - 9.646
     - 10.9
     - 11.56
     - 6.924
     - 8.571
     - 9.163
     - 8.617
     - 10.23
   * - gain_m14_db
     - 9.373
     - 10.43
     - 11.32
     - 6.63
     - 8.252
     - 8.885
     - 7.897
     - 9.955
   * - idd_ma
     - 12.64
     - 12
     - 12.58
     - 12.64
     - 11.73
     - 12.36
     - 12.81
     - 13.37
   * - load_ma
     - 1.235
     - 1.193
     - 1.128
     - 1.31
     - 1.103
     - 1.052
     - 1.365
     - 1.343
   * - node_x_v
     - 0.3636
     - 0.351
     - 0.4075
     - 0.3223
     - 0.3026
     - 0.3388
     - 0.378
     - 0.4229
   * - out_cm_v
     - 0.8103
     - 0.6696
     - 0.9323
     - 0.7029
     - 0.766
     - 1.021
     - 0.6049
     - 0.8524
   * - quad_vds_min_m14_v
     - 0.1918
     - 0.03967
     - 0.2167
     - 0.1846
     - 0.2377
     - 0.4384
     - -0.001689
     - 0.1563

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
     - 1.0939
     - mV
     - ff_wcs_hot_high
     - 0.72011
     - 1.0939
     - met on the schematic
   * - Conversion gain at every corner
     - at least 6
     - 6.9244
     - dB
     - ff_hot_low
     - 6.9244
     - 11.561
     - met on the schematic
   * - Gain change, magnitude, from -40 dBm to -14 dBm available RF input
     - at most 1
     - 0.72054
     - dB
     - ff_wcs_hot_low
     - 0.24064
     - 0.72054
     - met on the schematic
