Design notes
============

Each note records a failure met while the first cut was brought up, with its cause and the fix now in the sources.

LO buffer tail left floating
----------------------------

The first mixer run at tt drew 5.4 mA and gave -8.2 dB of conversion gain. The LO buffer carried no current because its tail gate node vb_tail had only a decoupling capacitor in the bias block and no diode, so it floated near 0.2 V. The bias block now has a tail diode of its own, fed with 50 uA from the PMOS reference, which also keeps LO ripple off the ibias pin. The next run drew 9.3 mA and gave 9.1 dB.

Termination above 50 ohm
------------------------

The rppd termination was sized from the sheet resistance alone and came out at 64 ohm a side at tt, because the two heads add about 17 ohm at 4 um width. Its length is now 0.5 um.

Comparison in an ngspice expression
-----------------------------------

In the trim bench a line such as ``let picked = (level0 > 0.6) + ...`` made ngspice stop with "ambiguous output redirect", because ``>`` in a control line is taken as a redirection. The bench uses the ``gt`` operator.

Expression in an averaging measure
----------------------------------

``meas tran ... avg v(out_p)-v(out_n)`` is refused by ngspice. The search bench first forms the difference with ``let`` and averages that vector.

Search bench CPU time
---------------------

The first search bench took about 23 CPU minutes a run at tt, because the running LO sine at the buffer input holds the step near 5 ps over the whole 1.44 us, although the buffer is off during the search. The bench now runs with reltol=1e-3 and chgtol=1e-13, which cut a 100 ns stretch from 98 s to 35 s. The held-state levels it measures are DC and do not depend on the LO step.

Operating point at ss_cold
--------------------------

The mixer bench at ss_cold stopped before its transient because the operating point did not converge. Removing the comparator from the top netlist let it converge. The comparator's hold capacitors have no DC path while every switch is open, and its output latch has two stable states. Every bench that includes the top netlist now sets ``rshunt=1e11`` and a ``.nodeset`` on the latch (decision low), and the operating point converges at all three corners.

Held states not settled during the search
-----------------------------------------

The first trim runs left offsets up to 2.7 mV at ss_cold, with a bias toward low codes. A run of one such sample with the sampler nodes saved showed that the held-state average seen by the comparator was about 2 mV above the settled value measured 80 ns into a held state. Each change of held state recharges one phase's coupling capacitor and quad gates from vb_quad, about 0.8 pF through 0.95 V, and the 50 uA stack behind the 5.4 pF decoupling capacitor took longer than the 25 ns settle time to restore it. The vb_quad stack now carries 200 uA, its decoupling capacitor is 10 pF, and the gate bias resistors are 3 kohm. After the change the comparator's average agreed with the settled value within 0.2 mV in the same sample, and the largest offset over 40 samples fell to 1.0 mV at every corner in the sign-off run on revision 2916144.

Output common mode spread under mismatch
----------------------------------------

In the trim bench at tt the held output levels spread over 0.77 to 0.93 V across the 40 samples (36 mV sigma). The quad current is the difference of the Gm current, set by a 2.5 um by 0.13 um replica, and the bleed current, set by a 2.13 um by 0.3 um diode, and both small devices carry large threshold mismatch. The offset rows are not affected, because the spread is common to both outputs, but the headroom rules of the review (R3, R6) were checked without mismatch only. Larger replica and bleed reference devices are the fix to evaluate with the corner and mismatch closure.

Wide single-finger devices
--------------------------

The first supply-independent bias tree drew 6 uA where its 64 um PMOS mirror should have carried 200 uA, and the Gm replica feed carried 3 uA instead of 400 uA, so node X and the Gm current collapsed. In a DC check at tt a single 64 um by 0.5 um sg13_lv_pmos finger carries 6 uA at the gate voltage where a 16 um finger carries 55 uA and eight 8 um fingers carry 235 uA. The PSP model of the PDK does not hold for one finger that wide, and the current falls once a finger passes about 16 um. Every device of the bias tree now has fingers of at most 12 um.

Bias current that followed the supply
-------------------------------------

With the PMOS reference fed by a 2 um long NMOS mirror, the Gm current still rose 5 % from 1.08 to 1.32 V at tt. The mirror's drain moves with the supply from 0.53 to 0.77 V while the reference diode's sits at 0.39 V. The reference pin now sits one 3.4 kohm rppd drop above the diode, and that pin voltage biases an NMOS cascode on the mirror, so the mirror's drain stays near 0.2 V. The Gm current then moves 3.5 % over the supply range at tt, most of it from the bleed mirror, which has no room for a cascode.

Quad in triode at the slow-cold corner
--------------------------------------

With Gm at 3.2 mA and the node X replica at 2.15 kohm, the schematic mixer bench at ss_cold gave 11.5 dB and a least quad drain-source voltage of -47 mV at -14 dBm. The larger baseband swing met node X, which sits 0.12 V above its held level with the LO running. The node X replica resistor was cut in steps to 1.6 kohm, which moves node X down by about 0.1 V against the first cut's 2.35 kohm. On the first drawing of the core the least quad drain-source voltage at ss_cold was 63 mV. Once node X's capacitance was cut, the gain rose again and the CI run on revision 53a3b88 gave 40 mV, below the review's 50 mV floor, with 0.47 dB of gain change. The three attempts gave -47 mV (2.15 kohm), -34 mV (1.85 kohm) and 8.5 mV (1.6 kohm) on the schematic at ss_cold.

Redrawing the core with 6 um Gm and quad fingers (see the CPU note below) raised the gain by about 0.35 dB, and the CI run on revision 65eb446 gave a least quad drain-source voltage of 19 mV at ss_cold and -18 mV at ff, 85 C, 1.08 V with high-resistance rppd, where the gain change rose to 0.80 dB. The fourth attempt cut the node X replica again, run outside CI with ``signoff sim`` on the mixer bench, the extracted core of that revision and only the replica's length changed:

.. list-table::
   :header-rows: 1

   * - Node X replica
     - Least quad Vds, ss_cold
     - Gain change, ss_cold
     - Least quad Vds, ff, 85 C, 1.08 V, wcs
     - Gain change there
     - Gain at ff, 85 C, 1.08 V, bcs
     - Gain at tt
   * - 1.6 kohm (CI run on 65eb446)
     - 19 mV
     - 0.54 dB
     - -18 mV
     - 0.80 dB
     - 7.29 dB
     - 9.99 dB
   * - 1.4 kohm (l = 10.5 um)
     - 40 mV
     - 0.48 dB
     - 7 mV
     - 0.69 dB
     - 7.17 dB
     - 9.94 dB
   * - 1.2 kohm (l = 9 um)
     - 67 mV
     - 0.44 dB
     - 35 mV
     - 0.59 dB
     - 6.91 dB
     - 9.84 dB

The replica is now 1.2 kohm. It meets the 50 mV floor at ss_cold and lowers the gain change at both slow and fast-high-resistance corners, at the cost of 0.38 dB of gain at the fast-hot low-supply crossing, which keeps 0.9 dB over the 6 dB row, as on revision 53a3b88. A lower node X would take the gain row at that crossing below the 1 dB aim, so the floor at ff, 85 C, 1.08 V with high-resistance rppd stays open on signoff/pending.

Extracted devices are not probed by name
----------------------------------------

The mixer bench read the quad pair current from the quad devices' drain currents, which do not exist in the extracted core, where Magic numbers every finger as a device of its own. The bench now prints the load current, read from rppd replicas of the loads driven to the output levels from a supply of their own, so the supply row still sees the macro's current alone.

CPU time of the extracted core
------------------------------

With the drawn core in every bench, a trim sample took 45 CPU s at tt against 21 s on the first-cut schematic. Magic writes each of the core's 148 fingers as a device of its own, and every Newton step evaluates each of them, on top of the larger bias tree. Merging the fingers that share their nets into multi-finger devices cut the run to 26 s, but the merged netlist is not the extracted core: the PSP model of a device with ng fingers and given junction areas gives about 20 % less drain capacitance than the same fingers apart (6.6 against 8.4 fF for four 3 um fingers at 10.5 GHz), so node X read 207 fF against 251 fF and the core bench at ss_cold gained 0.55 dB. The merge was dropped, and the benches run Magic's netlist as it is.

The benches that run the logic clocked it from a pulse source, whose corners are breakpoints: at every clock edge ngspice cut its step for the whole macro, although the clock reaches only the logic through its bridge. The clock is now a 200 MHz sine that crosses vdd/2 where the pulse did. Sample 1 of the trim bench at tt then took 33 CPU s against 45 s, with the same code and held levels within 7 uV.

The search bench spent most of its time on the 5.3 GHz LO sine, which holds the step near 10 ps through the whole search although the buffer is off and the quad gates are clamped. The LO now starts 13 ns before the search releases the buffer. On samples 1 and 2 at tt both benches picked the same codes (34 and 32), the held-state offsets agreed within 0.07 mV and the running-LO offsets within 0.05 mV, and a run took 200 CPU s against 495 s.

The CI run on revision 1d2fe75 still took 191.4 CPU minutes against 150. In one trim sample at tt ngspice spent 25 of its 27 s loading devices (17,031 Newton iterations over 4,331 time points), so the cost follows the number of device instances, of which the core's fingers were 148 of about 340. The core is now drawn with 6 um fingers on the Gm pair (16 a side, about 7 ohm of gate poly a side at 7 ohm a square, contacted on one side) and on the quad (8 a device), and the bias tree's Gm replica with eight 6 um fingers, so that it keeps the Gm's finger width. Magic's netlist now holds 100 devices, node X 249.6 fF at ss_cold against 251 fF, and sample 1 of the trim bench took 20.7 s against 27.5 s, each timed alone. Three more savings were taken: the mixer's step is capped at 6 ps instead of 4 ps (the bench's comment gives the error), and the search bench starts its LO 13 ns before the held states end instead of before the search's release, which halved its run (103 against 219 CPU s a sample at tt) with the held-state offsets within 0.06 mV and the running offsets within 2 uV. The CI run on revision 65eb446 took 107.5 CPU minutes and 19.7 minutes of wall time, and the run on f6db1df, with the node X replica lowered, 108.1 CPU minutes (doc/bench_times.rst).

Tried and dropped on the way:

- Reading the offset before trim in the held states of the search's first decision, which would have saved the trim bench's 230 ns of reads before the search (10 % of its time points). Over the 40 samples at tt it differed from the settled reads by up to 0.51 mV, because the first decision samples 30 ns after the change of held state, so the settled reads stay.
- The dac bench at reltol=1e-3: 45 against 76 CPU s, the step within 0.001 mV, but the largest step error read 0.082 against 0.029 LSB, so the bench keeps 1e-4.
- A step cap of 2 ns in the trim bench: 8 % less time and the held levels within 12 uV; not taken, because the sine clock's bridge then sees each edge up to 2 ns late.
- A digital oscillator (XSPICE d_osc) feeding the logic without the bridge: d_cosim reported time reversals in Icarus whenever ngspice rejected a step after a clock event, so the logic could act out of order.

Layout script slips
-------------------

The first drawings of layout/core.py failed LVS and DRC for reasons of the script, each found by the sign-off run of signoff/core.toml. The gate contacts of every row were placed without the row's x offset, which shorted every gate of a row together. Centred vias landed off the 5 nm grid, so every shape is now snapped to it. The g_p and g_n column stopped 0.05 um short of its gate bus and left the Gm gates open. A vdd column ended on the corner of the n-well tie strap and broke the via enclosure rules, so vias are skipped on overlaps narrower than 0.3 um. Two side vss columns with their own Metal2 landings left a 0.20 um gap against the 0.21 um rule (M2.b), so one landing now spans both.

Coupling and loading asymmetries of the drawn core
--------------------------------------------------

The x_p strap first ran beside the g_p bus, which gave 7.3 fF from g_p to x_p against 0.3 fF from g_n to x_p. A vss strap now runs between the gate buses and the node X straps, and each side has 0.8 fF. With the same bus order in both quad rows, gate_p saw 20.4 fF of wiring and gate_n 16.4 fF. The second row reverses the order, and each gate now sees 18.3 to 18.6 fF.

Node X capacitance of the drawn core
------------------------------------

The first drawn core carried 313 fF on node X at ss_cold against 199 fF on the schematic, and lost 1.2 dB of gain. About 65 fF was wiring, and most of the rest was the quad's end dummies, which shared node X's diffusion, so Magic lumped 29 um2 of junction onto each node X. The dummies now sit on diffusion of their own tied to vss, the node X straps are narrower and spaced from their neighbours, and the node X columns stop at their own rows. Node X now carries 251 fF, and the core bench gained 0.5 to 0.6 dB at every corner. The third drawing, with 6 um Gm and quad fingers (see the CPU note), carries 250 fF.

LO buffer recovery
------------------

The first-cut tail enable, a 2 um NMOS pass gate from vb_tail to the 140 um tail gate, sat near threshold at ss_cold, so the tail was back to only 65 % of its current 60 ns after a held state. The pass gate is now a transmission gate (20 um NMOS, 40 um PMOS), and cal_done rises 16 clocks after the buffer is enabled. At ss_cold the tail is within 2 % after about 33 ns. More decoupling on the tail gate made the recovery slower (95.9 % at 40 ns with 5.4 pF against 98.1 % with 0.6 pF), so the block keeps 0.6 pF.

Compression at the fast-MOS, high-resistance crossing
-----------------------------------------------------

The first crossing runs, on the schematic before node X was lowered, gave 1.06 dB of gain change at ff, 85 C, 1.08 V with high-resistance rppd, because the loads drop 0.50 V at 1.08 V and the quad went into triode at the -14 dBm trough. After the node X replica was cut to 1.6 kohm, the extracted core gave 0.72 dB there (revision 53a3b88), and 0.59 dB with the replica at 1.2 kohm (revision f6db1df). The crossing is kept as rows of signoff/crossings.toml.

A trim sample that ngspice could not finish
-------------------------------------------

In the 200-sample yield run at ss_cold on revision f6db1df (doc/yield.rst), sample 147 stopped with "Timestep too small" 713 ns into the search. The same deck ran to the end with reltol=1e-4, with chgtol=1e-14 or with the trapezoidal method, and picked code 31 with 0.21 mV of offset, so the cause is the simulator at the trim bench's tolerances. Tighter tolerances would cost 58 % more CPU in every trim run, so the bench keeps them and the sample stays a miss in the record. The run also showed that sign-off writes no value of a row once one of its runs fails, which left taiquad/yield_bound.py with nothing to count; it now reads each sample run's post.log for such a row and says so.

Model gain below the transistors
--------------------------------

The first model bench took the Gm's transconductance into a shorted node X with the quad held in state A, and the model's gain at tt came out 0.995 dB below the transistor run at the same 50 MHz beat (a development run of ``signoff sim signoff/taiquad.toml model --corner tt`` on the working tree before revision f989676, parameters from the extracted core and the schematics). In a held state node X sits lower than in reception, where all four quad devices share the current at each crossing of the LO. Taken with the quad balanced by a still LO, as in reception, the Gm gave 24.98 mS against 23.70 mS, and the model's error fell to 0.54 dB at tt, 0.68 dB at ss_cold and 0.47 dB at ff_hot (``signoff sim signoff/taiquad.toml model`` on the working tree of revision f989676). The model still reads low at every corner. The quad's switching gain is measured with an ideal current driven into node X, so anything that the Gm's own drain adds to the conversion (node X's ripple at twice the LO acting on the Gm's output conductance, for one) is missing from the model. This was not traced further.

Large-signal current through a 1 F capacitor
--------------------------------------------

The first fit of the model's current limit read the output current in a held state through 1 F capacitors to 0 V sources, a short at every frequency above dc. The limit came out at 0.21 mA, and the model's gain change at 18 dB (a development run of the model bench at tt on the working tree before revision f989676), because ngspice takes a 1 F capacitor's current from voltage changes of nanovolts at reltol=1e-4. The bench now reads the compression as the ratio of the output voltages at the RF, with the outputs open, and the quad's switching gain from the output beat over the output impedance that the AC run measures.

Model parameters that ngspice ignored
-------------------------------------

When the model's offset and trim step became currents, the bench still passed the old parameter names for one run. ngspice printed "unrecognized parameter - ignored" and ran the model with its defaults, so the model's trim step read 0.90 mV without the baseband stage against 0.95 mV in the block simulation (a development run of the model bench at tt on the working tree before revision db2f088). The model bench now stops on that warning.

The comparator's first decision
-------------------------------

At ss the comparator's first decision after start-up reads up to 1.5 mV off in its block bench, because its hold capacitors start from the operating point. That figure is the issue's, from the comparator's block bench; it was not run again for this note. Every search now begins with one dummy decision at mid-scale whose result is dropped, then the two passes. The search is one decision (15 clocks) longer, about 998 ns from cal_start to the release of the LO buffer, so the trim, search and recovery benches start their held states and their LO 75 ns later. In the CI run on revision 1e14ecf the trim bench's 40 samples at tt gave the same worst offset as in the CI run on f6db1df (0.94 mV) and the same sigma of the held common mode (12.2 mV), and the worst offset over the three corners fell from 1.17 to 1.12 mV, at ss_cold.

Gain change at a 50 MHz beat
----------------------------

The mixer bench ran both RF levels over one whole 5 MHz beat, 420 ns of the macro at steps of at most 6 ps. The gain change is now taken between two 30 ns runs at a 50 MHz beat (RF at 5.3 GHz against a 5.25 GHz LO, so that 20 ns hold whole periods of all three), while the gain row keeps its 5 MHz run. The baseband stage is linear and the ratio of the two gains does not depend on the beat. In the CI run on revision 1e14ecf the gain change read 0.29, 0.44 and 0.25 dB at tt, ss_cold and ff_hot, against 0.30, 0.44 and 0.25 dB at the 5 MHz beat in the CI run on revision f6db1df. A mixer run covers 270 ns of the macro instead of 420 ns and took 230 s of CPU against 293 s.

Noise estimate from the frozen LO
---------------------------------

The first noise estimate froze the LO in states A and B, averaged the two, and took every device at 5 MHz. It gave 16.5 dB at tt on the first-cut schematic, against the stretch row's 12 dB, and stopped on the extracted core, whose termination resistors it read by name. The estimate now takes each device at the frequency from which it reaches the baseband in reception. The source, the termination, the Gm, the bleed and the bias tree are taken at 5.3 GHz, as current into node X with node X shorted, and counted over both sidebands through the conversion gain over the Gm's transconductance. The loads, the quad, the DAC and the rest are taken at 5 MHz: the mean of the two held states for the share of the LO period in which one device of each quad pair carries the current, and the quad balanced by a still LO for the share in which both conduct. That share comes from the quad's overdrive, read from one quad finger copied at the quad's own voltages, and the LO amplitude at its gates. The core's devices are classed by the nets that each joins, so the bench reads the extracted core as it is. At tt the estimate is 10.3 dB, with the quad balanced 43 % of the LO period (``signoff sim signoff/taiquad.toml noise --corner tt`` on revision 2bacd65). The figure is an estimate and gates nothing.

Charge lost in a sum of two ddt terms
-------------------------------------

The first behavioural comparator of the logic bench (models/comparator.va) wrote each sample pair's charge injection as a second ddt() added to the pair's capacitor current in one contribution. OpenVAF compiled it without a warning, but pair B got no injection while pair A, written the same way, did. Each contribution now carries one ddt() of its own.

Records from a relative run folder
----------------------------------

The first ``make records``, at 16:34 UTC on 24 December 2026 on revision 1e14ecf, stopped in ngspice on the first model deck: "Error opening osdi lib". The Makefile hands taiquad/records.py the model run's folder as a relative path, and the script replaced that relative path inside the copied .spiceinit, whose osdi line holds the absolute one, so the line came out as two paths run together. The script now resolves the folder before it uses it (revision 07f9ebb), and the records were made again from the same model run.

Parts of the decks written twice
--------------------------------

The model bench, the records script and the tester's netlist stand-in first typed out their own copies of the baseband stage, the supply and reference lines and the macro's instance, and the logic bench its own copy of the logic's bridges, beside benches/macro.inc and benches/search_logic.inc. A change to the stage would have reached the sign-off benches and not the model's comparison. The stage now stands in benches/stage.inc, which macro.inc includes, and taiquad/decks.py hands the Python benches macro.inc, stage.inc and search_logic.inc as they are. Signoff's deck of the bias bench at tt came out the same line for line, and the model bench at the three corners, the logic bench, the records and ``make tester`` printed the same figures as before (development runs on the working tree of revision 9164580).

Quad current at the static bias point
-------------------------------------

The Gm replica's drain sat at node X's level with the LO still, while node X runs about 55 mV higher with the LO switching the quad. The Gm's gm/gds is about 9, so the quad pair current, the small difference of the Gm and bleed currents, rose 12 to 16 % with the LO running (1.19 against 1.36 mA at tt on the schematic core). The replica now takes half a bleed source (xbr) and half the quad target (xpg) into its drain, so the Gm gate settles where the Gm carries the bleed plus the quad target and the bleed's own corner error no longer reaches the quad current, and its cascode runs at a quarter of the quad's density, so that its drain sits at node X's running level. In schematic operating-point runs at nine corners (the deck that became benches/operating_point.sp, on uncommitted variants of the bias tree before revision 1b4fc88) the quad pair current with the LO running spread over 1.15 to 1.26 mA, against 1.24 to 1.49 mA before.

Node X replica that followed the mobility
-----------------------------------------

The first MOS reference for node X put a single Gm finger in triode under the vb_quad diode, with its gate at the Gm's gate. Its drain voltage is a triode drop, which scales with one over the mobility, while the Gm's saturation voltage barely moves with it, so the replica node spread over 0.136 to 0.266 V against the Gm's 0.203 to 0.240 V. The Gm's margin over saturation at node X's lowest point fell to 1 mV at ss, -20 C, 1.32 V, rppd bcs (schematic operating-point runs at nine corners). vb_quad is now the gate-source voltage of one quad-type diode at 120 uA/um with its source at vss, so node X is the difference of two MOS gate-source voltages at the quad's length. Diode widths of 1.0, 1.5 and 2.2 um gave least margins of 159, 83 and 14 mV, and 1.7 um was taken, about 60 mV at the least crossing.

LO tail referenced to the supply
--------------------------------

The LO tail current must scale with one over the rppd resistance to hold the CML swing. A quarter of the supply over an rppd resistor held the swing within 0.386 to 0.491 V on the schematic core, but the swing then rose 20 % from 1.08 to 1.32 V and the quad pair current with it, by 8 % (1.129 to 1.311 mA over the crossings), beyond the 5 % that the quad current may move. A gate-source voltage over rppd holds the supply out. Its first sense device ran at 3 uA/um, below its zero-temperature-coefficient density, and the swing fell to 0.340 V at ff, 85 C, 1.08 V, rppd bcs. Two thirds of a gate-source voltage and a third of the supply cut the quad current's spread to 1.15 to 1.26 mA on the schematic core, but on the extracted core it read 1.128 mA at ss, -20 C, 1.08 V, rppd bcs and 1.262 mA at ff, 85 C, 1.32 V, rppd wcs, both outside the row (``signoff sim sweeps/crossings.toml mixer`` on an uncommitted working tree before revision 1b4fc88). The sense device now runs at 8 uA/um, near its zero-temperature-coefficient density, and carries the whole reference, which leaves its threshold's process spread of about 10 % in the swing.

Sign-off runs eight at a time
-----------------------------

The CI run on revision 0d9d1d0, with the repairs of R18 and R19 and the cuts of doc/bench_times.rst, took 139.7 CPU minutes, over the 120 that the branch may take. ``signoff run`` had run eight simulations at once on the eight-core machine, and each of them took more CPU than it does alone: a trim run at tt took 35.8 s of CPU with eight at once, 32.9 s with four, 26.6 s with two and 28.3 s alone (``signoff sim`` on revision 0d9d1d0 with the machine otherwise idle, 8, 4, 2 and 2 samples), and 30.7 s alone an hour later while two other runs shared the machine, so the machine's own speed moves by about a tenth as well. The runs share the machine's caches and memory bandwidth. Cheaper tolerances in the trim bench were tried again on eight samples at tt and ss_cold: chgtol=1e-12 changed the picked code of 9 of the 16 samples, by up to two steps, and the trapezoidal method with it picked codes 20 and 42 in two samples, because the sampler's charges are a few fF times a few hundred mV and a looser charge tolerance changes what is sampled. No tolerance was changed. ``make test`` now runs the sign-off configurations with two simulations at once, as a two-core machine would (CI_JOBS in the Makefile).

A digital clock for the search logic
------------------------------------

The sine clock reaches the logic through an adc_bridge, which sees a crossing only at the next time point, so an edge after a quiet stretch reaches the logic up to the 1 ns step cap late. A clock made in the event domain would time every edge exactly and spare the analog solver the sine. Sample 1 of the trim bench at tt, on the extracted core, was run with a d_osc clock and with a d_nand ring oscillator started by a bridge, both with their rising edges at 2.525 ns and every 5 ns after it, as the sine's. Both cut the Newton iterations by 8 % (17,092 and 17,103 against 18,566) and picked the same code with the held levels within 4 uV, but both made ngspice print "time reversal ... in Icarus Shim VPI" six times, because events handed to d_cosim ahead of an analog step are not taken back when the step is rejected. An ngspice error voids a sign-off run, so the benches keep the sine clock. Slower logic edges at the dac_bridge (100 and 200 ps against 50 ps) and the KLU solver were tried on the same sample and saved nothing (18,725 and 19,412 iterations, and the same 18,566 with KLU at more CPU), because ngspice spends 23 of the sample's 25 s evaluating devices.

Running point read during the LO's start
----------------------------------------

The mixer bench starts the LO source at 0 s from the operating point with the LO still and reads the gain, the supply and quad pair currents, node X, the Gm's margin and the quad gate swing over 10 to 210 ns. At ss_cold the running point is still moving then. In the same deck of the CI run on revision 54bba10, run for 250 ns at ss_cold with a 5.25 GHz LO at -40 dBm, the gain at the 50 MHz beat read 11.195 dB over 10 to 30 ns and settled to 11.142 dB after about 90 ns, while vb_quad rose 4 mV within 30 ns, vb_tail fell 1 mV and node X 3 mV over about 100 ns, and the supply current fell from 12.55 to 12.37 mA. The mixer deck of the CI run on revision 0c08d18, on the extracted core, was run for 410 ns at ss_cold, at ss_bcs_cold_low and at ff_hot_low (the crossings' model, supply and temperature lines set by hand), and its figures read over 10 to 210 ns and over 210 to 410 ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, 5 MHz beat
     - Quad pair current
     - Quad gate swing
   * - ss_cold
     - 11.219, settled 11.207 dB
     - 1.1678, settled 1.1659 mA
     - 0.478, settled 0.447 V
   * - ss_bcs_cold_low
     - 9.284, settled 9.264 dB
     - 1.1418, settled 1.1386 mA
     - 0.470, settled 0.443 V
   * - ff_hot_low
     - not read
     - 1.1784, settled 1.1784 mA
     - 0.372, settled 0.370 V

The swing is the peak over the window, so over 10 to 210 ns it holds the start's overshoot. Every row of CI still holds with the settled figures, but at ss_bcs_cold_low the settled quad pair current is 1.4 uA under the 1.14 mA that R18 asks at every crossing. Reading the running point after about 100 ns of settling would cost about 90 ns more of each of the five mixer runs of CI, near 7 CPU minutes, and has not been made. The item is on signoff/pending (mixer_startup_settling).

Phase trim range of one bank
----------------------------

The plan's phase trim was one 6-bit bank of switched capacitors on each branch's LO buffer outputs, its least step two minimum cap_cmim in series, with the Q branch's bank held at mid code. The first cut's lo_path bench read 0.1 degree a step at every corner and a range of -3.04 and +2.73 degrees at ff_hot against the +-4 degrees asked, because a femtofarad at the buffer output turns the LO by about 0.09 to 0.12 degree rather than the 0.172 of R25. A bank 1.36 times larger still gave +3.57 degrees at ff_hot. Driving the Q bank with the complement of the I bank's code doubled both step and range (5.4 to 6.0 degrees), but left 32 steps of capacitance on both buffers at mid code, which cost about 0.5 dB of quad gate swing, and the Q gates read 0.333 V at ff_hot against the 0.35 V floor. The phase code is now sign-magnitude, as the gain code: phase_trim[5] picks the branch to delay and phase_trim[4:0] sets the capacitance on that branch alone, from two five-bit banks whose capacitors and switches are 1.7 times those of the first cut. At zero magnitude neither buffer carries more than the off switches' residue. The lo_path bench of the CI run on revision 77e9399 reads largest steps of 0.17 to 0.21 degree and ranges of 4.75 to 5.26 degrees either way at the three corners.

Quad gate swing through the limiter
-----------------------------------

The limiter's gain at 5.25 GHz stays near 2 whatever its pair width, load or current, because its load is the LO buffer's input, about 85 fF through the buffer's coupling capacitor, so it limits softly and passes about a third of the network's amplitude ratio to the quad gates. With the first cut's 100 ohm and 300 fF network the pins held 0.56 V differential peak from 0 dBm, and the Q gates read 0.353 V at ff_hot and 0.312 V at ff, 85 C, 1.08 V, rppd bcs. A limiter at 4 mA gave 0.321 V there, and 3 dBm more LO 0.347 V. The network is now 200 ohm and 150 fF, whose higher input impedance lifts the pins to 0.70 V and the quad gate swing by 0.25 dB, and the sign-magnitude phase bank removes the mid-code capacitance. The Q gates then read 0.359 V at ff_hot, but 0.320 V at ff, 85 C, 1.08 V, rppd bcs (lo_path bench), which stays on signoff/pending with the pair's crossings.

Return loss of the shared RF feed
---------------------------------

With one 50 ohm termination a side at the pins and two cores on it, each behind its own 2 pF, the return loss at 5.3 GHz is set by the two cores' input capacitance, not by the termination. The rf_match deck, an AC run with the LO held, read 9.92 dB at tt with the extraction's wire loads on core_iq and 11.27 dB without them, and the iq bench, with the LO running, reads 9.69 dB at tt. In that deck terminations of 40 to 50 ohm reached at most 9.97 dB, a 5 kohm gate-bias resistor in place of 2 kohm moved it by 0.02 dB, and coupling capacitors of 1.5 and 1.2 pF raised it to 10.15 and 10.35 dB at tt for 0.25 and 0.46 dB less gate drive from the source (10.19 and 10.39 dB for 0.70 and 0.91 dB less with 44 ohm terminations). The iq bench, with the LO running, reads about 0.23 dB less than the AC deck, so none of these leaves a margin worth that much gain. The feed keeps 2 pF and 50 ohm, and the row stays on signoff/pending.

Gain from the source with two cores on one feed
-----------------------------------------------

The review's note on the feed expected each core's gate drive to rise by 0.32 dB with a kilohm gate-bias resistor. The rf_match deck reads each pair core's gate drive 1.1 dB under a branch core's from the same source, and the iq bench reads each branch's gain in the pair 1.5 dB under the branch macro's when both are taken from the source's open-circuit voltage, but within 0.02 dB of it when taken from the pins' voltage, as the specification defines the gain. The two cores load the pins, so the pair takes less voltage from a 50 ohm source than the branch does. The gain_offset rows compare the gain from the pins; the loss from the source is printed beside them (source_offset_i_db and source_offset_q_db), and the pair's noise figure, which it raises, has not been run.

Trim steps seen at the output
-----------------------------

A phase code turns the beat's phase 1.15 times as far as it turns the LO fundamental at the quad gates, and the swing it takes from the delayed branch (0.027 to 0.039 dB a code) lowers that branch's gain by 0.41 dB for each dB of swing, against R25's estimate of about one gain step for 4 degrees. Both were read at tt from the iq bench at phase codes 0, 8 and 40. The trim command bench takes the phase step and the swing step from the LO path deck at the corner's process, 27 C and 1.2 V, scales them by these two factors, and picks the gain code for the gain error left once the phase code has moved the delayed branch.

Image rejection at the fast, hot, low-supply crossing
-----------------------------------------------------

make pair-crossings on revision 0e88207 (schematic pair) trims each crossing at 27 C and 1.2 V on its process and reads it at its own supply and temperature. Six crossings hold 45 dB at a 5 MHz beat, ff_wcs_hot_low by 0.1 dB, but ff_hot_low reads 42.3 dB: its phase error after trim is 0.06 degree, and its gain error -0.133 dB, while the same codes leave -0.077 dB at ff_hot, 1.32 V (CI run on revision 77e9399). The likely cause is the LO swing, though no run has yet taken it apart from the cores' own drift: at ff, 85 C, 1.08 V the limiter is gain-bound, not limited (0.54 and 0.48 V out of 0.43 and 0.36 V in), so about a fifth of the network's -1.65 dB amplitude ratio reaches the quad gates (0.335 and 0.323 V), and each branch's gain moves 0.41 dB for each dB of its swing. The same shortage of swing puts each branch's gain 0.59 to 0.69 dB under the branch macro's at ff_wcs_hot_low, against 0.5 dB. The swing over the eight crossings runs from 0.323 V (ff_hot_low) to 0.468 V (ss_bcs_cold_high), a ratio of 1.45 against the window's 0.50/0.35 = 1.43, so no change of level alone, in the limiter's load or the buffer's, brings every crossing inside; the chain has to limit harder so that its output stops following the process and supply. Not fixed: the limiter's gain is set by its load, about 85 fF of buffer input through the coupling capacitor, and more of it takes current that the pair's 32 mA at tt does not leave (31.25 mA used). A first attempt at more limiter current was run by hand, on the schematic, on the lo_path decks of the make pair-crossings run folders at ff_hot_low and ss_bcs_cold_high, zero phase code only, with the limiter's netlist edited in the copy (quad gate swing, I and Q, against 0.340 and 0.320 V at ff_hot_low and 0.476 and 0.459 V at ss_bcs_cold_high as drawn): a tail of 59 units (2.95 mA) gave 0.344 and 0.326 V, and 0.478 and 0.462 V; twice the tail (5.2 mA) gave 0.340 and 0.318 V, because the 375 ohm loads then drop the outputs into the pair's triode at 1.08 V; twice the tail with 250 ohm loads and a 48 um pair gave 0.343 and 0.323 V for 9.1 mA in both limiters against 4.9 mA. The limiter's gain at 5.25 GHz is set by the capacitance on its outputs, so current alone does not buy it, and the kit has no inductor model for ngspice to tune that capacitance out. The attempts left are a second limiting stage, which costs current that the 32 mA at tt does not leave, and a larger LO buffer input swing from a lower-loss network; signoff/pending holds the item.
