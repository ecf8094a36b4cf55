# Tayreceiverdriver build

PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
DRAWN_SCHEMATICS := ota_trim comparator loop_network
CELLS := ota_trim comparator carrier_core reference_divider loop_network gate_driver bridge_leg
NETLISTS := $(patsubst %,build/cells/%.spice,$(CELLS))
CONFIG := signoff/driver.toml
CORNER ?= tt
JOBS ?= $(shell nproc)
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all cells logic model layout extracted layout-png schematic-png datasheet-plots test test-benches test-parameters test-model test-schematics thd signoff crossings offsets step-study clean-depth model-sweeps model-calibration clean

all: cells logic model layout extracted

cells: $(NETLISTS)

# Netlist one schematic at a time: xschem runs started together can fail
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@
	@! grep -q 'IS MISSING' $@ || { echo "$@: symbol missing"; rm -f $@; exit 1; }

logic: build/rtl/calibration_controller.vvp

# The drawn cells: Magic in batch runs each layout script on the netlisted schematic
LAYOUTS := ota_trim comparator loop_network
GDS := $(patsubst %,build/layout/%.gds,$(LAYOUTS))

layout: $(GDS)

# Magic writes rppd without EXTBlock, which its own extraction needs, so the cells with
# rppd resistors get it added after Magic
RPPD_LAYOUTS := loop_network

build/layout/%.gds: layout/%.tcl build/cells/%.spice
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { grep -i -B2 -A8 error build/layout/$*.log; echo "$@ was not written; see build/layout/$*.log"; exit 1; }
	$(if $(filter $*,$(RPPD_LAYOUTS)),$(PYTHON_EXE) scripts/add_extblock.py $@)

# The three drawn cells share the row placement
$(GDS): layout/rows.tcl layout/rows_place.tcl
$(patsubst %,build/layout/%.gds,$(RPPD_LAYOUTS)): scripts/add_extblock.py

# Extract the drawn cells, which the driver benches simulate: the core with its parallel
# fingers merged, the comparator and the loop network also with their rppd segments merged.
# Each loop-network unit keeps its own resistor of 25 segments, as the schematic draws it,
# because one resistor per chain put half its wiring capacitance on vg and read the OTA's
# unity gain 24% low, against 12% with a resistor a unit.
SERIES_MERGED := build/extracted/loop_network.merged.spice build/extracted/comparator.merged.spice

extracted: build/extracted/ota_trim.merged.spice $(SERIES_MERGED)

build/extracted/ota_trim.merged.spice: build/layout/ota_trim.gds build/cells/ota_trim.spice scripts/merge_fingers.tcl scripts/netlist.tcl
	signoff extract signoff/ota_trim.toml ota_trim
	tclsh scripts/merge_fingers.tcl build/extracted/ota_trim.spice $@

$(SERIES_MERGED): build/extracted/%.merged.spice: build/layout/%.gds build/cells/%.spice scripts/merge_series.tcl scripts/netlist.tcl
	signoff extract signoff/ota_trim.toml $*
	tclsh scripts/merge_series.tcl build/extracted/$*.spice $@ 25

# The datasheet's plots from the runs of a sign-off (or signoff sim runs named here) and the
# model sweeps in doc/; gnuplot comes from Debian's gnuplot-nox
SIGNOFF_RUNS ?= build/signoff/driver/spec
THD_RUN ?= $(SIGNOFF_RUNS)/thd/tt
THD_FULL_RUN ?= $(SIGNOFF_RUNS)/thd_full/tt_vdd_1.08
MODEL_FULL_RUN ?= $(SIGNOFF_RUNS)/model/tt_depth_0.95_frequency_hz_8000_start_s_5e-05_vdd_1.08
STARTUP_RUN ?= $(SIGNOFF_RUNS)/startup/tt_sample_1
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

datasheet-plots:
	@command -v gnuplot >/dev/null || { $(SUDO) apt-get update -q && $(SUDO) apt-get install -y -q gnuplot-nox; }
	tclsh scripts/datasheet_plots.tcl $(THD_RUN) $(THD_FULL_RUN) $(MODEL_FULL_RUN) $(STARTUP_RUN) doc

# The pictures of the drawn cells in doc/
schematic-png: cells
	@command -v magick >/dev/null || command -v convert >/dev/null || { $(SUDO) apt-get update -q && $(SUDO) apt-get install -y -q imagemagick; }
	bash scripts/schematic_png.sh $(DRAWN_SCHEMATICS)

layout-png: $(GDS)
	@for cell in $(LAYOUTS); do \
	    $(PYTHON_EXE) scripts/layout_png.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

build/rtl/calibration_controller.vvp: rtl/calibration_controller.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Real-number model in Verilator, one thread, portable code
MODEL_SOURCES := model/driver_model.sv model/harmonic_meter.sv model/model_bench.sv rtl/calibration_controller.sv

model: build/model/model_bench

build/model/model_bench: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing --build-jobs 2 --top-module model_bench -Wno-fatal -Wno-lint \
	    -Wno-style --Mdir build/model/obj -o model_bench -CFLAGS -O2 $(MODEL_SOURCES) \
	    >build/model/build.log 2>&1 || { tail -20 build/model/build.log; exit 1; }
	cp build/model/obj/model_bench $@

# The four test scripts work in folders of their own, so they run side by side,
# each one's output printed whole when it ends
test: all
	$(MAKE) --no-print-directory --output-sync=target -j4 test-benches test-parameters test-model test-schematics

test-benches: all
	tclsh tests/run_tests.tcl

test-parameters: all
	tclsh tests/parameter_tests.tcl

test-model: all
	tclsh tests/model_tests.tcl

test-schematics: all
	tclsh tests/schematic_tests.tcl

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

# Untrimmed offsets with every mismatch sample at every corner, outside CI
OFFSET_CORNERS := tt,slow_cold,slow_hot,fast_hot

offsets: all
	signoff sim $(CONFIG) offset --corner $(OFFSET_CORNERS) --samples 8 -j $(JOBS) --out build/offsets

# The step study that chose the thd bench's maximum step: its operating point at 8 and
# 2 ns beside the thd bench (4 ns) at tt, side by side, outside CI
step-study: all
	signoff sim benches/step_study.toml thd_8ns thd thd_2ns --corner tt -j 3 --out build/step_study

# THD at 80% depth and 1.08 V on the extracted cells, at both maximum steps, outside CI
clean-depth: all
	signoff sim benches/range.toml thd_depth80 thd_depth80_4ns --corner tt --at vdd=1.08 -j 2 \
	    --out build/clean_depth

# Sweeps and a calibration record of the real-number model, outside CI
model-sweeps: cells
	bash scripts/model_sweeps.sh sweeps

model-calibration: cells
	bash scripts/model_sweeps.sh calibration

clean:
	rm -rf build
