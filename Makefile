PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP := build/rtl/trim_search.vvp

.PHONY: all rtl sim pytest test clean

all: rtl

rtl: $(VVP)
$(VVP): rtl/trim_search.sv
	mkdir -p build/rtl
	iverilog -g2012 -s trim_search -o $@ $<

sim: rtl
	$(SIGNOFF) sim signoff/taiquad.toml mixer --corner tt

pytest: rtl
	$(PYTHON) -m pytest -q tests

test: pytest
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
