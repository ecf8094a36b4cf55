# Tayreceiverdriver build

PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota_trim comparator carrier_core reference_divider loop_network gate_driver bridge_leg
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
CONFIG := signoff/driver.toml
CORNER ?= tt
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all cells logic layout extracted layout-png test thd signoff crossings model-sweeps model-calibration clean

all: cells logic layout

cells: $(NETLISTS)

# Netlist one schematic at a time: xschem runs started together can fail
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: symbol missing"; rm -f $@; exit 1; }

logic: build/rtl/calibration_controller.vvp

# The drawn core: Magic in batch runs the layout script on the netlisted schematic
layout: build/layout/ota_trim.gds

build/layout/ota_trim.gds: layout/ota_trim.tcl build/cells/ota_trim.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota_trim.tcl </dev/null >build/layout/ota_trim.log 2>&1
	@test -s $@ || { grep -i -B2 -A8 error build/layout/ota_trim.log; echo "$@ was not written; see build/layout/ota_trim.log"; exit 1; }

# Extract the drawn core and merge its parallel fingers, for timing the driver on it
extracted: build/extracted/ota_trim.merged.spice

build/extracted/ota_trim.merged.spice: build/layout/ota_trim.gds build/cells/ota_trim.spice scripts/merge_fingers.tcl
	signoff extract signoff/ota_trim.toml ota_trim
	tclsh scripts/merge_fingers.tcl build/extracted/ota_trim.spice $@

# The picture of the drawn core in doc/
layout-png: build/layout/ota_trim.gds
	$(PYTHON_EXE) scripts/layout_png.py build/layout/ota_trim.gds doc/ota_trim_layout.png

build/rtl/calibration_controller.vvp: rtl/calibration_controller.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: all
	tclsh tests/run_tests.tcl
	tclsh tests/parameter_tests.tcl

thd: all
	signoff sim $(CONFIG) thd --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# Shortest bench of each block at the crossings of the ranges, outside CI
CROSSINGS := slow_cold fast_hot_low fast_cold_high slow_hot_high slow_best_passives fast_worst_passives
CROSSING_BENCHES := comparator carrier ota_loop plate_switch trim_step bias_startup

crossings: all
	@mkdir -p build/crossings
	@git rev-parse --short HEAD > build/crossings/commit
	@for crossing in $(CROSSINGS); do \
	    echo "crossing $$crossing"; \
	    signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$crossing -j 2 \
	        --out build/crossings/$$crossing > build/crossings/$$crossing.log 2>&1; \
	    echo "  signoff sim exit $$?"; \
	done
	tclsh scripts/crossings.tcl build/crossings doc/crossings.md "$(CROSSINGS)" "$(CROSSING_BENCHES)"

# Sweeps and a calibration record of the real-number model, outside CI
model-sweeps: cells
	bash scripts/model_sweeps.sh sweeps

model-calibration: cells
	bash scripts/model_sweeps.sh calibration

clean:
	rm -rf build
