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
     - Two trim_search instances started by one synchronized cal_start; the pair's cal_done rises when both branches are done. The pair_flow bench of signoff/pair.toml (flow/run.py --design taiquad_iq_search) places and routes it (routed-logic figures) in 11,157 um2 with a worst setup slack of 0.562 ns and a worst hold slack of 0.114 ns over the slow and fast corners, and no routing or antenna violation (signoff sim of the bench at tt on revision 0e88207, and the CI runs on 24eef64 and 2b95216).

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

Differential peak LO at each step from 0 dBm available at the pins, in V, from the lo_path bench of signoff/pair.toml at zero phase magnitude in the CI run on revision 77e9399, schematic figures (fundamental amplitude, except the quad gates' (max - min)/2, which the swing rows use).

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

At the crossings of the ranges the quad gates read under 0.35 V at the two fast, hot, low-supply crossings (section At the crossings), which stays on signoff/pending.

Trim transfer
-------------

From the same lo_path runs, at the quad gates; schematic figures.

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

Over 12 mismatch samples at tt (lo_path bench at 64 steps a LO period on the circuits of revision 6cab64e, before the deck's cut to 32; schematic) the network's quadrature error has a sigma of 0.105 degree and the quad gates' 0.28 degree, and the largest step stays under 0.218 degree. From the gain_step bench in the CI run on revision 77e9399 (schematic), the gain bank's least step is 0.046 dB at tt (0.045 at ss_cold, 0.047 at ff_hot) and its full range 0.648 dB (0.623 and 0.657 dB), with no loss at zero magnitude at 5 MHz.

Image rejection and trim
------------------------

From the trim bench in the CI run on revision 77e9399 (.ci/run on a clean clone); schematic figures, the branch macro beside the pair on its extracted core. The figures before trim are taken at 27 C and 1.2 V on the corner's process, those after trim at the corner's own supply and temperature. Image rejection is given at a 5 MHz beat; a positive phase code magnitude with bit 5 high delays I, and a gain code of 16 or more turns I down.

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

At the crossings
----------------

From make pair-crossings on revision 0e88207 (the lo_path and trim benches of sweeps/pair.toml at the eight crossings of make crossings, 16 runs); schematic figures, the branch macro beside the pair on its extracted core. Each crossing is trimmed at 27 C and 1.2 V on its process, so a low and a high supply on one process share their codes and their figures before trim, and is read after trim at its own supply and temperature. Image rejection at a 5 MHz beat; the gain offsets are each branch's gain in the pair less the branch macro's, from the pins.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Before trim
     - Codes, gain / phase
     - After trim
     - Gain, phase error after
     - Quad gates, I / Q
     - Gain offsets, I / Q
     - Return loss
     - Supply
   * - tt
     - 86.5 dB
     - 0 / 0
     - 86.5 dB
     - 0.001 dB, 0.003 degree
     - 0.406 / 0.406 V
     - -0.01 / -0.01 dB
     - 9.69 dB
     - 31.25 mA
   * - ss_cold_low
     - 38.2 dB
     - 0 / 6
     - 45.3 dB
     - 0.066 dB, 0.44 degree
     - 0.390 / 0.405 V
     - -0.36 / -0.29 dB
     - 9.49 dB
     - 28.16 mA
   * - ss_cold_high
     - 38.2 dB
     - 0 / 6
     - 51.7 dB
     - 0.016 dB, 0.28 degree
     - 0.464 / 0.467 V
     - 0.02 / 0.04 dB
     - 9.41 dB
     - 32.42 mA
   * - ff_hot_low
     - 36.3 dB
     - 18 / 39
     - 42.3 dB (missed)
     - -0.133 dB, -0.06 degree
     - 0.335 / 0.323 V (missed)
     - -0.35 / -0.49 dB
     - 9.94 dB
     - 30.02 mA
   * - ss_bcs_cold_low
     - 36.4 dB
     - 18 / 40
     - 46.8 dB
     - -0.076 dB, -0.15 degree
     - 0.385 / 0.366 V
     - -0.17 / -0.25 dB
     - 9.86 dB
     - 29.23 mA
   * - ss_bcs_cold_high
     - 36.4 dB
     - 18 / 40
     - 52.2 dB
     - 0.030 dB, -0.20 degree
     - 0.468 / 0.463 V
     - 0.23 / 0.25 dB
     - 9.76 dB
     - 34.74 mA
   * - ff_wcs_hot_low
     - 37.9 dB
     - 2 / 5
     - 45.1 dB
     - 0.096 dB, 0.05 degree
     - 0.328 / 0.339 V (missed)
     - -0.69 / -0.59 dB (missed)
     - 9.61 dB
     - 28.40 mA
   * - ff_wcs_hot_high
     - 37.9 dB
     - 2 / 5
     - 49.1 dB
     - 0.061 dB, -0.02 degree
     - 0.364 / 0.373 V
     - -0.45 / -0.38 dB
     - 9.52 dB
     - 30.68 mA

The lo_path bench of the same run reads the largest phase step at 0.168 to 0.242 degree and the range at 4.50 to 5.82 degrees either way at every crossing, and the quadrature error before trim at -1.06 to +0.84 degree at the crossings' own supply and temperature. The fast, hot, low-supply crossings miss three of the pair's limits: ff_hot_low reads 42.3 dB of image rejection, and both read the quad gate swing under 0.35 V, and ff_wcs_hot_low each branch's gain 0.59 to 0.69 dB under the branch macro's. All three come from the LO chain's gain at ff, 85 C, 1.08 V (doc/design_notes.rst) and stay on signoff/pending. The return loss misses its 10 dB at every crossing, as at the corners.

Over mismatch
-------------

From make iq-yield on revision 0e88207: the trim bench at tt with 20 mismatch samples, the codes found anew for each sample; schematic figures. The first two samples are those of the CI run (the same seeds), the other 18 are run only here. All 20 meet 45 dB after trim at a 5 MHz beat, so the yield is at least 86.1 % at 95 % confidence (Clopper-Pearson). make iq-yield exits non-zero, because the return loss row is missed on every run.

.. list-table::
   :header-rows: 1

   * - Figure over the 20 samples
     - Least
     - Greatest
   * - Image rejection before trim, 27 C, 1.2 V
     - 29.3 dB (sample 5)
     - 50.0 dB (sample 15)
   * - Gain error before trim
     - -0.269 dB
     - 0.276 dB
   * - Phase error before trim
     - -3.87 degrees
     - 3.63 degrees
   * - Image rejection after trim
     - 49.2 dB (sample 7)
     - 66.2 dB (sample 6)
   * - Gain error after trim
     - -0.030 dB
     - 0.042 dB
   * - Phase error after trim
     - -0.21 degree
     - 0.29 degree
   * - Image rejection after trim at the 100 MHz beat
     - 37.9 dB (sample 4)
     - 67.3 dB (sample 6)
   * - Quad gate swing, I and Q
     - 0.376 V
     - 0.428 V

Sample 5 needs the most phase trim (3.87 degrees, 20 codes of Q delay) and sample 4 the most the other way (3.63 degrees, 19 codes of I delay), within the bank's 5.13 degrees at tt. The phase error left after trim, up to 0.29 degree, is more than the 0.1 degree that half a code leaves; its cause (the one transfer constant of 1.15 for every sample, or the bank's bit weights under mismatch) is not yet taken apart. The 100 MHz beat reads less where the branches' baseband poles differ, which the LO trim does not take out.

LO harmonics
------------

The network passes a third harmonic of the LO source three times more strongly to Q than to I, so the source's distortion moves the quadrature. With a third harmonic at -20 dBc the iq bench of sweeps/pair.toml at tt on revision e7d5a74 (schematic) reads the quadrature error at -2.0 or +2.2 degrees by the harmonic's sign, against -0.05 without it, and the image rejection before trim falls to 34 dB. The error scales with the harmonic's amplitude (1.75 degrees at -20 dBc and 0.17 at -40 dBc at the quad gates, lo_path bench of the first-cut LO path on revision 2ab32ab), so a source with its third harmonic under -46 dBc moves the quadrature by less than 0.1 degree. The trim takes out whatever error the source leaves at 27 C, but not its change from there to the corner. make lo-harmonic on revision 0e88207 runs the pair at zero magnitudes with the harmonic at -20 dBc of both signs, and without it, at tt, ss_cold_low and ff_hot_low (iq bench of sweeps/pair.toml, 9 runs; schematic figures):

.. list-table::
   :header-rows: 1

   * - Corner
     - Without
     - Harmonic's move, negative sign
     - Harmonic's move, positive sign
   * - tt
     - -0.005 degree, 0.003 dB
     - +2.15 degrees, -0.104 dB
     - -2.04 degrees, +0.088 dB
   * - ss_cold_low
     - 0.96 degree, 0.143 dB
     - +1.84 degrees, -0.087 dB
     - -1.75 degrees, +0.071 dB
   * - ff_hot_low
     - -1.12 degrees, -0.314 dB
     - +2.22 degrees, -0.132 dB
     - -2.15 degrees, +0.107 dB

The move at -20 dBc differs by up to 0.31 degree and 0.03 dB between tt and the corners. These runs change process, supply and temperature together, so they bound, rather than isolate, the change between 27 C and a corner's temperature on one process; runs at 27 C and 1.2 V on the ss and ff processes, which would isolate it, have not been made. Taking the move as linear in the harmonic's amplitude, as the lo_path runs at -20 and -40 dBc show, a third harmonic under -30 dBc keeps that change within 0.1 degree, which costs at most 1.3 dB of image rejection at 45 dB, and under -46 dBc the harmonic's whole error is within 0.1 degree.

CPU of each pair bench
----------------------

See doc/bench_times.rst, section Runs with the I/Q pair.
