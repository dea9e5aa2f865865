PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# Two sign-off runs at once, as on a two-core machine. With eight at once each run took a sixth to
# a third more CPU on the eight-core machine, because the runs share its caches and memory.
CI_JOBS ?= 2
VVP := build/rtl/trim_search.vvp
PAIR_VVP := build/rtl/taiquad_iq_search.vvp

.PHONY: all rtl sim pytest test clean layout crossings yield tester records plots iq-yield pair-crossings lo-harmonic

all: rtl

rtl: $(VVP) $(PAIR_VVP)
$(VVP): rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -s trim_search -o $@ $<

$(PAIR_VVP): rtl/trim_search.sv rtl/taiquad_iq_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -s taiquad_iq_search -o $@ $^

# the drawn core, always redrawn because it takes seconds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout:
	mkdir -p build/gds
	$(KLAYOUT) -r layout/core.py

doc/core_layout.png: layout/core.py layout/plot.py
	$(MAKE) layout
	$(KLAYOUT) -r layout/plot.py

sim: rtl
	$(SIGNOFF) sim signoff/taiquad.toml mixer --corner tt

pytest: rtl
	$(PYTHON) -m pytest -q tests

# the open items are printed first, so that the last line stays signoff's verdict
test: pytest layout
	@echo "open items of signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config -j $(CI_JOBS) || exit 1; \
	done

# sweeps outside CI
JOBS ?= 2
CROSSINGS := tt,ss_cold_low,ss_cold_high,ff_hot_low,ss_bcs_cold_low,ss_bcs_cold_high,ff_wcs_hot_low,ff_wcs_hot_high
YIELD_SAMPLES ?= 200
YIELD_CORNER ?= ss_cold

# The bias bench reads the core's devices by name, so it runs on the schematic core. The mixer runs
# last, because it takes most of the time.
crossings: rtl layout
	@status=0; \
	$(SIGNOFF) sim sweeps/crossings.toml bias operating_point --schematic --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/bias || status=1; \
	$(SIGNOFF) sim sweeps/crossings.toml lo_swing comparator dac --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/short || status=1; \
	$(SIGNOFF) sim sweeps/crossings.toml mixer --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/mixer || status=1; \
	$(PYTHON) -m taiquad.crossings --corners $(CROSSINGS) --out build/crossings \
		build/crossings/bias build/crossings/short build/crossings/mixer || status=1; \
	exit $$status

# a sample whose run fails counts as missed, so the bound is printed after a failed run too
yield: rtl layout
	@status=0; \
	$(SIGNOFF) sim signoff/taiquad.toml trim --corner $(YIELD_CORNER) --samples $(YIELD_SAMPLES) -j $(JOBS) --out build/yield || status=1; \
	$(PYTHON) -m taiquad.yield_bound --config signoff/taiquad.toml --samples $(YIELD_SAMPLES) build/yield || status=1; \
	exit $$status

# the pair's trim over mismatch at typical, its codes found anew for every sample
IQ_YIELD_SAMPLES ?= 20
iq-yield: rtl layout
	@status=0; \
	$(SIGNOFF) sim signoff/pair.toml iq_trim --corner tt --samples $(IQ_YIELD_SAMPLES) -j $(JOBS) --out build/iq_yield || status=1; \
	$(PYTHON) -m taiquad.yield_bound --config signoff/pair.toml --samples $(IQ_YIELD_SAMPLES) build/iq_yield || status=1; \
	exit $$status

# the pair's lo path and trim at the crossings
pair-crossings: rtl layout
	$(SIGNOFF) sim sweeps/pair.toml lo_path iq_trim --corner $(CROSSINGS) -j $(JOBS) --out build/pair_crossings

# the pair at mid codes with a third harmonic of the lo source at -20 dBc, both signs, against none
LO_HARMONIC_CORNERS := tt,ss_cold_low,ff_hot_low
lo-harmonic: rtl layout
	$(SIGNOFF) sim sweeps/pair.toml iq --corner $(LO_HARMONIC_CORNERS) --at alo3=-0.04472,0,0.04472 -j $(JOBS) --out build/lo_harmonic

# long records on the verilog-a model, its parameters from one model bench run at typical
records: layout
	$(SIGNOFF) sim signoff/taiquad.toml model --corner tt --out build/records/bench
	$(PYTHON) -m taiquad.records build/records/bench/spec/model/tt --out build/records

# the datasheet's plots, from the last sign-off run of taiquad.toml and the model's records
plots:
	$(PYTHON) -m taiquad.plots --spec build/signoff/taiquad/spec --records build/records --out doc

# the production test procedure against the netlist at typical, outside CI
tester: rtl
	$(PYTHON) -m taiquad.tester_netlist --out build/tester

clean:
	rm -rf build
