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

Figures from one run of .ci/run (`make test`, then `signoff run` on each configuration in signoff/, two simulations at a time) on a clean clone of revision a367457, which ended SIGNOFF PASS for the core, the crossings and the macro; two later runs on revision 0c08d18, whose circuits, benches and configurations differ from a367457 only in the search bench's as_printed key, wrote the same figures in 109.9 and 104.8 CPU minutes, so the branch takes about 109 of the 120 it may take (doc/bench_times.rst). The core is drawn by layout/core.py and simulated from Magic's extraction of it, so every figure below that depends on the core is an extracted-core figure; the bias tree, LO buffer, DAC, comparator and interface cells are first-cut schematics with an estimated wire load on every net, not drawn yet. Model figures come from models/taiquad.va with its parameters taken from the extracted core and the schematics at that corner. Every row of the specification is met at all three corners. signoff/pending, which `make test` prints, holds two rows of the design review that are out of reach with the load budget and the quad current of R18, the mixer bench's reading of the running point during the LO's start (mixer_startup_settling), which leaves the settled quad pair current 1.4 uA under its floor at one crossing outside CI, and the I/Q pair's open items. The datasheet, doc/datasheet.rst, gives every row at each corner, the model's parameters, the yield bounds, the crossing table and the plots; doc/results.rst the review figures, and doc/bench_times.rst the CPU time of each bench.

| Figure | Limit | tt | Worst corner | Source, bench |
|---|---|---|---|---|
| Conversion gain, rf pins to the 5 MHz beat | at least 8 dB at tt, 6 dB at every corner | 9.96 dB | 8.21 dB, ff_hot | extracted, mixer |
| Conversion gain at ff, 85 C, 1.08 V, rppd bcs | at least 6 dB | | 7.42 dB | extracted, mixer |
| Gain change from -40 to -14 dBm, 50 MHz beat | at most 1 dB | 0.24 dB | 0.36 dB, ss_cold; 0.38 dB at ff, 85 C, 1.08 V, rppd wcs | extracted, mixer |
| Supply current | at most 16 mA at tt | 13.08 mA | | extracted, mixer |
| Quad pair current with the LO running | 1.14 to 1.26 mA | 1.208 mA | 1.168 mA, ss_cold; 1.244 mA, ff_hot | extracted, mixer |
| Gm margin over saturation at node X's lowest point, ff, 85 C, 1.08 V, rppd wcs | at least 40 mV | | 59 mV | extracted, mixer |
| Trim step at the output | at most 1.5 mV | 0.88 mV | 1.07 mV, ff, 85 C, 1.32 V, rppd wcs | extracted, dac |
| Offset after the search, 40 samples, largest | at most 3 mV | 0.68 mV | 1.03 mV, ss_cold | extracted, trim |
| Offset yield, 40 of 40 at each corner | lower 95 % bound | 92.8 % | 92.8 % | extracted, trim |
| Offset before trim, sigma of 40 samples | stretch | 1.61 mV | 1.72 mV, ss_cold | extracted, trim |
| Held output common mode, sigma of 40 samples | at most 15 mV | 12.4 mV | | extracted, trim |
| Offset after the transient search, 2 samples | at most 3 mV | 0.25 mV | 0.24 mV, ff_hot (tt is the largest) | extracted, search |
| LO tail current at cal_done against 60 ns later, 2 samples | at most 2 % | 0.061 % | 0.51 %, ss_cold | extracted, search |
| LO tail current 80 ns after a held state against 400 ns | at most 2 % | 0.005 % | 0.21 %, ss_cold | extracted, lo_enable |
| LO power at the RF port, 5 mismatch samples | at most -35 dB | -72.5 dB | -72.5 dB, ss_cold | extracted, feedthrough |
| DSB noise figure, an estimate, harmonic folding left out | stretch, 12 dB | 9.9 dB | 10.8 dB, ff_hot | extracted, noise |
| Model against transistors on conversion gain | at most 1 dB | 0.19 dB | 0.30 dB, ss_cold | model, model |
| Conversion gain of the model | at least 6 dB | 9.78 dB | 8.09 dB, ff_hot | model, model |
| Failed checks of the logic bench | 0 | 0 of 147 | | RTL around the model, logic |
| Outputs unknown after reset | 0 | 0 | | RTL in Icarus, logic |
| Setup and hold slack at 200 MHz, slow and fast corners, 5 % derate | at least 0 ns | 0.61 ns, 0.12 ns | | routed logic, flow |
| Routing and DRC violations of the logic | 0 | 0 | | routed logic, flow |

![The drawn core](doc/core_layout.png)

## The I/Q pair

```
lo_p/lo_n --> polyphase (RC-CR) --> lo_i --> limiter --> lo_buffer --> I quad     phase bank on each buffer output
                                --> lo_q --> limiter --> lo_buffer --> Q quad     (sign-magnitude, phase_trim[5:0])
rf_p/rf_n --> 50 ohm a side at the pins --> I core_iq, Q core_iq, each its own 2 pF and 5 kohm gate bias
                                           gain bank across each core's outputs (sign-magnitude, gain_trim[4:0])
ibias -----> splitter --> I bias tree, Q bias tree; each branch keeps its DAC, comparator and search
```

taiquad_iq, the matched pair, is two branches mirrored about one RF feed and one quadrature LO path (circuits/taiquad_iq.sp). The pair is built at transistor level from first-cut schematics with estimated wire loads, none drawn yet, and judged by the project's own rows in signoff/pair.toml; doc/pair.rst describes it.

Figures from the CI run on revision 77e9399, where signoff/pair.toml ended SIGNOFF OPEN with only the return loss open (signoff/pending); the CI runs on revisions 24eef64 and 2b95216 wrote the same figures, and the pair_flow row comes from those two. All are schematic figures, but the pair_flow row, which is the routed logic's. Those two runs took 133.5 and 129.5 CPU minutes in all, of the 150 a run may take, the pair's benches about 22 and 19 of them (doc/bench_times.rst). Two runs of the same circuits and benches on revision 7ee02c9, with the machine running slower, took 153.3 and 197.9 CPU minutes, over the 150 (signoff/pending, ci_budget).

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Image rejection at a 5 MHz beat after trim | at least 45 dB | 86.5 dB | 45.3 dB, ss_cold | iq_trim |
| The same, 2 mismatch samples at tt | at least 45 dB | 56.1, 62.5 dB | | iq_trim |
| Image rejection before trim, 27 C, 1.2 V | printed | 86.5 dB | 36.3 dB, ff_hot; 35.7 dB, sample 2 | iq_trim |
| Each branch's gain less the branch macro's | within 0.5 dB | -0.008 dB | -0.359 dB, ss_cold | iq_trim |
| Return loss at 5.3 GHz | at least 10 dB | 9.69 dB | 9.49 dB, ss_cold (open) | iq_trim |
| Supply current of the pair | at most 32 mA at tt | 31.25 mA | | iq_trim |
| LO swing at the quad gates | 0.35 to 0.5 V | 0.406 V | 0.363 V, ff_hot | iq_trim |
| Phase trim step | at most 0.25 degree | 0.212 degree | 0.214 degree, ff_hot | lo_path |
| Phase trim range, either way | at least 4 degrees | 5.13 degrees | 4.75 degrees, ff_hot | lo_path |
| LO quadrature error before trim | within 2 degrees | -0.03 degree | -0.90 degree, ff_hot | lo_path |
| Gain trim step | at most 0.05 dB | 0.046 dB | 0.047 dB, ff_hot | gain_step |
| Gain trim range | at least 0.6 dB | 0.65 dB | 0.62 dB, ss_cold | gain_step |
| Worst setup / hold slack of the pair's routed logic | at least 0 ns | 0.562 / 0.114 ns | | pair_flow |

A planted fault, one polyphase capacitor left at the first cut's size (tests/cases/faults/polyphase_capacitor_size.patch), fails the LO quadrature row.

Outside CI, on revision 0e88207, schematic figures: make iq-yield met 45 dB after trim on 20 of 20 mismatch samples at tt (49.2 dB least), a yield of at least 86.1 % at 95 % confidence; make pair-crossings met it at six of the eight crossings and read 42.3 dB at ff_hot_low, where the quad gate swing also falls under 0.35 V, as it does at ff_wcs_hot_low, where each branch's gain is 0.59 to 0.69 dB under the branch macro's (on signoff/pending); make lo-harmonic puts the LO source's third harmonic limit at -30 dBc (doc/pair.rst).

## Use

```
make sim         # build the search logic, then the mixer bench at typical
make test        # build everything, run the tests, then signoff run on each configuration in signoff/
make layout      # draw the core into build/gds/core.gds
make crossings   # each block's shortest bench at every crossing of the ranges, outside CI (JOBS=2)
make yield       # 200 mismatch samples of the trim bench at ss_cold, outside CI
make records     # the model's long records at typical (gain against level, trim transfer), outside CI
make plots       # the datasheet's plots from the last sign-off run and the records, outside CI
make tester      # the production test procedure against the netlist at typical, outside CI
make iq-yield    # the pair's trim over 20 mismatch samples at typical, with its confidence bound, outside CI
make pair-crossings  # the pair's lo path and trim at every crossing, outside CI
make lo-harmonic # the pair with a third harmonic of the lo source at -20 dBc, outside CI
```

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, OpenVAF, KLayout with the PDK's PCell library, OpenROAD-flow-scripts with OpenROAD and Yosys (in $FLOW_HOME), Python 3.11 with numpy and pytest (and matplotlib for `make plots`), the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command, which runs the PDK's KLayout DRC decks, Magic and netgen on the drawn core. A run is signed off only when the last line that `signoff run` prints is SIGNOFF PASS. Until every row is built and met it ends SIGNOFF OPEN, and signoff/pending lists what is still open and why.

## Layout of the tree

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, the top netlist taiquad.sp with the standard-cell interface, and the pair's iq_branch.sp and taiquad_iq.sp |
| rtl/ | trim_search.sv, the search and test-mode logic, and taiquad_iq_search.sv, the pair's two searches |
| models/ | taiquad.va, the Verilog-A model of the macro, and comparator.va, the behavioural comparator of the logic bench |
| flow/ | the OpenROAD flow script for trim_search, its configuration, constraints and timing script |
| benches/ | the ngspice decks that sign-off runs, benches/blocks/ for block benches run by hand, and benches/logic/ for the Icarus reset test |
| taiquad/ | the Python measurements that turn waveforms into figures, the model, logic and tester benches, and the scripts of the crossing table, yield bounds, records and plots |
| tests/ | pytest tests on synthetic signals, the logic's Icarus bench, and their inputs in tests/cases/ |
| layout/ | core.py, the KLayout script that draws the core from the PDK's PCells, and plot.py for its picture |
| signoff/ | the sign-off configurations (taiquad.toml for the macro, core.toml for the drawn core, crossings.toml for three crossings, pair.toml for the I/Q pair), the locked limits and the pending list |
| sweeps/ | crossings.toml, the corners of `make crossings`, and pair.toml, the pair's benches at the crossings, which CI does not run |
| doc/ | the datasheet, the pair, design review, design notes, bench times, results, crossings, yield, and the plots |

## Pins

The pins, operating conditions, calibration sequence and test modes are in doc/datasheet.rst.
