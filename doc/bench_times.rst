Bench times
===========

Runs on 26 December 2026
------------------------

Two runs of .ci/run on clean clones of revision 7ee02c9 with an empty HOME, one after the other on the eight-core development machine with nothing else running, measured with ``/usr/bin/time -v`` as the runs below. The circuits, benches and configurations are those of 2b95216 (the revision adds one printed line to the noise measurement and changes documents).

.. list-table::
   :header-rows: 1

   * - Run
     - Time (UTC, 26 December 2026)
     - CPU
     - Wall time
   * - first
     - 02:09 to 03:30
     - 153.3 min (9,063 s user, 136 s system)
     - 81.0 min
   * - second
     - 03:40 to 05:23
     - 197.9 min (11,714 s user, 163 s system)
     - 103.6 min

Both exited 0 with SIGNOFF PASS for core, crossings and taiquad and SIGNOFF OPEN for pair (return loss only), with the planted faults caught. Their reports differ only in the seconds of each check and the hashes of the built GDS and compiled logic. The pair's benches took 25.9 and 31.3 minutes by their run folders' times, against 21.6 and 19.1 minutes in the runs on 24eef64 and 2b95216, and iq_trim alone 19.4 and 23.2 against 16.0 and 13.9, so the same work ran slower on the machine that day. Read at the slower run, the whole run takes 197.9 CPU minutes against its 150, and the CI budget is back on signoff/pending (ci_budget). No bench was cut for it.

Runs with the I/Q pair
----------------------

Two runs of .ci/run on clean clones with an empty HOME (tests, then ``signoff run`` on signoff/core.toml, signoff/crossings.toml, signoff/pair.toml and signoff/taiquad.toml with two simulations at a time, faults included), one after the other on the eight-core development machine with nothing else running, measured with ``/usr/bin/time -v``. The second revision differs from the first in documents, the pending list, flow/config_iq.mk (now read on top of flow/config.mk, with the same figures from the pair_flow bench) and the tests' shared helper.

.. list-table::
   :header-rows: 1

   * - Run
     - Revision
     - Time (UTC, 25 December 2026)
     - CPU
     - Wall time
   * - first
     - 24eef64
     - 12:43 to 13:53
     - 133.5 min (7,902 s user, 107 s system)
     - 70.1 min
   * - second
     - 2b95216
     - 13:56 to 15:04
     - 129.5 min (7,656 s user, 113 s system)
     - 68.2 min

Both exited 0 with SIGNOFF PASS for core, crossings and taiquad and SIGNOFF OPEN for pair, whose only open row is the return loss (signoff/pending), and the planted pair fault was caught in both. Their reports hold the same figures as each other, and the pair's are those that the documents give from the CI run on revision 77e9399. Read at the slower run, the whole run takes 133.5 of its 150 CPU minutes.

The CPU of each pair bench is the time from the first file written in each run's folder to the last, summed over the bench's runs, in the first run with the second's in brackets; each run is one ngspice process on one thread (the flow runs OpenROAD on one thread), so these times are close to CPU time. The same sums give the branch's benches 110.2 min (108.6 min), so with the tests and sign-off's own checks the branch's configurations take about 112 of their 120 minutes and the pair about 22 of its 30, both read at the slower run. /usr/bin/time measures the whole run only, so this split between the configurations rests on the folders' times.

.. list-table::
   :header-rows: 1

   * - Pair bench
     - Runs
     - CPU a run
     - CPU in all
   * - iq_trim
     - 5 (3 corners, 2 samples at tt), each three short decks and two pair runs
     - 192 s (167 s)
     - 16.0 min (13.9 min)
   * - pair_flow
     - 1 (both timing corners)
     - 127 s (119 s)
     - 2.1 min (2.0 min)
   * - lo_path
     - 3
     - 40 s (39 s)
     - 2.0 min (1.9 min)
   * - lo_path under the fault polyphase_capacitor_size
     - 3
     - 28 s (25 s)
     - 1.4 min (1.3 min)
   * - gain_step
     - 3
     - 0.8 s (0.8 s)
     - 0.04 min (0.04 min)
   * - all
     - 15
     -
     - 21.6 min (19.1 min)

Runs of the branch on 0c08d18
-----------------------------

Two runs of .ci/run on clean clones of revision 0c08d18 with an empty HOME (tests, then ``signoff run`` on signoff/core.toml, signoff/crossings.toml and signoff/taiquad.toml with two simulations at a time, faults included), one after the other on the eight-core development machine with nothing else running, measured with ``/usr/bin/time -v``:

.. list-table::
   :header-rows: 1

   * - Run
     - Time (UTC, 25 December 2026)
     - CPU
     - Wall time
   * - first
     - 04:36 to 05:34
     - 109.9 min (6,500 s user, 91 s system)
     - 57.1 min
   * - second
     - 05:35 to 06:30
     - 104.8 min (6,199 s user, 88 s system)
     - 54.6 min

Both exited 0 with SIGNOFF PASS for each configuration, and their reports hold the same figures as each other and as the runs on a367457 and 54bba10 below, whose circuits, benches and configurations are those of 0c08d18 but for the search bench's as_printed key. The tests take under a minute, so read at the slower run the branch's three configurations take about 109 of their 120 CPU minutes, and the whole run with the pair's 30 minutes would take about 140 of 150. No bench was changed for this: the runs on a367457 and 54bba10 took 123.0 and 111.8 CPU minutes for the same work while they shared the machine with each other for 31 minutes, so the machine's own spread, about a sixth from the fastest to the slowest of the four runs, is as large as the room left.

The CPU of each bench below is the time from the creation of each run's first log to the last file written in its folder, summed over the bench's runs in the first run on 0c08d18, with the second run's in brackets. Each run is one ngspice process on one thread (the flow runs OpenROAD on one thread), so these times are close to CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU in all
   * - trim
     - 120 (40 samples at each corner)
     - 26.9 s (25.4 s)
     - 53.7 min (50.8 min)
   * - mixer
     - 3 in taiquad, 2 in crossings
     - 207 s, 197 s at the crossings (216 s, 226 s)
     - 16.9 min (18.4 min)
   * - search
     - 6 (2 samples at each corner), which also serve lo_recovery
     - 137 s (125 s)
     - 13.7 min (12.5 min)
   * - feedthrough
     - 18 (3 without mismatch, 15 with)
     - 26.0 s (23.6 s)
     - 7.8 min (7.1 min)
   * - dac
     - 3 in taiquad, 1 in crossings
     - 82 s, 73 s at the crossing (72 s, 80 s)
     - 5.3 min (4.9 min)
   * - model
     - 3, and 3 for the fault bleed_replica_gate
     - 71 s, 60 s under the fault (54 s, 56 s)
     - 6.5 min (5.5 min)
   * - noise
     - 3
     - 42 s (36 s)
     - 2.1 min (1.8 min)
   * - flow
     - 1 (both timing corners)
     - 116 s (99 s)
     - 1.9 min (1.7 min)
   * - logic
     - 1, and 1 for the fault logic_swap
     - 36 s, 37 s under the fault (34 s, 41 s)
     - 1.2 min (1.3 min)
   * - lo_enable
     - 3, and 3 for the fault lo_tail_nmos_pass
     - 4 s (3 s)
     - 0.4 min (0.4 min)
   * - core (signoff/core.toml)
     - 3, and 1 for the fault layout_quad_source
     - 15 s (18 s)
     - 0.8 min (0.9 min)

The trim bench is half of the run. No cheaper trim run that was tried keeps its figures (doc/design_notes.rst, including a clock made in the event domain, tried on revision 0c08d18).

Earlier runs of the repaired branch
-----------------------------------

The run of .ci/run on a clean clone of revision a367457 with an empty HOME (tests, then ``signoff run`` on signoff/core.toml, signoff/crossings.toml and signoff/taiquad.toml with two simulations at a time, faults included), from 01:33 to 02:37 UTC on 25 December 2026 on the eight-core development machine, took 123.0 CPU minutes (7,281 s user and 97 s system) and 63.7 minutes of wall time, measured with ``/usr/bin/time -v``. It exited 0 with SIGNOFF PASS for each configuration and wrote the same figures in each report as the run on revision 0d9d1d0 with eight simulations at once, which took 139.7 CPU minutes. The tests took under a minute of it, so the branch's three configurations took about 122 CPU minutes, 2 over the 120 that they may take. For its last 31 minutes the second run below shared the machine.

A second run, on a clean clone of revision 54bba10 (documents, comments and the search bench's as_printed key on top of a367457), from 02:06 to 03:04 UTC, shared the machine with the first for its first 31 minutes, took 111.8 CPU minutes (6,613 s user and 93 s system) and 58.3 minutes of wall time, exited 0 with SIGNOFF PASS for each configuration and wrote the same figures. The two runs of the same work differ by a tenth, by the machine alone, and the budget is read at the slower: about 122 of the branch's 120 CPU minutes.

The CPU of each bench below, in the run on a367457, is measured as above.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU in all
   * - trim
     - 120 (40 samples at each corner)
     - 31.8 s
     - 63.5 min
   * - mixer
     - 3 in taiquad, 2 in crossings
     - 285 s, 237 s at the crossings
     - 22.1 min
   * - search
     - 6 (2 samples at each corner), which also serve lo_recovery
     - 141 s
     - 14.1 min
   * - feedthrough
     - 18 (3 without mismatch, 15 with)
     - 21.5 s
     - 6.4 min
   * - dac
     - 3 in taiquad, 1 in crossings
     - 78 s, 84 s at the crossing
     - 5.3 min
   * - model
     - 3, and 3 for the fault bleed_replica_gate
     - 61 s, 59 s under the fault
     - 6.0 min
   * - noise
     - 3
     - 38 s
     - 1.9 min
   * - flow
     - 1 (both timing corners)
     - 103 s
     - 1.7 min
   * - logic
     - 1, and 1 for the fault logic_swap
     - 33 s, 37 s under the fault
     - 1.2 min
   * - lo_enable
     - 3, and 3 for the fault lo_tail_nmos_pass
     - 4 s
     - 0.4 min
   * - core (signoff/core.toml)
     - 3, and 1 for the fault layout_quad_source
     - 17 s
     - 0.9 min

Read at the slower of these two runs, the branch was about 2 CPU minutes over its 120, and the item stayed on signoff/pending (branch_ci_budget) until the two runs on 0c08d18 above.

Cuts for the I/Q pair
---------------------

The branch's three configurations may take at most 120 CPU minutes of a CI run, read at the slower of two recorded runs, so that the I/Q pair can add its 30 minutes within 150. Revision 78244fd makes two cuts, both on the LO buffer's recovery, which every CI run from 0d9d1d0 on includes. The times below come from single bench runs on the development machine while other work ran on it, each run's deck rerun alone as one ngspice process under ``/usr/bin/time``. Identical trim runs took from 27 to 34 s of CPU there, so each change is also given as ngspice's count of transient iterations, which is the same from run to run.

.. list-table::
   :header-rows: 1

   * - Change
     - Runs in a CI run
     - CPU a run, f5369f8
     - CPU a run, 78244fd
     - CPU in a CI run
   * - recovery bench taken out of the configuration
     - 3, and 3 for the fault lo_tail_nmos_pass
     - 166 s at tt (143 s in the CI run on 1e14ecf)
     - none
     - -12.2 min
   * - lo_enable bench added
     - 3, and 3 for the fault lo_tail_nmos_pass
     - none
     - 3.3 s at tt, 3.8 s at ss_cold, 3.7 s at ff_hot
     - +0.3 min
   * - search bench run to 1402 ns instead of 1373 ns
     - 6 (2 samples at each corner)
     - 146.6 s, 84,228 iterations (tt, sample 1)
     - 166.4 s, 99,988 iterations (tt, sample 1)
     - +2.4 min (18.7 % of 13.0 min)

The lo_enable bench holds the buffer in state a for 50 ns with the LO source still, driving lo_enable and clamp_p a clock apart as the logic does, and reads the tail current 80 ns after the release, where the logic's recovery count ends and cal_done rises, against its value 400 ns after the release. Row lo_enable holds that difference within 2 % at the three corners, and the fault lo_tail_nmos_pass now fails this row instead of lo_recovery. The fault was applied with ``patch -p1`` to a copy of the tree, and the bench was run at each corner with and without it on 78244fd.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail current
     - Difference, design
     - Difference, under the fault
   * - tt
     - 3.237 mA
     - 0.0009 %
     - 0.0005 %
   * - ss_cold
     - 2.523 mA
     - 0.032 %
     - 18.4 %
   * - ff_hot
     - 3.530 mA
     - 0.0021 %
     - 0.0026 %

The fault is caught at ss_cold only. At tt and ff_hot the NMOS alone recharges the tail gate as fast as the transmission gate does, because the recovery there is set by the charge that the tail gate draws from vb_tail.

The search bench already runs the search to cal_done with the LO running. It now runs 29 ns longer and prints tail_error_pct as the recovery bench did, the tail current averaged over ten LO periods from cal_done against the same 60 ns later. Row lo_recovery reads search.tail_error_pct with the search row's two samples at each corner, so the search bench's six runs serve both rows (``signoff sim`` made two runs at tt for the two rows), and its definition and limit are unchanged. The recovery bench read the figure at nominal after a search with the tail held throughout. In the search bench the tail comes back from the test_hold states after the search, with mismatch, and the figure is larger.

.. list-table::
   :header-rows: 1

   * - Corner
     - Recovery bench, nominal, CI run on 1e14ecf
     - Search bench, samples 1 and 2, 78244fd
   * - tt
     - 0.006 %
     - 0.108 %, 0.087 %
   * - ss_cold
     - 0.119 %
     - 0.231 %, 0.244 %
   * - ff_hot
     - 0.018 %
     - 0.056 %, 0.102 %

The search deck on f5369f8 ended 2.5 ns before the end of its 200-period running-offset window, so running_offset_mv was averaged over 35.3 ns. It now takes the whole window, which moved it from -0.652397 to -0.652651 mV on sample 1 and from 0.352608 to 0.353897 mV on sample 2 at tt. No row reads it. search_ns, trim_code and offset_mv are unchanged on both samples.

The trim bench was run with cheaper options at tt on sample 1, and on sample 2 for chgtol=1e-12, against the deck on f5369f8. The held levels in trim.txt are written to 1 uV, and every change that saves iterations moves some of them and with them a printed figure, so none was adopted and the eight-sample comparison at tt and ss_cold was not run. abstol and vntol left the levels alone but saved about 1 % and moved search_ns. The held states cannot be shortened either, because the levels still move by up to 85 uV 80 ns after a change of state. On the feedthrough bench at tt, a 6 ps step cap in place of 4 ps saved nothing (4,409 time points against 4,385) and moved lo_rf_db from -95.0008 to -94.5175 dB. On the dac bench at tt, a 1 ns cap in place of 500 ps saved 1.5 % of the iterations and moved lsb_mv from 0.899643 to 0.90054 mV.

.. list-table::
   :header-rows: 1

   * - Trim bench option
     - Transient iterations
     - Levels moved, of 8
     - Printed figures moved
   * - as on f5369f8
     - 18,071
     -
     -
   * - step cap 2 ns
     - 17,408
     - 8, by up to 10 uV
     - held_cm_mv 912.83 to 912.84, search_ns 998.196 to 999.292
   * - chgtol=3e-13
     - 16,071
     - 1, by 1 uV
     - offset_mv 0.039 to 0.0395, search_ns to 997.912
   * - chgtol=1e-12
     - 14,323
     - 4, by 1 uV (sample 2: 8, by up to 2 uV)
     - held_cm_mv to 912.831, search_ns to 997.761 (sample 2: offset_mv 0.072 to 0.071, offset_raw_mv 1.8975 to 1.897)
   * - method=trap
     - 16,356
     - 8, by up to 2 uV
     - offset_mv to 0.0395, offset_raw_mv 0.0395 to 0.039, held_cm_mv to 912.828, search_ns to 998.248
   * - abstol=1e-10
     - 17,874
     - none
     - search_ns to 998.184
   * - vntol=1e-5
     - 17,987
     - none
     - search_ns to 998.205

The estimate below takes the recorded runs and applies the changes of the first table, 5 % larger for 4efc43e, whose benches were 5 % slower, and scaled by the run's total for 8761049. It is not a measured run.

.. list-table::
   :header-rows: 1

   * - CI run
     - Recorded
     - With the cuts, estimated
   * - 1e14ecf
     - 135.4 min
     - 125.9 min
   * - 4efc43e
     - 142.6 min
     - 132.7 min
   * - 8761049
     - 133.1 min
     - 123.8 min

With the two cuts the first CI run of the repaired branch, on revision 0d9d1d0 with eight simulations at once, still took 139.7 CPU minutes (8,279 s user and 102 s system, 24.1 minutes of wall time), because every run takes more CPU when eight share the machine (section below). Every cheaper trim run tried moves its printed figures, and looser charge tolerances change the picked codes (doc/design_notes.rst), so the trim bench is unchanged.

Runs two at a time
------------------

``signoff run`` runs its simulations in parallel, eight at once on this machine by default. Each run then takes more CPU than it does alone, because the runs share the caches and the memory bandwidth. A trim run at tt took 35.8 s of CPU with eight at once, 32.9 s with four, 26.6 s with two and 28.3 s alone (``signoff sim signoff/taiquad.toml trim`` on revision 0d9d1d0 with the machine otherwise idle, measured with ``/usr/bin/time``), and 30.7 s alone an hour later while two other runs shared the machine. ``make test`` now runs each configuration with two at once (CI_JOBS in the Makefile), as a two-core machine would, which cuts the CPU of the whole run by a tenth to a sixth and more than doubles its wall time. The figures are the same, since each simulation is the same.

Earlier runs
------------

The whole run of .ci/run on a clean clone of revision 1e14ecf with an empty HOME (tests, then ``signoff run`` on signoff/core.toml, signoff/crossings.toml and signoff/taiquad.toml, faults included), from 16:34 to 16:58 UTC on 24 December 2026 on the eight-core development machine, took 135.4 CPU minutes (8,007 s user and 115 s system) and 24.5 minutes of wall time, measured with ``/usr/bin/time -v``. It exited 0 with SIGNOFF PASS for each configuration. That is within the 150 CPU minutes that the whole CI run must stay within. ``make records`` ran on the same machine during the run's first 11 minutes.

A second run, on a clean clone of revision 4efc43e (documents, plots, the pending list and the Makefile's printing of it on top of 1e14ecf), from 17:17 to 17:42 UTC with nothing else running, took 142.6 CPU minutes (8,440 s user and 117 s system) and 25.2 minutes of wall time, exited 0 with SIGNOFF PASS for each configuration, and wrote the same values.csv for each configuration as the run on 1e14ecf. Its benches took 5 % more each (trim 64.4, mixer 20.2, search 13.5 minutes), so the two runs of the same work differ by the machine alone, and the budget is read at the slower: 142.6 of 150 minutes.

A third run, on a clean clone of revision 8761049 (the Python benches given the sign-off benches' macro, stage and logic from one place, and documents), from 18:39 to 19:03 UTC, took 133.1 CPU minutes (7,875 s user and 111 s system) and 24.1 minutes of wall time, exited 0 with SIGNOFF PASS for each configuration, and wrote the same values.csv for each configuration again.

The model, logic and flow benches and their two planted faults took 10.2 CPU minutes of it (table below), within the 30 minutes that they may add. The rest grew with the search's dummy decision and the 75 ns that it adds to each trim run: four trim samples at tt, run on the same machine at the same time, eight ngspice runs at once, took 127.3 CPU s on revision f6db1df and 143.9 s on 1e14ecf, 13 % more. The machine itself was slower than on the runs before: the trim bench took 22 s a run in the CI run on f6db1df and 32 s a run on that revision's decks here.

The CPU of each bench below is the time from the creation of each run's first log to the last file written in its folder, summed over the bench's runs in the CI run. Each run is one ngspice process on one thread (the flow runs OpenROAD on one thread) and eight ran at once on eight cores, so these times are close to CPU time. They add up to 131.8 of the 135.4 minutes, and the tests, the layout script, the extraction, DRC and LVS take the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU in all
   * - trim
     - 120 (40 samples at each corner)
     - 30 s
     - 60.6 min
   * - mixer
     - 3 in taiquad, 2 in crossings
     - 230 s, 235 s at the crossings
     - 19.3 min
   * - search
     - 6 (2 samples at each corner)
     - 130 s
     - 13.0 min
   * - recovery
     - 3, and 3 for the fault lo_tail_nmos_pass
     - 143 s
     - 12.2 min
   * - feedthrough
     - 18 (3 without mismatch, 15 with)
     - 25 s
     - 7.5 min
   * - dac
     - 3 in taiquad, 1 in crossings
     - 81 s, 84 s at the crossing
     - 5.4 min
   * - model
     - 3, and 3 for the fault bleed_mirror_ratio
     - 78 s, 50 s under the fault
     - 6.4 min
   * - noise
     - 3
     - 57 s
     - 2.8 min
   * - flow
     - 1 (both timing corners)
     - 127 s
     - 2.1 min
   * - logic
     - 1, and 1 for the fault logic_swap
     - 51 s, 55 s under the fault
     - 1.8 min
   * - core (signoff/core.toml)
     - 3
     - 16 s
     - 0.8 min


The whole run on revision f6db1df, before the model, the logic bench, the flow, the dummy decision and the noise rework, took 108.1 CPU minutes (6,435 s user and 51 s system) and 20.2 minutes of wall time; its trim bench took 44.8 minutes at 22 s a run and its mixer runs 293 s each, when the gain change was still read at the 5 MHz beat. Three later runs of the same simulations took 119.2 (revision 935b20f), 131.8 (revision 7245484) and 135.6 CPU minutes (revision 9c543f8, the CI run of the corners-and-layout issue's landing), so the machine's own spread on the same work is about a quarter. The runs on 1e14ecf and 4efc43e lie at the upper end of that spread while doing more work, and a machine slower by a twentieth could take them over 150 minutes; the trim bench, half of the run, is where time would be saved first.

The previous CI run before those, on revision 1d2fe75, took 191.4 CPU minutes. Four changes brought it down, each described with its check in doc/design_notes.rst (CPU time of the extracted core): the core redrawn with 6 um Gm and quad fingers, so Magic's netlist holds 100 devices instead of 148; the bias tree's Gm replica in eight 6 um fingers instead of sixteen 3 um ones; the mixer's step cap at 6 ps instead of 4 ps; and the search bench's LO started 13 ns before reception instead of before the search's release.
