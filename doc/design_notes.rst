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
