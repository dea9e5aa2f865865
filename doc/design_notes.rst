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

With Gm at 3.2 mA the schematic mixer bench at ss_cold gave 11.5 dB and a least quad drain-source voltage of -47 mV at -14 dBm. The larger baseband swing met node X, which sits 0.12 V above its held level with the LO running. The node X replica resistor was cut from 2.35 to 1.6 kohm, which moves node X down by about 0.1 V. On the extracted core the least quad drain-source voltage at ss_cold is now 63 mV.

Extracted devices are not probed by name
----------------------------------------

The mixer bench read the quad pair current from the quad devices' drain currents, which do not exist in the extracted core, where Magic numbers every finger as a device of its own. The bench now prints the load current, read from rppd replicas of the loads driven to the output levels from a supply of their own, so the supply row still sees the macro's current alone.

CPU time of the extracted core
------------------------------

With the drawn core in every bench, a trim sample took 45 CPU s at tt against 21 s on the first-cut schematic. Magic writes each of the core's 148 fingers as a device of its own, and every Newton step evaluates each of them, on top of the larger bias tree. Merging the fingers that share their nets into multi-finger devices cut the run to 26 s, but the merged netlist is not the extracted core: the PSP model of a device with ng fingers and given junction areas gives about 20 % less drain capacitance than the same fingers apart (6.6 against 8.4 fF for four 3 um fingers at 10.5 GHz), so node X read 207 fF against 251 fF and the core bench at ss_cold gained 0.55 dB. The merge was dropped, and the benches run Magic's netlist as it is.

The benches that run the logic clocked it from a pulse source, whose corners are breakpoints: at every clock edge ngspice cut its step for the whole macro, although the clock reaches only the logic through its bridge. The clock is now a 200 MHz sine that crosses vdd/2 where the pulse did. Sample 1 of the trim bench at tt then took 33 CPU s against 45 s, with the same code and held levels within 7 uV.

The search bench spent most of its time on the 5.3 GHz LO sine, which holds the step near 10 ps through the whole search although the buffer is off and the quad gates are clamped. The LO now starts 13 ns before the search releases the buffer. On samples 1 and 2 at tt both benches picked the same codes (34 and 32), the held-state offsets agreed within 0.07 mV and the running-LO offsets within 0.05 mV, and a run took 200 CPU s against 495 s.
