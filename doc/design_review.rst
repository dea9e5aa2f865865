Design review
=============

The plan was reviewed before design work by readers who had no part in it, working concrete cases by hand. A second reading of the plan added cases S1 and S2. Nothing in either reading was simulated. The table keeps each failing case, the fix taken and the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A search with the LO running cannot see the quad threshold term, about 2.4 mV sigma, which the held-state offset row does not contain either, so one seed in five misses 3 mV.
     - serious
     - The search runs in the held states. Each decision samples state A and state B onto two capacitor pairs, shares them and strobes on the average.
     - trim bench, 40 samples a corner (offset, offset_untrimmed); search bench prints running_offset_mv after the return to reception.
   * - R2
     - A negative offset or gain change passes a one-sided maximum.
     - serious
     - Every figure under a one-sided limit is a magnitude. offset_raw_mv alone is signed.
     - tests/test_measure.py and tests/test_post.py, negative known answers; tests/test_model_bench.py for the model's gain error, tests/test_tester.py for the tester's rows.
   * - R3
     - The bleed window leaves less quad current than the RF peak at -14 dBm, or breaks the load-drop budget.
     - serious
     - One rule: quad pair current above 1.1 times the RF peak plus C_X dV_X/dt, load drop at most 0.42 V at ss_cold. Bleed at 55 % of 2.7 mA.
     - mixer bench prints quad_pair_ma (row quad_current, 1.14 to 1.26 mA) and out_cm_v at every corner; core bench of signoff/core.toml prints quad_pair_ma and s2_margin_ma.
   * - R4
     - Node X capacitance draws more current at twice the LO frequency than the quad carries at ss_cold.
     - serious
     - LO amplitude at the quad gates 0.35 to 0.5 V. Compression at ss_cold on the first sized schematic decides the bleed fraction.
     - mixer bench prints lo_peak_v and gain_change_db at every corner; core bench of signoff/core.toml prints cx_dvdt_ma and s2_margin_ma.
   * - R5
     - The Gm replica sets node X at its level without LO, so the quad current rises with the LO running.
     - serious
     - gm/gds of 30 is out of reach for sg13_lv at 0.4 V drain (13.6 in a DC sweep of one 0.13 um device at tt), so the replica stack is used. Its drain now sits at node X's running level (R18).
     - mixer bench prints node_x_v and quad_pair_ma with the LO running; row quad_current at every corner.
   * - R6
     - At ss_cold the output trough meets the node X peak and the conducting quad device is in deep triode.
     - serious
     - Load drop at most 0.42 V and at least 50 mV of quad drain-source voltage at the -14 dBm trough.
     - mixer bench prints quad_vds_min_m14_v.
   * - R7
     - The CPU budget of the sign-off run does not close.
     - serious
     - The trim run has no 5.3 GHz content and the mixer bench takes one beat period a level.
     - doc/bench_times.rst, each bench at tt and one whole sign-off run.
   * - R8
     - The LSB scales with rppd and moves out of its window at the resistor corners.
     - minor
     - LSB 1.1 to 1.3 mV at typical.
     - dac bench at every corner prints lsb_mv and range_mv.
   * - R9
     - LO ripple on the comparator input during a search.
     - minor
     - No LO reaches the comparator during a search (R1).
     - trim and search benches search with the LO held.
   * - R10
     - At 5 MHz the coupling caps block the source, so .noise overstates the termination noise.
     - minor
     - The termination share is scaled to its 5.3 GHz value and the source noise is added from the conversion gain over both sidebands.
     - noise bench; the matched-termination deck in the tests reads 3.0 +- 0.5 dB.
   * - S1
     - No pin sets a trim code or holds an LO state, so a tester cannot measure the offset or the trim step.
     - serious
     - The search logic has test pins: test_override with test_code[5:0] set the DAC code, test_hold[1:0] selects reception, state A or state B.
     - dac bench steps the codes through test_code in both held states; trim and search benches read the offset through test_hold.
   * - S2
     - The quad current and node X budgets break the compression rule at 80 fF and -14 dBm.
     - serious
     - Open, and out of reach with the load-drop rule of R3. The drawn core carries 250 fF on node X at ss_cold, the quad's gate capacitance included, and its quad pair current of 1.29 mA is below 1.1 times the 1.23 mA RF peak at -14 dBm plus 0.72 mA of C_X dV_X/dt (margin -0.85 mA). Meeting the rule would take about 2.15 mA of quad current, a 0.67 V drop on the 310 ohm loads against the 0.42 V budget. Three drawings of node X are recorded (313, 251 and 250 fF, doc/design_notes.rst). The compression row holds at every corner and crossing on the extracted core (doc/results.rst), and the rule is kept as a record on signoff/pending.
     - core bench of signoff/core.toml prints c_x_ff, rf_peak_m14_ma, cx_dvdt_ma and s2_margin_ma at every corner; mixer bench compression row at every corner on the extracted core.

Review of the first whole-macro landing
---------------------------------------

The landed macro was read and simulated again before the corner and layout work. Each case below was simulated unless it says read.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - After a held state at ss_cold the LO buffer tail is back to 31 % of its current 10 ns after re-enable, because its NMOS pass gate sits near threshold, and cal_done rises at once.
     - serious
     - A transmission gate passes vb_tail to the tail with decoupling on the tail gate, and trim_search raises cal_done only after a recovery count once the tail is enabled again.
     - search bench, row lo_recovery at every corner on two samples; lo_enable bench, row lo_enable at every corner, which the planted fault lo_tail_nmos_pass (the NMOS pass gate brought back) must fail; search bench reads the running-LO offset after cal_done.
   * - R12
     - Gain fell 1.24 dB from 1.32 to 1.08 V at ff, 85 C, because the PMOS mirrors behind the Gm replica and the vb_quad stack ran out of drain voltage, and the crossing gave 6.38 dB on the schematic.
     - serious
     - NMOS cascodes biased from a resistor drop at the reference pin, long low-overdrive PMOS mirrors, and Gm raised to 3.2 mA a side with the bleed raised to 2.1 mA, so the quad current and load drop stay where they were.
     - mixer bench at every corner; row gain_hot_low of signoff/crossings.toml at the fast-hot low-supply crossing, on the extracted core.
   * - R13
     - The held output common mode spread 36 mV rms over 40 samples at tt, because the quad current is the difference of currents set by a small Gm replica and a small bleed diode.
     - serious
     - Gm replica at half the Gm current in eight single-finger instances of the Gm's finger width, bleed reference of two single-finger instances at 1/6, reference mirrors of 128 um2.
     - trim bench prints held_cm_mv, row held_cm (sigma over 40 samples at tt); mixer at ss_cold on the samples with the least and the most quad current, outside CI (doc/results.rst); quad_headroom_mismatch on signoff/pending.
   * - R14
     - The trim step was 1.504 mV at ff MOS against high-resistance rppd, 85 C, 1.32 V.
     - serious
     - Typical step centred at 0.9 mV and the DAC unit bias cascoded, so the largest step over the crossings stays near 1.1 mV and the smallest still covers the untrimmed spread.
     - dac bench at every corner; row trim_lsb_crossing of signoff/crossings.toml at that crossing.
   * - R15
     - The frozen-LO noise estimate counts Gm and bleed 1/f noise that a running LO moves away from the baseband (read).
     - minor
     - The estimate takes each device's noise at the frequency from which it reaches the baseband in reception: Gm, bleed, termination and source at 5.3 GHz through a .noise of the node X current, loads, quad and DAC at 5 MHz, and adds the quad's balanced state (both gates at their crossing) weighted by the share of the LO period in which both devices conduct. The method was set before its result was read.
     - noise bench at every corner, row noise_figure (stretch, gates nothing), labelled an estimate; the old and new figures in doc/results.rst.
   * - R16
     - The plan asked for own checks of latch-up and wide-metal spacing, which the sign-off DRC already runs (read).
     - minor
     - No rule check of the project's own.
     - DRC of signoff/core.toml, the PDK's main and maximal decks.
   * - R17
     - CI took 157 CPU minutes, 120 of them in the trim bench.
     - serious
     - The logic benches take their clock from a sine, which sets no breakpoints, the trim bench runs looser tolerances where the circuit is static and shorter held-state windows, the feedthrough bench reads 50 LO periods, the core is drawn with 6 um Gm and quad fingers so that its extraction holds 100 devices instead of 148, the mixer's step is capped at 6 ps, and the search bench starts its LO just before reception.
     - doc/bench_times.rst: the CI run on revision f6db1df took 108.1 CPU minutes; with the model, the logic bench, the flow, their faults and the gain change read at a 50 MHz beat, the runs on revisions 1e14ecf and 4efc43e took 135.4 and 142.6 CPU minutes.

Review of the corners, layout and model landings
------------------------------------------------

The macro with the drawn core, its crossings and the model were read and simulated again before the I/Q pair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - With the LO running the quad pair current was 12 to 16 % above its static bias point at every corner (1.19 against 1.36 mA at tt), because the Gm replica's drain sat at node X's static level and the Gm's gm/gds is about 9. The model took its gm at the static node X.
     - serious
     - The Gm replica carries half a bleed source (xbr) and half the quad target (xpg), so the bleed's corner error leaves the quad current, and its cascode runs at a quarter of the quad density, so its drain sits at node X's running level. The model bench takes gm with node X held at the level it reads with the LO running.
     - mixer bench prints quad_pair_ma, row quad_current (1.14 to 1.26 mA) at every corner and the crossing table at every crossing; model bench prints gain_error_db, the figures before and after in doc/results.rst. Read after the LO's start has settled, the quad pair current at ss_bcs_cold_low is 1.4 uA under 1.14 mA (signoff/pending, mixer_startup_settling).
   * - R19
     - Node X was set by an rppd replica and moved 38 mV between rppd corners, which left the Gm in triode at ff, 85 C, 1.08 V, rppd bcs (6.91 dB of gain), and the CML swing followed the rppd corner (0.338 V at the quad gates there).
     - serious
     - vb_quad is the gate-source voltage of one quad-type diode at 120 uA/um, so node X is a difference of two MOS gate-source voltages and follows the Gm's saturation voltage. The LO tail current is a gate-source voltage near its zero-temperature-coefficient density over an rppd resistor.
     - mixer bench prints gm_margin_mv and lo_peak_v at every corner; row gm_margin_wcs_hot_low (at least 40 mV) of signoff/crossings.toml; both in the crossing table.
   * - R20
     - The production test held the trim step to a maximum over five codes, so a dead DAC or a stuck top bit passed in about 84 % of parts.
     - serious
     - Under test_override the tester reads codes 0, 1, 2, 4, 8, 16, 31, 32 and 63 in both held states and holds the step, each bit's weight, the carry from 31 to 32 and the range.
     - tests/test_tester.py: a dead DAC, a stuck bit, a weak bit and a non-monotonic carry fail, a good part passes; ``make tester`` on the netlist at tt.

Review of the I/Q pair plan
---------------------------

The pair's plan was read and worked by hand before it was built; these rows are the faults it found, each with the bench or run that now covers it. The pair's rows are the project's own, in signoff/pair.toml.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R22
     - A CML preamplifier ahead of the polyphase inside the pair's current left 0.24 to 0.27 V at the quad gates against the 0.35 V floor, with the buffers linear, so the network's amplitude ratio reached the quad.
     - serious
     - No gain ahead of the network, which is driven from the LO pins; one limiter a branch after it. The network is 200 ohm and 150 fF, not the plan's 100 ohm and 300 fF, because its higher input impedance lifts the pins' LO by 1.9 dB (doc/design_notes.rst).
     - lo_path bench prints the swing at every step of the chain at every corner; the trim bench prints it in the pair at the picked codes, rows lo_swing_i and lo_swing_q (0.35 to 0.5 V) at the three corners, and pair_supply (at most 32 mA at tt). make pair-crossings on revision 0e88207 (schematic) reads the quad gates at 0.335 and 0.323 V at ff_hot_low and 0.328 and 0.339 V at ff_wcs_hot_low, on signoff/pending with the pair's crossings (doc/pair.rst).
   * - R23
     - A limited LO ahead of the network reaches it with a third harmonic that the network passes three times more strongly to Q, moving the quadrature by degrees with temperature.
     - serious
     - The network's input stays the source's sine; limiting happens after the split.
     - Rows image_rejection at the three corners. The lo_path bench at tt reads 1.75 degrees of quadrature at the quad gates for a third harmonic at -20 dBc and 0.17 at -40 dBc; make lo-harmonic on revision 0e88207 (schematic) runs the pair with the harmonic at tt, ss_cold_low and ff_hot_low: its move of the quadrature differs by up to 0.31 degree between the corners, so the source's third harmonic is held under -30 dBc (doc/pair.rst, section LO harmonics).
   * - R24
     - A gain trim on one branch only lowers that branch's gain at mid code or its load headroom, and moves its baseband pole, so a phase code picked at a 50 MHz beat is wrong at 5 MHz.
     - serious
     - Identical differential banks from out_p to out_n on both branches in sign-magnitude, no loss at magnitude zero. The iq bench runs two tones in one window, the LO plus 50 MHz and the LO minus 100 MHz, and takes the LO quadrature error and the baseband phase mismatch apart.
     - The trim bench prints quad_error_deg and baseband_phase_deg and what a 5 MHz beat would read; rows gain_offset_i and gain_offset_q (within 0.5 dB of the branch macro beside the pair), gain_step and gain_range.
   * - R25
     - Five bits of 0.25 degree do not span +-4 degrees over the rppd corners, the unit is below the smallest capacitor, and the bank lowers the buffer's pole and swing.
     - serious
     - Measured, one 6-bit bank with the plan's least step gave only 3 degrees at ff_hot. The phase code is sign-magnitude over two five-bit banks (phase_trim[5] picks the branch to delay), so no capacitance is added at zero magnitude; the codes are derived jointly with measured factors for the step at the output and the swing's effect on gain.
     - lo_path bench, rows phase_step (at most 0.25 degree), phase_range_i and phase_range_q (at least 4 degrees) and lo_quadrature at the three corners; it prints the buffer pole at zero magnitude. The trim bench prints the trim transfer it used.
   * - R26
     - The pair's CPU did not close within the whole run's 150 minutes.
     - serious
     - Two pair runs a corner (mid codes at 27 C and 1.2 V, picked codes at the corner), two samples at tt, trim steps from short decks, the many-sample trim as make iq-yield (20 of 20 samples over 45 dB on revision 0e88207, schematic).
     - doc/bench_times.rst gives the pair's CPU: two CI runs on revisions 24eef64 and 2b95216 took 133.5 and 129.5 CPU minutes in all, the pair's benches about 22 and 19 of them.

Cases reported after landing
----------------------------

Cases met in runs outside the project's benches after a landing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - An RF signal during a search reaches the held outputs unconverted and moves the picked code.
     - serious
     - No RF signal from cal_start to cal_done (datasheet, Calibration).
     - No bench; the search and trim benches terminate the RF pins.
