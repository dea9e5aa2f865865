The I/Q pair
============

taiquad_iq is two Taiquad branches on one RF feed and one quadrature LO path, with a gain trim and a phase trim between them. Each branch keeps its own bias tree, LO buffer, core, offset DAC, comparator and offset search, so the branch macro's circuits carry over unchanged except for the core's RF input and the LO buffer's output ports. The pair's rows are the project's own, in signoff/pair.toml. Every pair block is a first-cut schematic with estimated wire loads; none is drawn yet.

.. code-block:: text

   lo_p/lo_n --> polyphase (200 ohm, 150 fF) --> lo_i --> limiter --> lo_buffer --> I quad gates
                                             --> lo_q --> limiter --> lo_buffer --> Q quad gates
                                                          phase bank on each buffer output, sign-magnitude
   rf_p/rf_n --> 50 ohm a side at the pins --> each core_iq: own 2 pF, 5 kohm gate bias from its own vg_gm
                                               gain bank across each output, sign-magnitude
   ibias ------> splitter (50 uA in, 50 uA to each bias tree)

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Design
   * - Polyphase
     - circuits/polyphase.sp
     - One RC-CR stage of rppd and cap_cmim driven straight from the LO pins. I takes a series resistor and a shunt capacitor, Q a series capacitor and a shunt resistor, so Q/I is j omega R C for any equal load. 200 ohm and 150 fF put omega R C at 1 near 5.26 GHz.
   * - Limiter
     - circuits/lo_limiter.sp
     - One CML stage a branch, 32 um pair, 375 ohm loads, 2.6 mA tail mirrored from the branch's vb_tail, input coupled onto vb_lo.
   * - Phase bank
     - circuits/phase_bank.sp
     - Five binary bits of switched cap_cmim to vss on the LO buffer outputs, the least step two capacitors in series with a switch across the lower one.
   * - core_iq
     - circuits/core_iq.sp
     - The branch core with its 50 ohm termination replaced by a 5 kohm gate-bias resistor, and wire loads taken from the drawn core's extraction.
   * - Gain bank
     - circuits/gain_bank.sp
     - Four binary bits of rppd from out_p to out_n, each split by a PMOS switch at the output common mode, so no DC current flows.
   * - Splitter
     - circuits/splitter.sp
     - A cascoded NMOS mirror from the ibias pin into a cascoded PMOS mirror with one 50 uA output to each branch's bias tree.
   * - Branch, top
     - circuits/iq_branch.sp, circuits/taiquad_iq.sp
     - One branch with its interface cells and wire loads; the pair top with the polyphase, the termination, the splitter and the trim decode.
   * - Search logic
     - rtl/taiquad_iq_search.sv
     - Two trim_search instances started by one synchronized cal_start; the pair's cal_done rises when both branches are done. The pair_flow bench of signoff/pair.toml (flow/run.py --design taiquad_iq_search) places and routes it in 11,157 um2 with a worst setup slack of 0.562 ns and a worst hold slack of 0.114 ns over the slow and fast corners, and no routing or antenna violation (signoff sim of the bench at tt on revision 0e88207).

Trim codes
----------

Both trims are sign-magnitude, so neither branch carries any trim load at zero magnitude.

.. list-table::
   :header-rows: 1

   * - Pins
     - Sign bit high
     - Sign bit low
     - Magnitude
   * - gain_trim[4:0]
     - I turned down
     - Q turned down
     - gain_trim[3:0], four binary bits of the gain bank on the chosen branch
   * - phase_trim[5:0]
     - I delayed
     - Q delayed
     - phase_trim[4:0], five binary bits of the phase bank on the chosen branch

The codes are found at production test with the RF at two tones, at 27 C and 1.2 V, and held over supply and temperature. The trim command bench (taiquad/iq_trim.py) does the same at each corner's process: it takes the phase step and the swing step from the LO path alone (benches/lo_step.sp) and the gain step of each bit from one branch's output network (benches/gain_step.sp), runs the pair at zero magnitudes, picks both codes, and runs the pair again at the picked codes at the corner's own supply and temperature, with the branch macro beside it for the gain rows. A phase code turns the beat's phase 1.15 times as far as it turns the LO fundamental at the quad gates, and each dB of LO swing it takes from the delayed branch takes 0.41 dB of that branch's gain (iq bench at tt), so the gain code is picked for the gain error left once the phase code has moved the delayed branch.

Measurement
-----------

The iq bench runs the LO at 5.25 GHz and two RF tones of -40 dBm each, at the LO plus 50 MHz and the LO minus 100 MHz, and reads 20 ns after 10 ns of settling. An LO quadrature error turns the Q/I ratio of the two beats in opposite directions, while a mismatch of the branches' baseband poles turns both the same way, twice as far at 100 MHz, so the two are taken apart. The image rejection is given for a 5 MHz beat, where the baseband mismatch is a tenth of its 50 MHz value, and for both measured beats. Gains are taken from the pins' voltage, as the specification's gain is, and also from the source's.

Level chain
-----------

Differential peak LO at each step from 0 dBm available at the pins, in V, from the lo_path bench of signoff/pair.toml at zero phase magnitude in the CI run on revision 77e9399 (fundamental amplitude, except the quad gates' (max - min)/2, which the swing rows use).

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ff_hot
   * - Pins
     - 0.698
     - 0.696
     - 0.702
   * - Network output, I / Q
     - 0.377 / 0.382
     - 0.344 / 0.417
     - 0.422 / 0.349
   * - Limiter output, I / Q
     - 0.586 / 0.590
     - 0.521 / 0.591
     - 0.591 / 0.519
   * - LO buffer input gates, I / Q
     - 0.521 / 0.524
     - 0.469 / 0.533
     - 0.518 / 0.453
   * - Quad gates, I / Q
     - 0.405 / 0.404
     - 0.385 / 0.407
     - 0.378 / 0.359

The network's amplitude ratio of +1.67 dB at ss_cold and -1.65 dB at ff_hot reaches the quad gates as +0.50 and -0.50 dB. The limiters take 5.26 mA together at tt and the pair 31.25 mA. The LO buffer's output pole with the bank at zero magnitude is at 8.0 GHz at tt, 7.1 GHz at ss_cold and 9.0 GHz at ff_hot.

At the crossings of the ranges the quad gates read under 0.35 V at the two fast, hot, low-supply crossings, 0.340 and 0.320 V at ff_hot_low and 0.328 and 0.344 V at ff_wcs_hot_low (lo_path bench of sweeps/pair.toml on revision e7d5a74), which stays on signoff/pending.

Trim transfer
-------------

From the same lo_path runs, at the quad gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt
     - ss_cold
     - ff_hot
   * - Mean phase step, degrees a code
     -
     - 0.166
     - 0.169
     - 0.155
   * - Largest step, about zero or at the carry into bit 4
     - at most 0.25
     - 0.212
     - 0.168
     - 0.214
   * - Range, Q delayed / I delayed, degrees
     - at least 4
     - 5.13 / 5.17
     - 5.26 / 5.23
     - 4.75 / 4.87
   * - Swing step of the delayed branch, dB a code
     -
     - -0.034
     - -0.039
     - -0.027
   * - Quadrature error at zero magnitude, degrees
     - within 2
     - -0.03
     - 0.15
     - -0.90

Over 12 mismatch samples at tt (lo_path bench at 64 steps a LO period, before the deck's cut to 32) the network's quadrature error has a sigma of 0.105 degree and the quad gates' 0.28 degree, and the largest step stays under 0.218 degree. From the gain_step bench in the CI run on revision 77e9399, the gain bank's least step is 0.046 dB at tt (0.045 at ss_cold, 0.047 at ff_hot) and its full range 0.648 dB (0.623 and 0.657 dB), with no loss at zero magnitude at 5 MHz.

Image rejection and trim
------------------------

From the trim bench in the CI run on revision 77e9399 (.ci/run on a clean clone). The figures before trim are taken at 27 C and 1.2 V on the corner's process, those after trim at the corner's own supply and temperature. Image rejection is given at a 5 MHz beat; a positive phase code magnitude with bit 5 high delays I, and a gain code of 16 or more turns I down.

.. list-table::
   :header-rows: 1

   * - Run
     - Before trim
     - Gain, phase error before
     - Codes, gain / phase
     - After trim
     - Gain, phase error after
     - After, 50 / 100 MHz beats
   * - tt
     - 86.5 dB
     - 0.001 dB, 0.004 degree
     - 0 / 0
     - 86.5 dB
     - 0.001 dB, 0.003 degree
     - 79.4 / 69.3 dB
   * - ss_cold
     - 38.2 dB
     - 0.116 dB, -1.18 degrees
     - 0 / 6
     - 45.3 dB
     - 0.066 dB, 0.44 degree
     - 45.1 / 44.6 dB
   * - ff_hot
     - 36.3 dB
     - -0.175 dB, 1.32 degrees
     - 18 / 39
     - 47.0 dB
     - -0.077 dB, 0.05 degree
     - 46.8 / 45.4 dB
   * - tt, sample 1
     - 39.9 dB
     - 0.146 dB, -0.64 degree
     - 2 / 3
     - 56.1 dB
     - 0.027 dB, -0.03 degree
     - 54.2 / 48.4 dB
   * - tt, sample 2
     - 35.7 dB
     - 0.274 dB, 0.50 degree
     - 7 / 35
     - 62.5 dB
     - 0.011 dB, -0.04 degree
     - 49.0 / 40.4 dB

Every run meets 45 dB at 5 MHz, but ss_cold by only 0.3 dB. Trimmed at 27 C and 1.2 V, its phase error moves by 0.44 degree and its gain error by 0.05 dB on the way to -20 C and 1.08 V, and these moves, not the codes' resolution, set its image rejection. The measured beats read less than 5 MHz does where the branches' baseband poles differ: sample 2 has 0.47 degree of baseband phase mismatch at 50 MHz, which the LO trim cannot take out, and reads 40.4 dB at 100 MHz.

.. list-table::
   :header-rows: 1

   * - Figure, picked codes
     - Row
     - tt
     - ss_cold
     - ff_hot
   * - I gain less the branch macro's, from the pins
     - within 0.5 dB
     - -0.008 dB
     - -0.359 dB
     - -0.074 dB
   * - Q gain less the branch macro's, from the pins
     - within 0.5 dB
     - -0.007 dB
     - -0.290 dB
     - -0.153 dB
   * - I gain less the branch macro's, from the source
     -
     - -1.51 dB
     - -1.75 dB
     - -1.73 dB
   * - Return loss at 5.3 GHz
     - at least 10 dB
     - 9.69 dB
     - 9.49 dB
     - 9.85 dB
   * - Supply current
     - at most 32 mA at tt
     - 31.25 mA
     - 28.16 mA
     - 32.78 mA
   * - Quad gate swing, I / Q
     - 0.35 to 0.5 V
     - 0.406 / 0.406 V
     - 0.390 / 0.405 V
     - 0.373 / 0.363 V

The return loss misses its 10 dB at every corner and stays on signoff/pending with its attempts (doc/design_notes.rst).

LO harmonics
------------

The network passes a third harmonic of the LO source three times more strongly to Q than to I, so the source's distortion moves the quadrature. With a third harmonic at -20 dBc the iq bench of sweeps/pair.toml at tt on revision e7d5a74 reads the quadrature error at -2.0 or +2.2 degrees by the harmonic's sign, against -0.05 without it, and the image rejection before trim falls to 34 dB. The error scales with the harmonic's amplitude (1.75 degrees at -20 dBc and 0.17 at -40 dBc at the quad gates, lo_path bench of the first-cut LO path on revision 2ab32ab), so a source with its third harmonic under -46 dBc moves the quadrature by less than 0.1 degree. The trim takes out whatever error the source leaves at 27 C; how far a harmonic's error moves between 27 C and the corners' temperatures is not yet run.
