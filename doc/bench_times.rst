Bench times
===========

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

Earlier runs
------------

The whole run on revision f6db1df, before the model, the logic bench, the flow, the dummy decision and the noise rework, took 108.1 CPU minutes (6,435 s user and 51 s system) and 20.2 minutes of wall time; its trim bench took 44.8 minutes at 22 s a run and its mixer runs 293 s each, when the gain change was still read at the 5 MHz beat. Three later runs of the same simulations took 119.2 (revision 935b20f), 131.8 (revision 7245484) and 135.6 CPU minutes (revision 9c543f8, the CI run of the corners-and-layout issue's landing), so the machine's own spread on the same work is about a quarter. The runs on 1e14ecf and 4efc43e lie at the upper end of that spread while doing more work, and a machine slower by a twentieth could take them over 150 minutes; the trim bench, half of the run, is where time would be saved first.

The previous CI run before those, on revision 1d2fe75, took 191.4 CPU minutes. Four changes brought it down, each described with its check in doc/design_notes.rst (CPU time of the extracted core): the core redrawn with 6 um Gm and quad fingers, so Magic's netlist holds 100 devices instead of 148; the bias tree's Gm replica in eight 6 um fingers instead of sixteen 3 um ones; the mixer's step cap at 6 ps instead of 4 ps; and the search bench's LO started 13 ns before reception instead of before the search's release.
