Bench times
===========

The whole run of .ci/run on a clean clone of revision f6db1df with an empty HOME (tests, then ``signoff run`` on signoff/core.toml, signoff/crossings.toml and signoff/taiquad.toml, faults included), with nothing else running on the eight-core development machine, took 108.1 CPU minutes (6,435 s user and 51 s system) and 20.2 minutes of wall time, measured with ``/usr/bin/time -v``. It exited 0, with SIGNOFF PASS for the core and the crossings and SIGNOFF OPEN for the macro. That is within the 150 CPU minutes that the whole CI run must stay within. The run before it, on revision 65eb446 (the same but for the node X replica), took 107.5 CPU minutes. A run on revision 935b20f, the same circuits, benches and configurations with the records of this page and the yield script's change on top, also with nothing else running, took 119.2 CPU minutes (7,098 s user and 55 s system) and 21.2 minutes of wall time, and gave the same values in every row. A third run, on revision 7245484 (one line of this page on top of 935b20f), took 131.8 CPU minutes (7,842 s user and 64 s system) and 23.3 minutes of wall time, again with the same values in every row; its simulations alone took 130.0 minutes against 106.5 in the first. The three runs made the same simulations, so the 108 to 132 CPU minutes between them are the machine's own spread, and the budget is read at the slowest: 131.8 of 150 minutes, which leaves about 18 minutes for the model, the logic bench and the flow unless more is saved.

The CPU of each bench below is the time from the writing of each run's deck to the last line of its log, summed over the bench's runs in that CI run. Each run is one ngspice process on one thread and eight ran at once on eight cores, so these times are close to CPU time; they add up to 106.5 of the 108.1 minutes, and the tests, the layout script, the extraction, DRC and LVS take the rest.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
     - CPU in all
   * - trim
     - 120 (40 samples at each corner)
     - 22 s
     - 44.8 min
   * - mixer
     - 3 in taiquad, 2 in crossings
     - 293 s, 327 s at the crossings
     - 25.6 min
   * - recovery
     - 3, and 3 for the fault lo_tail_nmos_pass
     - 120 s
     - 12.2 min
   * - search
     - 6 (2 samples at each corner)
     - 106 s
     - 10.6 min
   * - feedthrough
     - 18 (3 without mismatch, 15 with)
     - 21 s
     - 6.4 min
   * - dac
     - 3 in taiquad, 1 in crossings
     - 65 s
     - 4.4 min
   * - noise
     - 3, each stopped with an ngspice error after its transient (signoff/pending)
     - 37 s
     - 1.9 min
   * - core (signoff/core.toml)
     - 3
     - 15 s
     - 0.8 min

The trim bench is the largest part, then the five mixer runs. The previous CI run, on revision 1d2fe75, took 191.4 CPU minutes. Four changes brought it down, each described with its check in doc/design_notes.rst (CPU time of the extracted core): the core redrawn with 6 um Gm and quad fingers, so Magic's netlist holds 100 devices instead of 148; the bias tree's Gm replica in eight 6 um fingers instead of sixteen 3 um ones; the mixer's step cap at 6 ps instead of 4 ps; and the search bench's LO started 13 ns before reception instead of before the search's release.
