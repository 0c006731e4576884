# warbl: schematic-level channel on SKY130
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: convert test unit signoff clean

# Whole channel converting at typical: trim, then counts at +-0.1 % and +-0.025 %
convert:
	signoff sim signoff/warbl.toml conversion --corner tt

# The project's test command: measurement tests, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build .pytest_cache
