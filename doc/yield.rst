Yield
=====

The offset row is the row that mismatch decides. Each sample passes when the held-state offset at the code that the search logic picked is at most the specification's 3 mV. The yield is given as the count of samples met and the one-sided 95 % Clopper-Pearson lower confidence bound on the probability that a part meets the row. The bound is the yield at which k or more passes out of n would occur with 5 % probability, and taiquad/yield_bound.py finds it by bisection on the binomial tail. With every sample met it is 0.05^(1/n), which is 92.8 % for 40 samples and 98.5 % for 200.

Running
-------

``make yield`` runs the trim bench through ``signoff sim`` at one corner with mismatch samples and then prints the count and the bound for every sampled row of the run. It runs outside CI.

.. list-table::
   :header-rows: 1

   * - Variable
     - Default
     - Meaning
   * - YIELD_CORNER
     - ss_cold
     - corner of signoff/taiquad.toml
   * - YIELD_SAMPLES
     - 200
     - mismatch samples, with the fixed seeds of sign-off
   * - JOBS
     - 2
     - runs at once

A sample whose run fails gives no value and counts as missed, so a failed run lowers the bound instead of dropping out of it. ss_cold is the default corner because the sign-off runs gave their largest trimmed offset there (1.14 mV on revision 3330ac0, 1.17 mV on f6db1df).

Result
------

``make yield JOBS=8`` was run once from 09:35 to 09:47 UTC on 24 December 2026 on a clean clone of revision f6db1df, with nothing changed in it. The core was simulated from sign-off's extraction of the layout that layout/core.py drew at the start of the run, and every other block from its schematic. The run took 5,648 CPU seconds, about 28 s a sample, and 12 minutes of wall time with eight runs at once.

One run failed: sample 147 stopped in ngspice with "Timestep too small" at 713 ns, inside the search, so it gave no value, the target's bound line could not be printed, and ``make yield`` exited with an error. Sign-off writes no value of a row into values.csv once one of its runs fails, and taiquad/yield_bound.py then printed "no row with samples". The script now reads each sample run's post.log when values.csv holds no value of a sampled row, and says so in a note; run on the same folder with ``--samples 200`` it printed the table below, with sample 147 counted as missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Samples met
     - Yield, lower 95 % bound
     - Largest offset
   * - offset
     - ss_cold
     - 199 of 200, 1 run failed
     - 97.7 %
     - 1.17 mV (sample 5)

Over the 199 samples that ran, the untrimmed offset at mid-scale has a sigma of 2.05 mV (-6.33 to 5.60 mV), the picked codes lie between 26 and 38, and the held output levels spread with a sigma of 16 mV.

The deck of sample 147 was run again by hand, unchanged and with one tolerance changed at a time. Unchanged it stopped at the same time point. With reltol=1e-4, with chgtol=1e-14, or with the trapezoidal method it ran to the end, picked code 31 and gave a held-state offset of 0.21 mV. The failure is the simulator's, at the bench's tolerances, not the circuit's, but it stays counted as a miss. chgtol=1e-14 took 58 % more CPU on sample 1 at tt (32.7 against 20.6 s), so the bench keeps its tolerances; none of the 120 samples of CI failed.

The run before it, from 03:17 to 04:40 UTC on revision 92a2f76 with uncommitted changes and the core drawn before node X's capacitance was cut, gave 200 of 200 met (98.5 %), a largest offset of 1.18 mV and an untrimmed sigma of 1.88 mV.

The CI run on revision f6db1df (doc/results.rst) gives the bounds of every row with samples at the three sign-off corners: offset 40 of 40 at each corner (92.8 %), search 2 of 2 (22.4 %) and feedthrough_mismatch 5 of 5 (54.9 %).
