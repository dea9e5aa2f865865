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

A sample whose run fails gives no value and counts as missed, so a failed run lowers the bound instead of dropping out of it. ss_cold is the default corner because the sign-off run on revision 3330ac0 gave its largest trimmed offset there (1.14 mV, see Results).

Result
------

``make yield`` was run once from 03:17 to 04:40 UTC on 24 December 2026 on revision 92a2f76 with the working tree's uncommitted benches/trim.sp, circuits/bias.sp, circuits/core.sp, circuits/lo_buffer.sp and rtl/trim_search.sv (sha256 7236b0ed, 3d5559d7, 3c86b084, eaf57577 and 1ffbc384). The core was simulated from sign-off's own extraction of the layout that layout/core.py drew at the start of the run (build/gds/core.gds, sha256 b2512113), before node X's capacitance was cut, and every other block from its schematic. The trim bench still had its pulse clock then. The run has not been repeated on revision 53a3b88. The run took 9,826 CPU seconds, about 49 s a sample, and 83 minutes of wall time with two runs at once. No run failed.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Samples met
     - Yield, lower 95 % bound
     - Largest offset
   * - offset
     - ss_cold
     - 200 of 200
     - 98.5 %
     - 1.18 mV (sample 173)

Over the same 200 samples the untrimmed offset at mid-scale has a sigma of 1.88 mV (-5.05 to 4.76 mV), the picked codes lie between 27 and 37, and the held output levels spread with a sigma of 16 mV.

The CI run on revision 53a3b88 (doc/results.rst) gives the bounds of every row with samples at the three sign-off corners: offset 40 of 40 at each corner (92.8 %), search 2 of 2 (22.4 %) and feedthrough_mismatch 5 of 5 (54.9 %).
