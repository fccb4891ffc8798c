# Huaro build and test
SIGNOFF ?= signoff
CONFIG := signoff/huaro.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/huaro_sequencer.sv rtl/huaro_readout.sv rtl/huaro_logic.sv
COSIM := build/rtl/huaro_cosim.vvp

.PHONY: all rtl convert cost full test test-figures test-logic signoff clean

all: convert

rtl: $(COSIM)

$(COSIM): $(RTL) rtl/huaro_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s huaro_cosim $^

build/tests/readout_tb.vvp: $(RTL) tests/logic/readout_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s readout_tb $^

# main job: one conversion at the typical corner, without the mismatch samples
convert: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner tt --samples 0 --out build/signoff/convert
	@python3 benches/figures.py describe build/signoff/convert/spec/convert/tt/run.log

# simulation cost of the running ring at the typical corner
cost: rtl
	$(SIGNOFF) sim config/cost.toml cost --corner tt --out build/signoff/cost

# benches too long for CI, every corner, each bench's runs side by side (README, sign-off and tests)
FULL_BENCHES := phase power_cycle duty carry
full: rtl
	mkdir -p build/signoff
	pids=""; for bench in $(FULL_BENCHES); do \
	  $(SIGNOFF) sim config/full.toml $$bench --out build/signoff/full/$$bench > build/signoff/full-$$bench.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in $(FULL_BENCHES); do cat build/signoff/full-$$bench.log; done; exit $$status

test-figures:
	python3 -m unittest discover -s tests -p 'test_*.py'

test-logic: build/tests/readout_tb.vvp
	vvp -n $<

signoff: rtl
	@echo "open items (signoff/pending):"; grep -v '^#' signoff/pending
	set -e; for config in $(CONFIGS); do $(SIGNOFF) run $$config; done

test: rtl test-figures test-logic signoff

clean:
	rm -rf build spec
