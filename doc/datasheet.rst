Taiquad datasheet
=================

Taiquad is a hard macro for the I or Q branch of a 5.3 GHz direct-conversion WiMAX receiver in IHP SG13G2. It converts a differential RF input at 5.3 GHz, against a differential LO at 5.295 GHz, to a DC-coupled differential baseband output, and trims its own output DC offset at start-up. The macro contains a MOS Gilbert cell with current bleeding, its CML LO buffer, a cascoded mirror bias tree fed from one 50 uA reference, a 6-bit current-steering trim DAC into the load nodes, a StrongARM comparator with input-swap switches and a held-state sampler, and the SystemVerilog search logic that drives them. Every device is sg13_lv MOS, rppd or cap_cmim from the PDK, and the logic reaches the analog blocks through sg13g2 standard cells.

Block diagram
-------------

::

                 ibias (50 uA in)
                      |
                  +-------+  vg_gm, vb_bleed, vb_quad, vb_lo, vb_tail, vb_dac
                  | bias  |----------------------------------------------+
                  +-------+                                              |
    lo_p/lo_n --> | lo_buffer: CML, tail enable, AC out, hold clamps     |--> quad gates
    rf_p/rf_n --> | core: 2 pF + 50 ohm a side -> Gm, sources at vss     |
                  |       bleed PMOS -> node X -> quad -> rppd loads     |--> out_p/out_n
                              trim_dac (6-bit, into out_p/out_n) --------+
                              comparator: swap -> sample pairs -> share -> StrongARM -> latch
                                    | decision           ^ strobe, swap, sample, share
                              trim_search --> code[5:0] --> trim_code pins, cal_done

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - rf_p, rf_n
     - input
     - RF at 5.3 GHz, AC-coupled on chip, 50 ohm a side to the gate bias
   * - lo_p, lo_n
     - input
     - LO at 5.295 GHz, 0 dBm available from 50 ohm a side, AC-coupled, high impedance
   * - out_p, out_n
     - output
     - baseband, DC-coupled, common mode near vdd - 0.38 V
   * - ibias
     - input
     - 50 uA reference current sourced into the macro
   * - clk
     - input
     - search clock, 200 MHz
   * - rst_n
     - input
     - asynchronous reset of the search logic, active low
   * - cal_start
     - input
     - a rising edge starts a search; an edge during a search is ignored
   * - cal_done
     - output
     - high once the code is final and the LO buffer has recovered
   * - trim_code[5:0]
     - output
     - the code applied to the DAC
   * - test_override
     - input
     - when high the DAC takes test_code
   * - test_code[5:0]
     - input
     - code applied under test_override
   * - test_hold[1:0]
     - input
     - outside a search: 0 or 3 reception, 1 state A, 2 state B

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -20 to 85 C, 27 C typical
   * - Reference current
     - 50 uA into ibias
   * - RF input
     - 5.3 GHz, -40 to -14 dBm available from 50 ohm a side, no signal during a search
   * - LO input
     - 5.295 GHz, 0 dBm available from 50 ohm a side
   * - Search clock
     - 200 MHz
   * - Baseband load
     - 1 pF to vss on each output and 10 kohm across the outputs

The corners of sign-off are tt (1.2 V, 27 C), ss_cold (ss MOS, 1.08 V, -20 C, high-resistance rppd and cap_cmim) and ff_hot (ff MOS, 1.32 V, 85 C, low-resistance rppd and cap_cmim).

Calibration
-----------

After power-up and reset the LO buffer runs and the DAC sits at mid-scale (code 32). A rising edge on cal_start starts a search. The logic turns the LO buffer's tail off, and for each decision it clamps the quad gates to state A and samples the outputs onto one capacitor pair, then to state B onto a second pair, shares the two pairs and strobes the comparator on their average. Gm, bleed and quad mismatch steer the two states in opposite directions and cancel in the average. The search starts with one decision whose result is dropped, because the comparator's hold capacitors start from the operating point. Then it runs six decisions MSB first with swap low and six with swap high, read inverted, and applies (c1 + c2 + 1) >> 1, so the comparator's own offset cancels. The LO buffer is released 200 clocks (1.0 us at 200 MHz) after the cal_start edge, and cal_done rises 16 clocks later, once the tail current has recovered. The RF input must carry no signal from the cal_start edge until cal_done rises (the LNA off), because in the held states an RF signal reaches the outputs unconverted and moves the code that the search picks.

The held-state offset is what the search cancels. With the LO running, each quad pair's threshold mismatch also shifts its switching instants, and the search bench prints that running-LO offset after calibration.

Test modes
----------

Outside a search, test_hold selects reception (0 or 3), state A (1) or state B (2), with the tail and the clamps switched break-before-make. The held-state offset of a part is the mean of its differential outputs in states A and B. test_override applies test_code to the DAC from the next clock edge, whatever the search does, so the trim step can be read at the output. taiquad/tester.py is the production test procedure built on these pins.

Electrical characteristics
--------------------------

Every figure in this table comes from one run of .ci/run on a clean clone of revision a367457 with an empty HOME on 25 December 2026 (doc/results.rst, doc/bench_times.rst), which ended SIGNOFF PASS for each configuration. The source column says what was simulated:

- extracted: the Gilbert core drawn by layout/core.py and simulated from Magic's extraction of it, with the bias tree, LO buffer, DAC, comparator and interface cells as first-cut schematics with an estimated wire load on every net, which are not drawn yet. The sign-off command labels these rows "met on the schematic", because some blocks of the run are schematics.
- model: the Verilog-A model, models/taiquad.va, with its parameters derived at that corner from block simulations of the extracted core and the schematics.
- RTL: rtl/trim_search.sv in Icarus around the model; routed: the logic through the kit's OpenROAD flow.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source, bench
   * - Conversion gain, rf pins at 5.3 GHz to the 5 MHz differential beat, -40 dBm (gain_typ, gain)
     - at least 8 dB at tt, 6 dB at every corner
     - 9.96 dB
     - 11.22 dB
     - 8.21 dB
     - extracted, mixer
   * - Gain change from -40 to -14 dBm, 50 MHz beat (compression)
     - at most 1 dB
     - 0.24 dB
     - 0.36 dB
     - 0.21 dB
     - extracted, mixer
   * - Supply current (supply)
     - at most 16 mA at tt
     - 13.08 mA
     - 12.39 mA
     - 13.57 mA
     - extracted, mixer
   * - Output DC offset after the search, held states averaged, largest of 40 mismatch samples (offset)
     - at most 3 mV
     - 0.68 mV
     - 1.03 mV
     - 0.59 mV
     - extracted, trim
   * - Output DC offset before trim, sigma of 40 samples (offset_untrimmed)
     - stretch, no limit
     - 1.61 mV
     - 1.72 mV
     - 1.50 mV
     - extracted, trim
   * - Output DC offset after the full transient search, largest of 2 samples (search)
     - at most 3 mV
     - 0.25 mV
     - 0.21 mV
     - 0.24 mV
     - extracted, search
   * - Trim step at the differential output (trim_lsb)
     - at most 1.5 mV
     - 0.88 mV
     - 0.91 mV
     - 0.83 mV
     - extracted, dac
   * - LO power at the RF port, no mismatch (feedthrough)
     - at most -35 dB
     - -93.2 dB
     - -92.6 dB
     - -93.6 dB
     - extracted, feedthrough
   * - DSB noise figure, an estimate, harmonic folding left out (noise_figure)
     - stretch, at most 12 dB
     - 9.9 dB
     - 9.4 dB
     - 10.8 dB
     - extracted, noise
   * - Model against transistors on conversion gain, magnitude (model)
     - at most 1 dB
     - 0.19 dB
     - 0.30 dB
     - 0.13 dB
     - model and extracted, model
   * - Failed checks of the logic bench (logic_bench)
     - 0
     - 0 of 147
     -
     -
     - RTL, logic
   * - Outputs unknown after reset (logic_reset)
     - 0
     - 0
     -
     -
     - RTL, logic
   * - Worst setup slack at 200 MHz, slow and fast corners, 5 % derate (flow_setup)
     - at least 0 ns
     - 0.61 ns
     -
     -
     - routed, flow
   * - Worst hold slack (flow_hold)
     - at least 0 ns
     - 0.12 ns
     -
     -
     - routed, flow
   * - Routing and DRC violations (flow_violations)
     - 0
     - 0
     -
     -
     - routed, flow

The project's own rows, in the same run:

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source, bench
   * - Conversion gain of the model, 5 MHz beat (model_gain)
     - at least 6 dB
     - 9.78 dB
     - 10.96 dB
     - 8.09 dB
     - model, model
   * - LO tail current at cal_done against 60 ns later, larger of 2 samples (lo_recovery)
     - at most 2 %
     - 0.061 %
     - 0.512 %
     - 0.097 %
     - extracted, search
   * - LO power at the RF port, largest of 5 mismatch samples (feedthrough_mismatch)
     - at most -35 dB
     - -72.5 dB
     - -72.5 dB
     - -73.4 dB
     - extracted, feedthrough
   * - Held output common mode, sigma of 40 samples (held_cm)
     - at most 15 mV at tt
     - 12.4 mV
     -
     -
     - extracted, trim
   * - Quad pair current with the LO running, one load's and half the DAC's current (quad_current)
     - 1.14 to 1.26 mA
     - 1.208 mA
     - 1.168 mA
     - 1.244 mA
     - extracted, mixer
   * - LO tail current 80 ns after a held state against 400 ns after (lo_enable)
     - at most 2 %
     - 0.005 %
     - 0.206 %
     - 0.005 %
     - extracted, lo_enable

The gain row is taken at a 5 MHz beat, 210 ns long. The gain change is taken at a 50 MHz beat (LO at 5.25 GHz), 30 ns at each level, because the baseband stage's pole makes no difference to a ratio of two gains at the same beat; the gain at -40 dBm there is 9.92, 11.20 and 8.18 dB. The noise figure is an estimate from .noise analyses, not a periodic noise analysis: the source, the termination, the Gm, the bleed and the bias tree are taken at 5.3 GHz as current into node X, every other device at 5 MHz, and the quad's balanced state is weighted by the share of the LO period in which both devices of a pair conduct (36 %, 28 % and 43 %). It counts the RF-side noise in the two sidebands of the LO fundamental only and leaves out the white noise that the quad folds down from the LO's odd harmonics, so the estimate is low. The first estimate, with the LO frozen in each state and every device at 5 MHz, gave 16.5 dB at tt on the first-cut schematic (doc/design_notes.rst).

Other figures of the same run: the DAC spans 55.6 mV at tt (52.5 mV at ff_hot, 57.5 mV at ss_cold) with a largest DNL of 0.06 LSB; the quad gate swing is 0.426, 0.478 and 0.397 V differential peak and the Gm keeps 79, 84 and 77 mV over its saturation voltage at node X's lowest point; the LO buffer tail carries 3.63, 2.72 and 3.93 mA with the LO still; the offset with the LO running after the transient search, which holds the quad threshold term that the held states cannot see and is not trimmed, lies between -0.01 and 0.07 mV over the six search runs; the routed logic holds 5,695 um2 of cells and its slack is 0.61 ns setup and 0.18 ns hold at the slow corner, 1.99 ns setup and 0.12 ns hold at the fast corner.

Verilog-A model
---------------

models/taiquad.va is a continuous-time model under OpenVAF, with the pins of the macro's analog part: the RF port as a conductance and capacitance to vss, a transconductance into the quad limited by a tanh, an LO commutation that is the tanh of the LO voltage while lo_enable is high and the clamp state while it is low, resistive loads with the output capacitance, the held-state offset and the trim step as currents into the loads, and the rest of the supply current. Its differential load current is::

    i_diff = switch_gain * i_limit * tanh(gm * v_rf / i_limit) * commutation + i_offset + i_steer * commutation + i_step * (code - 32)

and out_p - out_n falls by r_load for each ampere of it. The model bench (taiquad/model_bench.py, command bench ``model``) derives the parameters at each corner from three runs of the macro's netlist: a small-signal run at 5.3 GHz in reception for the RF port's admittance and the transconductance into node X, held at the mean level that the LO-running transient reads, then operating points in states A and B and at codes 31 to 33 for the offset, its steered part, the step, the output current, and the load's resistance and capacitance; a transient in state A at -40 and -14 dBm for the tanh's limit current, fitted to the same compression of the fundamental at the same drive; and a transient with the LO running and a known current injected at node X for the switching gain and the supply current. The figures below are the parameters of the CI run on revision a367457.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - g_in, each pin to vss
     - 15.8 mS
     - 15.2 mS
     - 16.3 mS
   * - c_in, each pin to vss
     - 295 fF
     - 272 fF
     - 326 fF
   * - gm, differential, at node X with the LO running
     - 25.6 mS
     - 26.5 mS
     - 23.9 mS
   * - i_limit
     - 5.91 mA
     - 6.05 mA
     - 6.36 mA
   * - switch_gain
     - 0.666
     - 0.672
     - 0.646
   * - r_load
     - 300 ohm
     - 329 ohm
     - 273 ohm
   * - c_out, each output
     - 291 fF
     - 268 fF
     - 316 fF
   * - i_out, each output
     - 0.901 mA
     - 0.864 mA
     - 0.949 mA
   * - i_offset, no mismatch
     - 84 nA
     - 63 nA
     - 110 nA
   * - i_step
     - -3.08 uA
     - -2.93 uA
     - -3.19 uA
   * - i_supply
     - 11.28 mA
     - 10.79 mA
     - 11.67 mA

The model's gain at the 50 MHz beat lies 0.19, 0.30 and 0.13 dB below the transistors' at the same beat and level (row model), against 0.57, 0.73 and 0.46 dB when gm was taken at node X's static level (doc/results.rst); its gain change from -40 to -14 dBm is 0.35, 0.37 and 0.25 dB against the transistors' 0.24, 0.36 and 0.21 dB. The model has no noise, no LO feedthrough and no mismatch of its own: i_offset and i_steer are those of the circuit without mismatch, and a mismatch sample's offset is set by the user of the model as an i_offset.

Yield
-----

Each row with mismatch samples is given as the samples met and the one-sided 95 % Clopper-Pearson lower bound on the probability that a part meets it (doc/yield.rst).

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Met
     - Yield, lower 95 % bound
   * - offset
     - CI run on a367457, tt, ss_cold and ff_hot
     - 40 of 40 at each corner
     - 92.8 % at each corner
   * - search
     - CI run on a367457, tt, ss_cold and ff_hot
     - 2 of 2 at each corner
     - 22.4 % at each corner
   * - feedthrough_mismatch
     - CI run on a367457, tt, ss_cold and ff_hot
     - 5 of 5 at each corner
     - 54.9 % at each corner
   * - offset
     - ``make yield``, ss_cold, revision f6db1df, before the dummy decision
     - 199 of 200, one run stopped by the simulator and counted as missed
     - 97.7 %

The 200-sample run was made before the search began with a dummy decision and before the repairs of R18 and R19, and has not been repeated since.

Crossings
---------

The specification's ranges allow the crossings of the sign-off corners' process, supply, temperature and passives. ``make crossings`` runs each block's shortest bench at each of them, outside CI (doc/crossings.rst). The figures below are from its run from 23:34 to 23:56 UTC on 24 December 2026 on revision 0c6c787, with the extracted core and the schematics of the other blocks, no mismatch. wcs stands for high-resistance rppd and cap_cmim, bcs for low. The gain change is read at the 50 MHz beat. The rows are taken from that run's build/crossings/crossings.csv.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, dB
     - Gain change, dB
     - Supply, mA
     - Quad current, mA
     - Gm margin, mV
     - Quad VDS at -14 dBm, mV
     - Trim step, mV
     - LO at the quad, V peak
     - Comparator errors
   * - tt (tt, 1.2 V, 27 C)
     - 9.96
     - 0.24
     - 13.08
     - 1.208
     - 79
     - 236
     - 0.882
     - 0.426
     - 0
   * - ss_cold_low (ss, 1.08 V, -20 C, wcs)
     - 11.22
     - 0.36
     - 12.39
     - 1.168
     - 84
     - 73
     - 0.913
     - 0.478
     - 0
   * - ss_cold_high (ss, 1.32 V, -20 C, wcs)
     - 11.98
     - 0.24
     - 13.48
     - 1.232
     - 97
     - 248
     - 0.942
     - 0.480
     - 0
   * - ff_hot_low (ff, 1.08 V, 85 C, bcs)
     - 7.42
     - 0.26
     - 12.70
     - 1.178
     - 65
     - 219
     - 0.794
     - 0.372
     - 0
   * - ss_bcs_cold_low (ss, 1.08 V, -20 C, bcs)
     - 9.28
     - 0.23
     - 12.90
     - 1.142
     - 89
     - 191
     - 0.706
     - 0.470
     - 0
   * - ss_bcs_cold_high (ss, 1.32 V, -20 C, bcs)
     - 10.02
     - 0.20
     - 14.18
     - 1.213
     - 100
     - 372
     - 0.743
     - 0.479
     - 0
   * - ff_wcs_hot_low (ff, 1.08 V, 85 C, wcs)
     - 9.19
     - 0.38
     - 12.17
     - 1.190
     - 59
     - 117
     - 1.032
     - 0.375
     - 0
   * - ff_wcs_hot_high (ff, 1.32 V, 85 C, wcs)
     - 10.08
     - 0.27
     - 12.95
     - 1.254
     - 73
     - 291
     - 1.068
     - 0.400
     - 0

Every specification row that these benches carry is met at every crossing, and the quad pair current reads within 1.14 to 1.26 mA over the mixer bench's window. Read after the LO's start has settled it is 1.4 uA under 1.14 mA at ss_bcs_cold_low (signoff/pending, mixer_startup_settling). Five rows at three crossings are in signoff/crossings.toml, which CI runs: gain at ff, 1.08 V, 85 C, bcs (7.42 dB) and at wcs (9.19 dB), gain change at wcs (0.38 dB), the Gm's margin over saturation at wcs (59 mV) and trim step at ff, 1.32 V, 85 C, wcs (1.07 mV). The quad drain-source voltage at -14 dBm is above the review's 50 mV floor at every crossing.

Plots
-----

The four plots of curves are written by taiquad/plots.py (``make plots``) from the folders of the CI run on revision 0d9d1d0, whose circuits and benches are those of the run above, and from the model's records below; the layout picture by layout/plot.py. They are generated files, committed with their generators.

.. image:: gain_level.png

Gain against the available RF power. The points are the extracted core at the 50 MHz beat of the gain change (the mixer bench's runs at -40 and -14 dBm at each corner); the line is the model at tt over the whole range, from ``make records``.

.. image:: output_beat.png

The differential output at -40 dBm at tt over the 210 ns of the mixer bench's gain run, extracted core. The 5 MHz beat is 29 mV peak to peak; the width of the trace is the residue at the LO's harmonics on the 1 pF loads.

.. image:: offset_trim.png

The held-state offset of each of the 40 mismatch samples at each corner, extracted core: before trim at mid-scale code, against after the search at the code that the logic picked (trim bench).

.. image:: trim_transfer.png

The held-state output against the trim code at tt: the points are the extracted core (dac bench, every code), the line the model from ``make records``, which is linear by construction.

.. image:: core_layout.png

The Gilbert core as drawn by layout/core.py, 75.2 by 87.7 um, clean under the PDK's main and maximal DRC decks and matched by LVS in the CI run. The bias tree, LO buffer, DAC, comparator and logic are not drawn yet.

Records from the model
----------------------

The whole compression curve and the trim transfer over every code are too long for CI and come from the model: ``make records`` runs the model bench at tt and then taiquad/records.py, which simulates the model with the parameters of that run and writes build/records/compression.csv and trim.csv. It was run at 01:20 UTC on 25 December 2026 on the working tree of revision 0d9d1d0, whose only uncommitted change was the Makefile's CI_JOBS. The model's parameters in that run were those of the CI run at tt to the digits printed.

.. list-table::
   :header-rows: 1

   * - Record, model at tt
     - Figure
   * - Gain at -40 dBm, 50 MHz beat
     - 9.73 dB
   * - Gain at -14 dBm
     - 9.38 dB, 0.35 dB below
   * - Available input power for 1 dB of gain change
     - about -9.2 dBm, between -10 dBm (8.89 dB) and -8 dBm (8.46 dB)
   * - Trim step, code 0 to 63 over 63
     - 0.873 mV

The offset over many seeds comes from the transistors, not the model, which has no mismatch: ``make yield`` (doc/yield.rst).

Production test
---------------

taiquad/tester.py is the production test of one part, written against an instrument interface (supply and current meter, reference current, RF and LO generators, baseband capture, digital pins). It powers the part with the reference current applied and reads the idle supply current, resets the logic, raises cal_start and waits for cal_done with a bound of 256 clocks, reads trim_code, and reads the held-state offset as the mean of states A and B through test_hold. It then sets test_override and steps test_code through codes 0, 1, 2, 4, 8, 16, 31, 32 and 63, up in state A and down in state B, and takes each code's level as the mean of the two states. Last come the return to reception, the conversion gain at 5.3 GHz and -40 dBm, the gain change at -14 dBm and the supply current in reception. Every figure but the DAC's is held to the specification's limit, and a capture that is missing, too short or not finite fails the part with its reason.

The DAC is judged on four figures, L(k) being the level at code k:

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit
   * - trim_step_mv
     - (L(63) - L(0)) / 63
     - 0.7 to 1.5 mV
   * - bit0_weight to bit5_weight
     - (L(2^k) - L(0)) / (2^k |trim_step_mv|)
     - 0.9 to 1.1
   * - carry_31_32
     - (L(32) - L(31)) / |trim_step_mv|
     - 0.5 to 1.5
   * - trim_range_mv
     - the lesser of L(63) - L(32) and L(32) - L(0)
     - at least 20 mV

A bit high raises out_p - out_n, so a DAC or a bit that runs backwards gives negative weights and fails. A DAC that does not move, a bit stuck at either level and a bit at 60 % of its weight each fail the test whatever the part's offset, and tests/test_tester.py holds each of these parts. The weight tolerance and the carry limits come from the DAC's mismatch. ``python3 -m taiquad.tester_netlist --dac-sample 1000`` draws 1000 DACs at tt with the kit's mismatch on one bias tree, in a dc sweep with the outputs held at 0.89 V. Run on revision dd44fd0 with seed 1, one ngspice run of 6.4 CPU minutes, it gave bit 0's weight a sigma of 1.23 % and bit 5's 0.15 %, and the carry a mean of 0.98 step with a sigma of 0.10. No draw failed a limit, and the nearest limit, the carry's lower one, lies 4.9 sigma from the mean.

``make tester`` runs the same procedure against the ngspice netlist through taiquad/tester_netlist.py, which stands in for the bench: the steps up to reception become transients from power-up with the logic acting in d_cosim, and reception is one transient of its own. It uses the schematic core (circuits/core.sp), not the extracted one, at tt without mismatch. It was run once at 01:20 UTC on 25 December 2026 on the working tree of revision 0d9d1d0, whose only uncommitted change was the Makefile's CI_JOBS, and took 4.90 CPU minutes in four ngspice runs. Every figure passed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Idle supply current
     - 12.41 mA
     - at most 16 mA
   * - Clocks from cal_start to cal_done
     - 216
     - at most 258
   * - Held-state offset at the picked code (32)
     - -0.024 mV
     - within 3 mV
   * - Trim step, codes 0 to 63
     - 0.882 mV
     - 0.7 to 1.5 mV
   * - Bit weights, bits 0 to 5
     - 0.985, 0.988, 0.993, 0.996, 0.998, 0.999
     - 0.9 to 1.1
   * - Carry from code 31 to 32
     - 0.967 step
     - 0.5 to 1.5
   * - Range from mid-scale, the lesser side
     - 27.36 mV
     - at least 20 mV
   * - Clocks from the end of test_hold to cal_done
     - 18
     - at most 64
   * - Conversion gain, -40 dBm, 5 MHz beat
     - 10.57 dB
     - at least 8 dB
   * - Gain change to -14 dBm
     - -0.24 dB
     - within 1 dB
   * - Supply current in reception
     - 13.05 mA
     - at most 16 mA

The gain is that of the schematic core, 0.6 dB over the extracted core's 9.96 dB at tt.

Open items
----------

signoff/pending, which ``make test`` prints before the sign-off runs, holds two rows of the design review, both out of reach after recorded attempts, the mixer bench's reading of the running point during the LO's start, and no row of the specification:

- node_x_budget: review case S2 asks that the quad pair current exceed 1.1 times the RF peak current at -14 dBm plus node X's C dV/dt. On the extracted core the margin is -0.95 mA at ss_cold, -0.78 mA at tt and -0.57 mA at ff_hot (core bench). Meeting it takes about 2.15 mA of quad current, a 0.67 V drop on the loads against the budget's 0.42 V, while R18 holds the quad current at 1.2 mA within 5 %. The specification's gain-change row, which the rule guards, holds at every corner and crossing.
- quad_headroom_mismatch: the review's 50 mV floor of quad drain-source voltage at the -14 dBm trough is met at every corner and crossing (73 mV least, ss_cold) but missed in the ss_cold mismatch sample with the most quad current (34 mV, gain change 0.44 dB).
- mixer_startup_settling: the mixer bench reads the running point over 10 to 210 ns after the LO starts, while at the slow-cold corners it settles over about 100 ns. Read over 210 to 410 ns, the quad pair current is 1.1659 mA at ss_cold and 1.1386 mA at the crossing ss_bcs_cold_low, 1.4 uA under the 1.14 mA floor there, and the gain at ss_cold is 0.012 dB lower (doc/design_notes.rst).

Only the Gilbert core is drawn. The bias tree, LO buffer, DAC and comparator are first-cut schematics, and the logic is routed as a block of its own. The noise figure is an estimate from .noise, as ngspice has no periodic noise analysis.
