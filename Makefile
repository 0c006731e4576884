# warbl: bridge-sensor readout channel on SKY130, transistor level with the core drawn
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := rtl/sequencer.sv

.PHONY: rtl convert test unit signoff layout picture crossings linearity retrim plots flow clean

# Logic for the channel benches' co-simulation: the sequencer alone, and with the counter; and
# the logic's gate netlist for its supply current
rtl: build/sequencer_cosim build/logic_cosim build/warbl_logic_gates.v

build/sequencer_cosim: $(RTL) rtl/sequencer_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

build/logic_cosim: $(RTL) rtl/counter.sv rtl/warbl_logic.sv rtl/logic_cosim.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

# Yosys maps at typical and leaves out the kit's low-power and probe cells, as the flow does.
CELL_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CELL_LIB := $(CELL_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
DONT_USE := -dont_use *lpflow* -dont_use *probe*
LOGIC_RTL := rtl/sequencer.sv rtl/counter.sv rtl/warbl_logic.sv

build/warbl_logic_gates.v: $(LOGIC_RTL)
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/warbl_logic_gates.log -p "read_liberty -lib $(CELL_LIB); \
	  read_slang $(LOGIC_RTL) --top warbl_logic; synth -top warbl_logic -flatten; \
	  dfflibmap -liberty $(CELL_LIB) $(DONT_USE); abc -liberty $(CELL_LIB) $(DONT_USE); \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  opt_clean -purge; stat -liberty $(CELL_LIB); write_verilog -noattr $@"

# Whole channel converting at typical: trim, then counts at +-0.1 % and +-0.025 %
convert: rtl layout
	signoff sim signoff/warbl.toml conversion --corner tt

# Drawn core: GDS of the preamplifier and integrator from the layout script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/preamp.gds build/layout/integrator.gds

layout: $(LAYOUT)

$(LAYOUT) &: layout/core.tcl
	@mkdir -p build
	LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@for gds in $(LAYOUT); do test -s $$gds || { echo "layout: $$gds not written"; exit 1; }; done

# The committed picture of the drawn core
picture: layout
	$(PYTHON_EXE) layout/render.py doc/core_layout.png $(LAYOUT)

# Each block's shortest bench at the crossings, outside CI; writes doc/crossings.rst
crossings: rtl layout
	$(PYTHON) benches/crossings.py

# Logic through the stock OpenROAD flow into build/flow, timed at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py

# The model's full transfer curve and long-Tint counts at each corner; writes doc/linearity.rst
linearity: rtl layout
	$(PYTHON) benches/linearity.py

# Residual after one trim at 27 C, counted at -40 and 85 C over 10 samples; writes doc/retrim.rst
retrim: rtl layout
	$(PYTHON) benches/retrim.py

# The datasheet's plots, from the last whole sign-off run and the linearity run
plots:
	$(PYTHON) doc/plots.py

# The project's test command: measurement tests, then every sign-off configuration
test: rtl layout unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build .pytest_cache
