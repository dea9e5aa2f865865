Bench times
===========

CPU time of one ngspice run of each bench at tt, taken from the run folders of the whole sign-off run on revision 2916144 and run again under ``/usr/bin/time`` on the development machine, six at once on eight cores. The Python post step adds under one second a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU a run
     - Runs in a sign-off
     - CPU in a sign-off
   * - mixer
     - 329 s
     - 3
     - 16.5 min
   * - search
     - 383 s
     - 6
     - 38.3 min
   * - trim
     - 60 s
     - 120
     - 120.1 min
   * - dac
     - 47 s
     - 3
     - 2.4 min
   * - feedthrough
     - 27 s
     - 3
     - 1.3 min
   * - noise
     - 27 s
     - 3
     - 1.3 min

The benches add up to about 180 CPU minutes, above the 150 CPU minutes planned for the whole sign-off run, and no faults or core configuration run yet. The trim bench takes two thirds of it because its 40 samples at three corners each run the whole transient search. The last run of .ci/run, on a clean clone of revision 3330ac0 with an empty HOME on the eight-core development machine, took 20.9 minutes of wall time and 157 CPU minutes (155.5 user, 1.3 system), tests and the whole sign-off run included. An earlier run on revision bb8e480 took 21.5 minutes and 161 CPU minutes.
