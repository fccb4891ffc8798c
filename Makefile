# Huaro build and test
SIGNOFF ?= signoff
CONFIG := signoff/huaro.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/huaro_sequencer.sv rtl/huaro_readout.sv rtl/huaro_logic.sv
COSIM := build/rtl/huaro_cosim.vvp

.PHONY: all rtl convert cost full crossings test test-figures test-logic test-sequencer signoff clean

all: convert

rtl: $(COSIM)

$(COSIM): $(RTL) rtl/huaro_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s huaro_cosim $^

build/tests/readout_tb.vvp: $(RTL) tests/logic/readout_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s readout_tb $^

build/tests/sequencer_tb.vvp: rtl/huaro_sequencer.sv tests/logic/sequencer_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s sequencer_tb $^

# main job: one conversion at the typical corner, without the mismatch samples
convert: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 0 --out build/signoff/convert
	@python3 benches/figures.py describe build/signoff/convert/spec/convert/tt/run.log

# simulation cost of the running ring at the typical corner
cost: rtl
	$(SIGNOFF) sim config/cost.toml cost --corner tt --out build/signoff/cost

# benches too long for CI, every corner, each bench's runs side by side (README, sign-off and tests)
FULL_BENCHES := phase power_cycle duty carry zcd_cold_start
full: rtl
	mkdir -p build/signoff
	pids=""; for bench in $(FULL_BENCHES); do \
	  $(SIGNOFF) sim config/full.toml $$bench --out build/signoff/full/$$bench > build/signoff/full-$$bench.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(FULL_BENCHES); do cat build/signoff/full-$$bench.log; done; exit $$status

# each block's shortest bench once at the corner crossings, outside CI (Corner crossings)
CROSSINGS := fast_low ff_wcs ss_bcs
CROSSING_BENCHES := loop startup zcd_powerdown zcd_phase blank prescaler_midswing gate_error carry_off
crossings: rtl
	mkdir -p build/signoff/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do echo $$bench $$corner; done; done | \
	xargs -n 2 -P 3 sh -c 'out=build/signoff/crossings/$$1-$$2; start=$$(date +%s); \
	  $(SIGNOFF) sim config/crossings.toml $$1 --corner $$2 --samples 0 -j 1 --out $$out > $$out.log 2>&1; \
	  status=$$?; echo "$$1 $$2: exit $$status after $$(( $$(date +%s) - start )) s" >> $$out.log; exit $$status' run; \
	status=$$?; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  cat build/signoff/crossings/$$bench-$$corner.log; done; done; exit $$status

test-figures:
	python3 -m unittest discover -s tests -p 'test_*.py'

test-logic: build/tests/readout_tb.vvp
	vvp -n $<

test-sequencer: build/tests/sequencer_tb.vvp
	vvp -n $<

signoff: rtl
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: rtl test-figures test-logic test-sequencer signoff

clean:
	rm -rf build spec
