VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

RTL := rtl/cifb_products.sv rtl/prefix_sum.sv rtl/cifb_modulator.sv rtl/triangle_ends.sv rtl/triangle.sv rtl/divider_word.sv rtl/lysynth_divctl.sv \
       rtl/reset_sync.sv rtl/word_sync.sv rtl/edge_counter.sv rtl/count_sampler.sv rtl/lock_detect.sv \
       rtl/band_search.sv rtl/mode_select.sv rtl/sequencer.sv rtl/apb_registers.sv rtl/lysynth_logic.sv
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all venv build unit signoff test flow lock-whole lock-plot crossings crossings-blocks model-typical quantization-bandwidth blocks-plot clean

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

# every configuration in signoff/ runs whole, and any that fails fails the target. Each bench run
# takes one core: the IP's configuration gets all cores but one, and the drawn blocks' configurations
# run one after another on the last core, after the unit tests when UNIT is set (make test). With more
# than four cores the drawn blocks take two runs at a time, one core more than is left to them, because
# the divider's mismatch samples at the slow corner would otherwise end after the IP's faults; the IP's
# faults leave most cores idle for their last third. The IP takes at least two runs at a time, so that
# on two cores it does not leave one idle after the drawn blocks end
IP_CONFIG := signoff/lysynth.toml
BLOCK_CONFIGS := $(filter-out %.limits.toml $(IP_CONFIG),$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)
IP_CORES = $(shell echo $$(( $(CORES) > 3 ? $(CORES) - 1 : 2 )))
BLOCK_CORES = $(shell echo $$(( $(CORES) > 4 ? 2 : 1 )))
UNIT ?=

signoff: venv build extract
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'
	@rm -rf build/runs && mkdir -p build/runs
	@(signoff run $(IP_CONFIG) -j $(IP_CORES) > build/runs/lysynth.log 2>&1; echo $$? > build/runs/lysynth.status) & \
	 ( if [ -n "$(UNIT)" ]; then python3 -m pytest -q tests > build/runs/unit.log 2>&1; echo $$? > build/runs/unit.status; fi; \
	   for config in $(BLOCK_CONFIGS); do name=$$(basename $$config .toml); \
	       signoff run $$config -j $(BLOCK_CORES) > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.status; done ) & wait
	@status=0; if [ -n "$(UNIT)" ]; then echo "unit tests: python3 -m pytest -q tests"; \
	    if [ "$$(cat build/runs/unit.status)" = 0 ]; then tail -n 1 build/runs/unit.log; else cat build/runs/unit.log; status=1; fi; fi; \
	    for config in $(BLOCK_CONFIGS) $(IP_CONFIG); do name=$$(basename $$config .toml); echo "signoff run $$config"; \
	    cat build/runs/$$name.log; [ "$$(cat build/runs/$$name.status)" = 0 ] || status=1; done; exit $$status

# the unit tests run beside the IP's sign-off, on the drawn blocks' core
test:
	@$(MAKE) --no-print-directory signoff UNIT=1

# the OpenROAD flow of the logic alone, as the flow bench of signoff/lysynth.toml runs it
flow: venv build
	mkdir -p build/flow
	SIGNOFF_DIR=$(CURDIR)/build/flow python3 -m lysynth flow > build/flow/figures.txt; status=$$?; cat build/flow/figures.txt; exit $$status

# the whole transistor loop from the preset at every corner, side by side; it takes over an hour a
# corner, so it runs under a scratch configuration whose loop bench runs --whole with 120 minutes and
# which holds only the rows that a whole run measures
LOCK_CORNERS ?= tt,slow,fast
lock-whole: venv build extract
	mkdir -p build
	python3 -m lysynth.lockwhole signoff/lysynth.toml signoff/lysynth.limits.toml > build/lock-whole.toml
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

# the blocks bench (peaking, jitter and each source's share, spurs) at the same crossings, once and
# outside CI, on the extracted divider
crossings-blocks: venv build extract
	mkdir -p build
	python3 -m lysynth.crossings --benches blocks signoff/lysynth.toml signoff/lysynth.limits.toml > build/crossings-blocks.toml
	signoff sim build/crossings-blocks.toml blocks --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings-blocks \
	    > build/crossings-blocks.log 2>&1; status=$$?; cat build/crossings-blocks.log; \
	    python3 -m lysynth.crossings --benches blocks --tables build/crossings-blocks signoff/lysynth.toml signoff/lysynth.limits.toml \
	    > build/crossings-blocks.md || status=1; exit $$status

# the typical plant file for the logic bench, copied from the blocks bench's run at typical
# the plant file is copied when a row misses too, because the rows that miss at tt are the model's own
model-typical: venv
	signoff sim signoff/lysynth.toml blocks --corner tt --out build/model-typical; status=$$?; \
	    test -f build/model-typical/spec/blocks/tt/plant.json && cp build/model-typical/spec/blocks/tt/plant.json model/typical.json; \
	    exit $$status

# the CIFB's and the MASH's quantization shares on the typical plant with the loop narrowed k times,
# pump current times k and every filter capacitance over k, once and outside CI
BANDWIDTH_SCALES ?= 1 0.5 0.3 0.25 0.125
quantization-bandwidth: venv
	mkdir -p build
	python3 -m model.bandwidth model/typical.json --scales $(BANDWIDTH_SCALES) > build/quantization-bandwidth.txt; \
	    status=$$?; cat build/quantization-bandwidth.txt; exit $$status

# tuning curves and phase noise by source, drawn from that run's plant file
blocks-plot: venv
	python3 -m lysynth plot-blocks --from build/model-typical/spec/blocks/tt

.PHONY: layout extract layout-plot divider-fmax divider-window
PYTHON_EXE ?= /opt/eda/bin/python3

# the divider's layout, and its extracted netlist with parallel fingers merged, which the benches
# simulate; Magic's extraction runs under a copy of the configuration that does not yet name it
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/mmd.py build/layout/mmd.gds

extract: layout
	sed '/^extracted = /d' signoff/mmd.toml > build/layout/extract.toml
	signoff extract build/layout/extract.toml mmd
	python3 layout/merge.py build/extracted/mmd.spice build/layout/mmd_extracted.spice

# the extracted divider at the slow corner over input frequencies, once and outside CI
DIVIDER_GHZ ?= 2.7 3.0 3.3 3.6
divider-fmax: venv extract
	mkdir -p build
	python3 -m lysynth.fmax signoff/mmd.toml signoff/mmd.limits.toml $(DIVIDER_GHZ) > build/fmax.toml
	signoff sim build/fmax.toml $$(for f in $(DIVIDER_GHZ); do printf "divider_%.2f " $$f | tr . p; done) --corner slow \
	    -j 4 --out build/fmax > build/fmax.log 2>&1; status=$$?; cat build/fmax.log; \
	    python3 -m lysynth.fmax --summary build/fmax $(DIVIDER_GHZ); exit $$status

# the window after div in which the extracted divider takes a word, from a sweep of one lag for every
# word change at each locked corner, once and outside CI; it rewrites flow/word_window.toml, which the
# flow's constraints on p must match (tests/test_window.py); lags outside the window fail their runs
WINDOW_JOBS ?= 4
divider-window: venv extract
	mkdir -p build
	python3 -m lysynth.window signoff/mmd.toml signoff/mmd.limits.toml > build/window.toml
	signoff sim build/window.toml $$(python3 -c "from lysynth.window import LAGS_NS, bench_name; print(*map(bench_name, LAGS_NS))") \
	    --corner tt,slow,fast -j $(WINDOW_JOBS) --out build/window > build/window.log 2>&1; \
	    python3 -m lysynth.window --summary build/window $$(git rev-parse --short HEAD) tt,slow,fast

# the drawn divider as a picture for the documents
layout-plot:
	$(PYTHON_EXE) -m lysynth.layout_plot --gds build/layout/mmd.gds --out doc/mmd_layout.png

clean:
	rm -rf build

# the VCO's tail noise as a seeded current in one free-running transient, beside its estimate
# through the tail pushing, at one corner and outside CI
.PHONY: vco-noise
CORNER ?= tt
vco-noise: venv build extract
	mkdir -p build
	python3 -m lysynth.tail_noise signoff/lysynth.toml signoff/lysynth.limits.toml > build/vco-noise.toml
	signoff sim build/vco-noise.toml tail_noise --corner $(CORNER) --out build/vco-noise > build/vco-noise.log 2>&1; \
	    status=$$?; cat build/vco-noise.log; \
	    grep '^tail noise:' build/vco-noise/spec/tail_noise/$(CORNER)/command.log || status=1; exit $$status
