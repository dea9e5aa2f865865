# Taiquad

Taiquad is a hard macro for the I or Q branch of a 5.3 GHz direct-conversion WiMAX receiver in IHP SG13G2. A MOS Gilbert cell with current bleeding converts the differential RF input to a DC-coupled differential baseband output. PMOS bleed sources carry two thirds of each transconductor's 3.2 mA, so the quad and the rppd loads carry less and the loads can be larger within 1.2 V. A CML buffer drives the quad from the LO, a cascoded mirror tree biases every block from one 50 uA reference, so the currents hold over the supply range, and a 6-bit current-steering DAC into the load nodes trims the output DC offset. A StrongARM comparator with input-swap switches and a held-state sampler lets the SystemVerilog search logic run two successive approximations and average them, so the comparator's own offset cancels. Every device is sg13_lv MOS, rppd or cap_cmim from the PDK.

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

Figures from one run of .ci/run (`make test`, then `signoff run` on each configuration in signoff/) on a clean clone of revision f6db1df. The core is drawn by layout/core.py and simulated from Magic's extraction of it, so every figure below that depends on the core is an extracted-core figure. The other blocks are first-cut schematics. Every binding row that has a bench is met at all three corners, and the same run's figures at ss_cold and ff_hot, the crossings kept as rows, the review figures and the records outside CI are in doc/results.rst. `signoff run signoff/core.toml` ended SIGNOFF PASS (zero DRC errors with the PDK's main and maximal decks, LVS match, core gain row met), and `signoff run signoff/taiquad.toml` ended SIGNOFF OPEN with only the model, logic and flow rows not measured. The run took 108.1 CPU minutes; two later runs of the same simulations took 119.2 and 131.8 (doc/bench_times.rst).

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Conversion gain, rf pins to the 5 MHz beat | at least 8 dB at tt, 6 dB at every corner | 9.84 dB | 7.86 dB, ff_hot | mixer |
| Conversion gain at ff, 85 C, 1.08 V, rppd bcs | at least 6 dB | | 6.91 dB | mixer |
| Gain change from -40 to -14 dBm | at most 1 dB | 0.30 dB | 0.44 dB, ss_cold; 0.59 dB at ff, 85 C, 1.08 V, rppd wcs | mixer |
| Supply current | at most 16 mA at tt | 12.79 mA | | mixer |
| Trim step at the output | at most 1.5 mV | 0.90 mV | 1.09 mV, ff, 85 C, 1.32 V, rppd wcs | dac |
| Offset after the search, 40 samples, largest | at most 3 mV | 0.94 mV | 1.17 mV, ss_cold | trim |
| Offset yield, 40 of 40 at each corner | lower 95 % bound | 92.8 % | 92.8 % | trim |
| Offset before trim, sigma of 40 samples | stretch | 2.11 mV | 2.19 mV, ss_cold | trim |
| Held output common mode, sigma of 40 samples | at most 15 mV | 12.2 mV | | trim |
| Offset after the transient search, 2 samples | at most 3 mV | 0.05 mV | 0.14 mV, ss_cold | search |
| LO tail current at cal_done against 60 ns later | at most 2 % | 0.01 % | 0.18 %, ss_cold | recovery |
| LO power at the RF port, 5 mismatch samples | at most -35 dB | -73.0 dB | -72.3 dB, ss_cold | feedthrough |
| DSB noise figure, an estimate from .noise with the LO frozen | stretch, 12 dB | not measured on the extracted core | | noise |

The yield bounds of the other rows with samples, the quad-current records at ss_cold, the crossing table and the CPU time of the run are in doc/results.rst, doc/crossings.rst, doc/yield.rst and doc/bench_times.rst.

![The drawn core](doc/core_layout.png)

## Use

```
make sim         # build the search logic, then the mixer bench at typical
make test        # build everything, run the tests, then signoff run on each configuration in signoff/
make layout      # draw the core into build/gds/core.gds
make crossings   # each block's shortest bench at every crossing of the ranges, outside CI (JOBS=2)
make yield       # 200 mismatch samples of the trim bench at ss_cold, outside CI
```

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, KLayout with the PDK's PCell library, Python 3.11 with numpy and pytest, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command, which runs the PDK's KLayout DRC decks, Magic and netgen on the drawn core. A run is signed off only when the last line that `signoff run` prints is SIGNOFF PASS. Until every row is built and met it ends SIGNOFF OPEN, and signoff/pending lists what is still open and why.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the top netlist taiquad.sp with the standard-cell interface |
| rtl/ | trim_search.sv, the search and test-mode logic |
| benches/ | the ngspice decks that sign-off runs, and benches/blocks/ for block benches run by hand |
| taiquad/ | the Python measurements that turn waveforms into figures, and the scripts that gather the crossing table and the yield bounds |
| tests/ | pytest tests on synthetic signals, the logic's Icarus bench, and their inputs in tests/cases/ |
| layout/ | core.py, the KLayout script that draws the core from the PDK's PCells, and plot.py for its picture |
| signoff/ | the sign-off configurations (taiquad.toml for the macro, core.toml for the drawn core, crossings.toml for two crossings), the locked limits and the pending list |
| sweeps/ | crossings.toml, the corners of `make crossings`, which CI does not run |
| doc/ | design review, design notes, bench times, results, crossings, yield and the layout picture |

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
