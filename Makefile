VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

RTL := rtl/cifb_modulator.sv rtl/triangle.sv rtl/divider_word.sv rtl/lysynth_divctl.sv \
       rtl/reset_sync.sv rtl/word_sync.sv rtl/edge_counter.sv rtl/count_sampler.sv rtl/lock_detect.sv \
       rtl/band_search.sv rtl/mode_select.sv rtl/sequencer.sv rtl/apb_registers.sv rtl/lysynth_logic.sv
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all venv build unit signoff test lock-whole lock-plot crossings model-typical blocks-plot clean

all: build

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -r requirements.txt
	touch $@

build: build/rtl/lysynth_divctl.vvp build/rtl/synth.log

build/rtl/lysynth_divctl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

# synthesis for the kit's cells, refusing latches
build/rtl/synth.log: $(RTL)
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang $(RTL) --top lysynth_logic; synth -top lysynth_logic; select -assert-none t:\$$dlatch t:\$$_DLATCH_*; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); stat -liberty $(LIBERTY)"

unit: venv build
	python3 -m pytest -q tests

signoff: venv build
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	signoff run signoff/lysynth.toml

test: unit signoff

# the whole transistor loop from the preset at every corner, side by side; it takes over an hour a
# corner, so it runs under a copy of the configuration whose loop bench runs --whole with 120 minutes
LOCK_CORNERS ?= tt,slow,fast
lock-whole: venv build
	mkdir -p build
	sed -e 's|command = "python3 -m lysynth loop"|command = "python3 -m lysynth loop --whole"|' \
	    -e '/lysynth loop --whole/{n;s/minutes = .*/minutes = 120/}' signoff/lysynth.toml > build/lock-whole.toml
	signoff sim build/lock-whole.toml loop --corner $(LOCK_CORNERS) -j 3 --out build/lock-whole \
	    > build/lock-whole.log 2>&1; status=$$?; cat build/lock-whole.log; exit $$status

lock-plot: venv
	python3 -m lysynth plot --from build/lock-whole/spec/loop/tt

# the short block benches at the crossings of the locked corners, once and outside CI, under a
# scratch configuration whose only corners are the crossings
CROSSINGS := slow_cold,fast_hot,slow_rc_low,fast_rc_high
crossings: venv
	mkdir -p build
	python3 -m lysynth.crossings signoff/lysynth.toml signoff/lysynth.limits.toml > build/crossings.toml
	signoff sim build/crossings.toml vco divider pump output --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossings \
	    > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# the typical plant file for the logic bench, copied from the blocks bench's run at typical
model-typical: venv
	signoff sim signoff/lysynth.toml blocks --corner tt --out build/model-typical
	cp build/model-typical/spec/blocks/tt/plant.json model/typical.json

# tuning curves and phase noise by source, drawn from that run's plant file
blocks-plot: venv
	python3 -m lysynth plot-blocks --from build/model-typical/spec/blocks/tt

.PHONY: layout
# the divider's layout, and its lvs schematic without the cells' estimated wiring capacitors,
# which the layout draws instead
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/mmd.py build/layout/mmd.gds
	sed '/^c/d' cells/mmd.spice cells/cml23.spice cells/dcvsl23.spice > build/layout/mmd.spice

clean:
	rm -rf build
