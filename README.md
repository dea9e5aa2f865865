# Taiquad

Taiquad is a hard macro for the I or Q branch of a 5.3 GHz direct-conversion WiMAX receiver in IHP SG13G2. A MOS Gilbert cell with current bleeding converts the differential RF input to a DC-coupled differential baseband output. PMOS bleed sources carry 55 % of each transconductor's current, so the quad and the rppd loads carry less and the loads can be larger within 1.2 V. A CML buffer drives the quad from the LO, a mirror tree biases every block from one 50 uA reference, and a 6-bit current-steering DAC into the load nodes trims the output DC offset. A StrongARM comparator with input-swap switches and a held-state sampler lets the SystemVerilog search logic run two successive approximations and average them, so the comparator's own offset cancels. Every device is sg13_lv MOS, rppd or cap_cmim from the PDK.

```
             ibias (50 uA in)
                  |
              +-------+  vg_gm, vb_bleed, vb_quad, vb_lo, vb_tail, vb_dac
              | bias  |------------------------------------------+
              +-------+                                          |
lo_p/lo_n --> | lo_buffer: CML, tail enable, AC out, hold clamps |--> quad gates
rf_p/rf_n --> | core: 2 pF + 50 ohm a side -> Gm, sources at vss |
              |       bleed PMOS -> node X -> quad -> rppd loads |--> out_p/out_n --> baseband stage
                          trim_dac (6-bit, into out_p/out_n) ------------+
                          comparator: swap -> two sample pairs -> share -> StrongARM -> SR latch
                                |  decision           ^ strobe, swap, sample, share
                          trim_search (SystemVerilog) --> code[5:0] --> trim_code pins
```

## Results

Schematic figures at tt from one run of .ci/run (`make test`, then `signoff run signoff/taiquad.toml`) on a clean clone of revision 3330ac0, on the first-cut transistor netlists (the PDK's default junction areas, estimated wire loads). Nothing is drawn or extracted yet. The same run's figures at ss_cold and ff_hot, and the review figures, are in doc/results.rst. Every binding row that has a bench was met at all three corners.

| Figure | Limit | tt | Bench |
|---|---|---|---|
| Conversion gain, rf pins to the 5 MHz beat | at least 8 dB | 8.92 dB | mixer |
| Gain change from -40 to -14 dBm | at most 1 dB | 0.20 dB | mixer |
| Supply current | at most 16 mA | 9.40 mA | mixer |
| Trim step at the output | at most 1.5 mV | 1.19 mV | dac |
| Offset after the search, 40 samples, largest | at most 3 mV | 1.04 mV | trim |
| Offset before trim, sigma of 40 samples | stretch | 1.62 mV | trim |
| Offset after the transient search, 2 samples | at most 3 mV | 0.67 mV | search |
| LO power at the RF port | at most -35 dB | -111.0 dB, no mismatch | feedthrough |
| DSB noise figure, an estimate from .noise with the LO frozen | stretch, 12 dB | 16.5 dB, missed | noise |

## Use

```
make sim     # build the search logic, then the mixer bench at typical
make test    # build everything, run the tests, then signoff run on each configuration in signoff/
```

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3.11 with numpy and pytest, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command. A run is signed off only when the last line that `signoff run` prints is SIGNOFF PASS. Until every row is built and met it ends SIGNOFF OPEN, and signoff/pending lists what is still open and why.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top netlist taiquad.sp with the standard-cell interface |
| rtl/ | trim_search.sv, the search and test-mode logic |
| benches/ | the ngspice decks that sign-off runs, and benches/blocks/ for block benches run by hand |
| taiquad/ | the Python measurements that turn waveforms into figures |
| tests/ | pytest tests on synthetic signals, the logic's Icarus bench, and their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, bench times and results |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| rf_p, rf_n | input | RF at 5.3 GHz, AC-coupled on chip, 50 ohm a side to the gate bias |
| lo_p, lo_n | input | LO at 5.295 GHz, 0 dBm available from 50 ohm a side, AC-coupled, high impedance |
| out_p, out_n | output | baseband, DC-coupled, common mode near vdd - 0.38 V |
| ibias | input | 50 uA reference current sourced into the macro |
| clk | input | search clock, 200 MHz |
| rst_n | input | asynchronous reset of the search logic, active low |
| cal_start | input | a rising edge starts a search |
| cal_done | output | high once the code is final and the mixer is back in reception |
| trim_code[5:0] | output | the code applied to the DAC |
| test_override | input | when high the DAC takes test_code |
| test_code[5:0] | input | code applied under test_override |
| test_hold[1:0] | input | outside a search: 0 or 3 reception, 1 state A, 2 state B |
