# Tayreceiverdriver build

PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := ota_trim comparator carrier_core reference_divider loop_network gate_driver bridge_leg
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
CONFIG := signoff/driver.toml
CORNER ?= tt

.PHONY: all cells logic test thd signoff clean

all: cells logic

cells: $(NETLISTS)

# Netlist one schematic at a time: xschem runs started together can fail
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: symbol missing"; rm -f $@; exit 1; }

logic: build/rtl/calibration_controller.vvp

build/rtl/calibration_controller.vvp: rtl/calibration_controller.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: all
	tclsh tests/run_tests.tcl

thd: all
	signoff sim $(CONFIG) thd --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
