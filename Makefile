CORNER ?= tt
TEMP ?=
PYTHON ?= python3
temp_flag = $(if $(TEMP),--temp $(TEMP),)

BLOCK_BENCHES = pfd_tb pfd_window_tb cp_tb cp_start_tb div_tb c2c_tb tspc_tb bias_tb preset_tb

.PHONY: all build loop vco test unit signoff benches tables plots clean $(BLOCK_BENCHES)

all: loop

loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) $(temp_flag)

vco:
	$(PYTHON) benches/vco.py --corner $(CORNER) $(temp_flag)

test: unit signoff

build:
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build build/cmake -j$(shell nproc)

unit: build
	ctest --test-dir build/cmake --output-on-failure

signoff:
	@echo "pending items:"; cat signoff/pending
	signoff run signoff/pll.toml

benches: $(BLOCK_BENCHES)

$(BLOCK_BENCHES):
	$(PYTHON) tools/spicerun.py benches/$@.sp --corner $(CORNER) $(temp_flag)

tables:
	$(PYTHON) tools/gmid.py

plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
