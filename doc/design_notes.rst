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

The mixer bench at ss_cold stopped before its transient because the operating point did not converge. Removing the comparator from the top netlist let it converge, so the cause is in the comparator's latch, which has two stable states and no defined start. SEE_COMPARATOR_FIX
