# trotank build

CELLS := rectifier tuning_bank differentiator strongarm monitor
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/tuner_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist cosim test signoff harvest clean

all: netlist cosim

netlist: $(NETLISTS)

cosim: $(COSIM)

# Netlist one leaf
# xschem exits early without a .xschem folder in HOME, and runs started
# together need the memory undo buffer.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem --tcl 'set undo_type memory' $< > build/xschem/$*.log 2>&1
	@test -s $@ || (cat build/xschem/$*.log; echo "no netlist for $*"; exit 1)

# Build the d_cosim library
# vlnggen names its library after the first .v file, so the wrapper is copied under that name.
$(COSIM): rtl/tuner_cosim.sv rtl/tuner.sv
	@mkdir -p build/cosim
	@echo "building the tuner for d_cosim"
	@cp rtl/tuner_cosim.sv build/cosim/tuner_cosim.v
	@rm -rf build/cosim/tuner_cosim_obj_dir
	@cd build/cosim && ngspice vlnggen tuner_cosim.v ../../rtl/tuner.sv > vlnggen.log 2>&1
	@test -s $@ || (cat build/cosim/vlnggen.log; echo "no d_cosim library"; exit 1)

# Main job: the harvest bench at typical
harvest: all
	signoff sim signoff/trotank.toml harvest --corner tt

# Tests: pytest, then every configuration whole
test: all
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
