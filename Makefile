# trotank build

CELLS := rectifier tuning_bank differentiator strongarm monitor
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := build/xschem/lvs/rectifier.spice
XSCHEM_TCL := set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem
COSIM := build/cosim/tuner_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist lvs cosim layout test signoff harvest crossings clean

all: netlist lvs cosim layout

netlist: $(NETLISTS)

lvs: $(LVS_NETLISTS)

cosim: $(COSIM)

# Netlist one leaf
# xschem exits early without a .xschem folder in HOME, and runs started
# together need the memory undo buffer. Local symbols are in xschem/.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	@echo "netlisting $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem --tcl '$(XSCHEM_TCL)' $< > build/xschem/$*.log 2>&1
	@test -s $@ || (cat build/xschem/$*.log; echo "no netlist for $*"; exit 1)

# LVS netlist of one leaf
# lvs_ignore shorts the well resistors and drops the well junctions and the
# well labels, so the bodies join their anodes as drawn.
build/xschem/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem/lvs $(HOME)/.xschem
	@echo "netlisting $* for LVS"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem/lvs --tcl '$(XSCHEM_TCL); set lvs_ignore 1' $< > build/xschem/lvs/$*.log 2>&1
	@test -s $@ || (cat build/xschem/lvs/$*.log; echo "no LVS netlist for $*"; exit 1)
	@! grep -q well_junction $@ || (echo "well junction left in the LVS netlist of $*"; exit 1)

# Draw the layouts
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/tuning_bank.gds build/layout/rectifier.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p build/layout
	@echo "drawing $*"
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || (cat build/layout/$*.log; echo "no layout for $*"; exit 1)

# Build the d_cosim library
# vlnggen names its library after the first .v file, so the wrapper is copied under that name.
# The old library is removed first, so a failed build can't leave it in place.
$(COSIM): rtl/tuner_cosim.sv rtl/tuner.sv
	@mkdir -p build/cosim
	@echo "building the tuner for d_cosim"
	@cp rtl/tuner_cosim.sv build/cosim/tuner_cosim.v
	@rm -rf $@ build/cosim/tuner_cosim_obj_dir
	@cd build/cosim && ngspice vlnggen tuner_cosim.v ../../rtl/tuner.sv > vlnggen.log 2>&1
	@test -s $@ || (cat build/cosim/vlnggen.log; echo "no d_cosim library"; exit 1)

# Main job: the harvest bench at typical
harvest: all
	signoff sim signoff/trotank.toml harvest --corner tt

# Tests: pytest, then every configuration whole
# Crossings, outside CI: each block's shortest bench between the locked corners
CROSSING_CORNERS := slow_hot fast_cold sf fs slow_cap_low fast_cap_high
CROSSING_BENCHES := strongarm monitor startup differentiator tuning_bank efficiency

crossings: all
	@for corner in $(CROSSING_CORNERS); do \
		for bench in $(CROSSING_BENCHES); do \
			echo "crossing $$bench at $$corner"; \
			signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner || exit 1; \
		done; \
	done

# pytest and the drawn cells' configurations run beside the harvester's sign-off,
# which takes the longest; their logs follow it
SIDE_CONFIGS := $(filter-out signoff/trotank.toml,$(CONFIGS))

test: all
	@echo "pytest and $(SIDE_CONFIGS) run beside signoff/trotank.toml; logs in build/test/"
	@rm -rf build/test; mkdir -p build/test; \
	(python3 -m pytest -q tests > build/test/pytest.log 2>&1; echo $$? > build/test/pytest.status) & \
	for config in $(SIDE_CONFIGS); do \
		name=$$(basename $$config .toml); \
		(signoff run $$config > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status) & \
	done; \
	echo "signoff run signoff/trotank.toml"; \
	signoff run signoff/trotank.toml; echo $$? > build/test/trotank.status; \
	wait; \
	status=0; \
	for log in build/test/*.log; do \
		name=$$(basename $$log .log); \
		echo "$$name:"; cat $$log; \
		test "$$(cat build/test/$$name.status)" = 0 || status=1; \
	done; \
	test "$$(cat build/test/trotank.status)" = 0 && test $$status = 0

clean:
	rm -rf build
