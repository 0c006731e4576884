# warbl: schematic-level channel on SKY130
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/sequencer.sv

.PHONY: rtl convert test unit signoff clean

# Sequencer for the channel benches' co-simulation, and its testbench
rtl: build/sequencer_cosim build/sequencer_tb

build/sequencer_cosim: $(RTL) rtl/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/sequencer_tb: $(RTL) rtl/sequencer_tb.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# Whole channel converting at typical: trim, then counts at +-0.1 % and +-0.025 %
convert: rtl
	signoff sim signoff/warbl.toml conversion --corner tt

# The project's test command: measurement tests, then every sign-off configuration
test: rtl unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build .pytest_cache
