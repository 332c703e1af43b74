# every recipe line's status counts, through pipes too
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CORNER ?= tt
TEMP ?=
PYTHON ?= python3
temp_flag = $(if $(TEMP),--temp $(TEMP),)

BLOCK_BENCHES = pfd_tb pfd_window_tb cp_tb cp_start_tb div_tb c2c_tb tspc_tb bias_tb preset_tb

.PHONY: all build model loop ripple ripple-corners supply-paths vco wire2 wire2-table test unit signoff benches tables plots datasheet-plots clean $(BLOCK_BENCHES)

all: model

model loop: build
	$(PYTHON) benches/loop.py $@ --corner $(CORNER) $(temp_flag)

# the transistor loop locked with 10 mV at 20 MHz on VDD beside the model's figure (review X7; not in CI);
# AMPLITUDE=0 runs it without ripple, which must read under 0.3 ps (review Z3)
AMPLITUDE ?=
amplitude_flag = $(if $(AMPLITUDE),--amplitude $(AMPLITUDE),)
ripple: build
	$(PYTHON) benches/ripple.py --corner $(CORNER) $(temp_flag) $(amplitude_flag)

# the four corners side by side, each in its own run folder (figures.txt, bench.log, status), then one table
RIPPLE_CORNERS = tt_25 ss_125 ss_-40 ff_-40
RIPPLE_JOBS ?= 4
RIPPLE_DIR = build/runs/ripple_corners$(if $(AMPLITUDE),_$(AMPLITUDE),)
ripple-corners: build
	$(MAKE) -j$(RIPPLE_JOBS) $(RIPPLE_CORNERS:%=ripple-at-%)
	$(PYTHON) benches/ripple.py table --out build/ripple_corners$(if $(AMPLITUDE),_$(AMPLITUDE),).txt \
	    $(RIPPLE_CORNERS:%=$(RIPPLE_DIR)/%)

ripple-at-%:
	rm -rf $(RIPPLE_DIR)/$* && mkdir -p $(RIPPLE_DIR)/$*
	status=0; $(PYTHON) benches/ripple.py --corner $(word 1,$(subst _, ,$*)) --temp $(word 2,$(subst _, ,$*)) \
	    $(amplitude_flag) --out $(RIPPLE_DIR)/$* >$(RIPPLE_DIR)/$*/figures.txt 2>$(RIPPLE_DIR)/$*/bench.log \
	    || status=$$?; echo $$status >$(RIPPLE_DIR)/$*/status

# the ring's answer to 10 mV at 20 MHz broken down by path, each held at its DC level in turn (review P5; not in
# CI): BAND, VCTRL and RATIO of a band that the model bench's supply runs name (supply_vctrl_bB_v, band_nN)
BAND ?=
VCTRL ?=
RATIO ?= 12
supply-paths: build
	$(PYTHON) benches/supply_paths.py --corner $(CORNER) $(temp_flag) --band $(BAND) --vctrl $(VCTRL) --ratio $(RATIO)

vco:
	$(PYTHON) benches/vco.py --corner $(CORNER) $(temp_flag)

# every row's benches with each wire load doubled, then the table of margins against a signoff run at 0.15 fF
WIRE2_BENCHES ?= vco model loop pump
WIRE2_JOBS ?= 8
WIRE2_DIR ?= build/wire2
WIRE2_BASE ?= build/signoff/pll/spec/values.csv
WIRE2_VALUES ?= $(WIRE2_DIR)/spec/values.csv
WIRE2_TABLE_FLAGS ?=
wire2: build
	signoff sim signoff/pll.toml $(WIRE2_BENCHES) -j $(WIRE2_JOBS) --at cwire=0.30e-15 --out $(WIRE2_DIR)
	$(MAKE) wire2-table

# the table alone; WIRE2_VALUES may list several doubled runs, e.g. one with the model bench added later
wire2-table:
	mkdir -p $(WIRE2_DIR)
	$(PYTHON) tools/wire_table.py $(WIRE2_BASE) $(WIRE2_VALUES) $(WIRE2_TABLE_FLAGS) --out $(WIRE2_DIR)/wire_table.md

test: unit signoff

build:
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build build/cmake -j$(shell nproc)

unit: build
	ctest --test-dir build/cmake --output-on-failure --no-tests=error

# bench points at once: half the cores. The model, oscillator and bank benches run up to three to six ngspice
# runs each, so eight points at once on 8 cores put 20 to 27 runs on them, and the six model points that start
# together shared the machine for over 2000 s each, against their 40-minute time-out (attempt record for CI's time)
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) / 2 > 1 ? $$(nproc) / 2 : 1 )))

signoff:
	@echo "pending items:"; cat signoff/pending
	signoff run -j $(SIGNOFF_JOBS) signoff/pll.toml

benches: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	$(PYTHON) tools/spicerun.py benches/$@.sp --corner $(CORNER) $(temp_flag)

tables:
	$(PYTHON) tools/gmid.py

plots:
	$(PYTHON) tools/plots.py

# the datasheet's plots from a signoff run: tuning curves, lock from preset and the model's cold start at every
# corner, phase noise at the worst point
DATASHEET_SPEC ?= build/signoff/pll/spec
MODEL_POINTS = tt_temp_-40 tt_temp_125 ss_temp_-40 ss_temp_125 ff_temp_-40 ff_temp_125
datasheet-plots: build
	rm -rf build/coldstart && mkdir -p build/coldstart
	for point in $(MODEL_POINTS); do \
	    $(CMAKE_DIR)/bin/pllmodel start --params $(DATASHEET_SPEC)/model/$$point/model.params \
	        --netlist $(DATASHEET_SPEC)/model/$$point/cells.spice --ratio 14 --trace build/coldstart/$$point.csv \
	        >build/coldstart/$$point.log 2>&1; \
	done
	$(PYTHON) tools/plots.py corners $(DATASHEET_SPEC) build/coldstart

clean:
	rm -rf build

# logic: trim table from the oscillator bench at seven points, synthesis, reset and search tests
CMAKE_DIR ?= build/cmake
VCO_RUNS ?= build/runs/vco
TRIM_POINTS = tt_25 tt_-40 tt_125 ss_-40 ss_125 ff_-40 ff_125
OSCILLATOR_CELLS = spice/vco_cell.sp spice/vco.sp spice/bias.sp spice/div2.sp spice/c2c.sp
TRIM_SCHEMATIC ?= cells of commit $(shell git log -1 --format=%h -- $(OSCILLATOR_CELLS))$(shell git diff --quiet HEAD -- $(OSCILLATOR_CELLS) || echo " with uncommitted changes")
LOGIC_SOURCES = $(addprefix rtl/,fb_counter.sv band_search.sv cp_trim.sv lock_detect.sv regs.sv sequencer.sv pll_logic.sv)

.PHONY: trim-table rtl-synth logic-reset logic-search
.PRECIOUS: $(VCO_RUNS)/%/vco_table.csv

trim-table: $(TRIM_POINTS:%=$(VCO_RUNS)/%/vco_table.csv) rtl/trim_table.svh

rtl/trim_table.svh: $(TRIM_POINTS:%=rtl/trim/%.csv) rtl/gen/trim_table.cpp
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(CMAKE_DIR) --target trim_table
	$(CMAKE_DIR)/bin/trim_table $@ $(TRIM_POINTS:%=rtl/trim/%.csv)

rtl/trim/%.csv: $(VCO_RUNS)/%/vco_table.csv
	{ echo "# oscillator bench (benches/vco.py), corner $(word 1,$(subst _, ,$*)), $(word 2,$(subst _, ,$*)) C, schematic, $(TRIM_SCHEMATIC)"; \
	  sed -n 's/^\.param vdd=/# vdd_v /p' $(VCO_RUNS)/$*/header.spice; cat $<; } > $@.tmp
	grep -q '^# vdd_v ' $@.tmp && mv $@.tmp $@

$(VCO_RUNS)/%/vco_table.csv: $(OSCILLATOR_CELLS)
	$(PYTHON) benches/vco.py --corner $(word 1,$(subst _, ,$*)) --temp $(word 2,$(subst _, ,$*))
	test -f $@

rtl-synth:
	mkdir -p build/rtl-synth
	rm -f build/rtl-synth/stat.txt
	yosys -q -l build/rtl-synth/yosys.log -s rtl/synth.ys
	@awk '$$2 == "cells" { cells = $$1; next } \
	     NF == 2 && $$1 ~ /^[0-9]+$$/ && $$2 ~ /^\$$/ { typed += $$1; if (tolower($$2) ~ /latch|^\$$_sr_/) latches += $$1 } \
	     END { if (cells == "" || typed != cells) { print "rtl-synth: cell counts not understood in build/rtl-synth/stat.txt"; exit 1 } \
	           print "cells = " cells; print "latches = " latches + 0; if (latches > 0) exit 1 }' build/rtl-synth/stat.txt

logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -I rtl -o build/logic/reset_tb rtl/bench/reset_tb.sv $(LOGIC_SOURCES)
	vvp -n build/logic/reset_tb | tee build/logic/reset.log
	grep -q '^unknown_outputs = ' build/logic/reset.log

logic-search:
	mkdir -p build/logic
	iverilog -g2012 -I rtl -o build/logic/search_tb rtl/bench/search_tb.sv $(LOGIC_SOURCES)
	vvp -n build/logic/search_tb
