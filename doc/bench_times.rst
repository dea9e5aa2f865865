Bench times
===========

The whole run of .ci/run on a clean clone of revision 1d2fe75 with an empty HOME (tests, then ``signoff run`` on signoff/core.toml, signoff/crossings.toml and signoff/taiquad.toml, faults included), with nothing else running on the eight-core development machine, took 191.4 CPU minutes (11,412 s user and 72 s system) and 35.6 minutes of wall time, measured once with ``/usr/bin/time -v``. It exited 0 and ended SIGNOFF OPEN for the macro as the run on 53a3b88 did. That is above the 150 CPU minutes that the whole CI run must stay within, and cpu_budget stays on signoff/pending. The earlier run on revision 53a3b88, whose figures doc/results.rst reports, took 215.9 CPU minutes and 46.5 minutes of wall time while ``make crossings`` and two mixer runs shared the machine.

CPU of one ngspice run of each bench at tt, on the extracted core, each timed once under ``/usr/bin/time`` while other runs shared the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
     - Runs in CI
     - Timed run
   * - mixer
     - 545 s
     - 3 in taiquad, 2 in crossings
     - the deck of a ``signoff sim`` run at tt with reltol=1e-3
   * - trim
     - 33 s
     - 120
     - sample 1 at tt with the sine clock
   * - search
     - 288 s
     - 6
     - ``signoff sim ... search --samples 2`` at tt, 576 s for both
   * - recovery
     - 194 s at ss_cold
     - 3, and 3 for its fault
     - ``signoff sim ... recovery --corner ss_cold``
   * - dac
     - 116 s
     - 3 in taiquad, 1 in crossings
     - ``signoff sim ... dac --corner tt``
   * - feedthrough
     - 31 s with the 30 ns window, not timed with the 17.5 ns window
     - 18
     - a ``signoff sim`` run with 5 mismatch samples before the window was halved
   * - core (signoff/core.toml)
     - 21 to 25 s
     - 3, and the layout fault's LVS
     - ``signoff sim signoff/core.toml core``
   * - noise
     - stopped at its first line on the extracted core
     - 3
     -

The trim bench is the largest part (about 66 CPU minutes for its 120 samples), then the five mixer runs (about 45) and the search bench (about 29). The drawn core is simulated as Magic extracts it, one device a finger (148 devices), which makes every Newton step about twice as costly as on the schematic. The savings taken (the sine clock of the logic benches, the trim bench's tolerances and windows, the search bench's LO started at the release, the feedthrough window and the mixer's tolerance) did not make up for that. A netlist with the fingers merged was tried and dropped because it understates node X (doc/design_notes.rst).
