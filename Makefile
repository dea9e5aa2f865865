PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP := build/rtl/trim_search.vvp

.PHONY: all rtl sim pytest test clean

all: rtl

# ngspice lowercases the d_cosim image path, so a checkout path with capitals cannot load the logic
rtl: $(VVP)
$(VVP): rtl/trim_search.sv
	@case "$(CURDIR)" in *[A-Z]*) echo "error: $(CURDIR) has capital letters, which d_cosim cannot load" >&2; exit 1;; esac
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
